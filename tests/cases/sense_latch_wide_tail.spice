* sense_latch with taps and the stage 2 tail widened from 1.55u to 2.325u, from the schematic with taps that lynx.klayout_lvs writes for the kit deck from the design point of attempt 5
.subckt sense_latch ck inp inn q qb vdd vss
Mckb_n ck_b ck vss substrate sg13_lv_nmos w=0.55u l=0.13u ng=1
Mckb_p ck_b ck vdd nwell_clock sg13_lv_pmos w=1.105u l=0.13u ng=1
Mck1_n ck1 ck_b vss substrate sg13_lv_nmos w=1.1u l=0.13u ng=2
Mck1_p ck1 ck_b vdd nwell_clock sg13_lv_pmos w=2.21u l=0.13u ng=2
Mck1b_n ck1_b ck1 vss substrate sg13_lv_nmos w=0.3u l=0.13u ng=1
Mck1b_p ck1_b ck1 vdd nwell_clock sg13_lv_pmos w=1.105u l=0.13u ng=1
Mck2_n ck2 ck1_b vss substrate sg13_lv_nmos w=0.55u l=0.13u ng=1
Mck2_p ck2 ck1_b vdd nwell_clock sg13_lv_pmos w=0.3u l=0.13u ng=1
Ms1_tail s1_tail ck1 vss substrate sg13_lv_nmos w=2.72u l=0.15u ng=2
Ms1_in_p_a s1_bp inp s1_tail substrate sg13_lv_nmos w=8.92u l=0.425u ng=4
Ms1_in_p_b s1_bp inp s1_tail substrate sg13_lv_nmos w=8.92u l=0.425u ng=4
Ms1_in_n_a s1_bn inn s1_tail substrate sg13_lv_nmos w=8.92u l=0.425u ng=4
Ms1_in_n_b s1_bn inn s1_tail substrate sg13_lv_nmos w=8.92u l=0.425u ng=4
Ms1_dummy_1 vss vss vss substrate sg13_lv_nmos w=2.23u l=0.425u ng=1
Ms1_dummy_2 vss vss vss substrate sg13_lv_nmos w=2.23u l=0.425u ng=1
Ms1_dummy_3 vss vss vss substrate sg13_lv_nmos w=2.23u l=0.425u ng=1
Ms1_dummy_4 vss vss vss substrate sg13_lv_nmos w=2.23u l=0.425u ng=1
Ms1_latch_n_p s1_xp s1_xn s1_bp substrate sg13_lv_nmos w=3.6u l=0.215u ng=2
Ms1_latch_n_n s1_xn s1_xp s1_bn substrate sg13_lv_nmos w=3.6u l=0.215u ng=2
Ms1_latch_p_p s1_xp s1_xn vdd nwell_stages sg13_lv_pmos w=2.27u l=0.22u ng=2
Ms1_latch_p_n s1_xn s1_xp vdd nwell_stages sg13_lv_pmos w=2.27u l=0.22u ng=2
Ms1_pre_bp s1_bp ck1 vdd nwell_stages sg13_lv_pmos w=0.955u l=0.13u ng=1
Ms1_pre_bn s1_bn ck1 vdd nwell_stages sg13_lv_pmos w=0.955u l=0.13u ng=1
Ms1_pre_xp s1_xp ck1 vdd nwell_stages sg13_lv_pmos w=0.955u l=0.13u ng=1
Ms1_pre_xn s1_xn ck1 vdd nwell_stages sg13_lv_pmos w=0.955u l=0.13u ng=1
Ms2_tail s2_tail ck2 vss substrate sg13_lv_nmos w=2.325u l=0.13u ng=2
Ms2_in_p s2_bp s1_xp s2_tail substrate sg13_lv_nmos w=1.55u l=0.13u ng=2
Ms2_in_n s2_bn s1_xn s2_tail substrate sg13_lv_nmos w=1.55u l=0.13u ng=2
Ms2_latch_n_p s2_xp s2_xn s2_bp substrate sg13_lv_nmos w=0.78u l=0.13u ng=2
Ms2_latch_n_n s2_xn s2_xp s2_bn substrate sg13_lv_nmos w=0.78u l=0.13u ng=2
Ms2_latch_p_p s2_xp s2_xn vdd nwell_stages sg13_lv_pmos w=0.78u l=0.13u ng=2
Ms2_latch_p_n s2_xn s2_xp vdd nwell_stages sg13_lv_pmos w=0.78u l=0.13u ng=2
Ms2_pre_bp s2_bp ck2 vdd nwell_stages sg13_lv_pmos w=0.39u l=0.13u ng=1
Ms2_pre_bn s2_bn ck2 vdd nwell_stages sg13_lv_pmos w=0.39u l=0.13u ng=1
Ms2_pre_xp s2_xp ck2 vdd nwell_stages sg13_lv_pmos w=0.39u l=0.13u ng=1
Ms2_pre_xn s2_xn ck2 vdd nwell_stages sg13_lv_pmos w=0.39u l=0.13u ng=1
Ms3_xpb_n s3_xpb s2_xp vss substrate sg13_lv_nmos w=0.49u l=0.13u ng=1
Ms3_xpb_p s3_xpb s2_xp vdd nwell_outputs sg13_lv_pmos w=0.985u l=0.13u ng=1
Ms3_xnb_n s3_xnb s2_xn vss substrate sg13_lv_nmos w=0.49u l=0.13u ng=1
Ms3_xnb_p s3_xnb s2_xn vdd nwell_outputs sg13_lv_pmos w=0.985u l=0.13u ng=1
Ms3_q_p_in q s2_xn vdd nwell_outputs sg13_lv_pmos w=1.965u l=0.13u ng=1
Ms3_q_n_in q s3_xpb vss substrate sg13_lv_nmos w=0.985u l=0.13u ng=1
Ms3_q_p_fb q qb vdd nwell_outputs sg13_lv_pmos w=0.3u l=1u ng=1
Ms3_q_n_fb q qb vss substrate sg13_lv_nmos w=0.3u l=1u ng=1
Ms3_qb_p_in qb s2_xp vdd nwell_outputs sg13_lv_pmos w=1.965u l=0.13u ng=1
Ms3_qb_n_in qb s3_xnb vss substrate sg13_lv_nmos w=0.985u l=0.13u ng=1
Ms3_qb_p_fb qb q vdd nwell_outputs sg13_lv_pmos w=0.3u l=1u ng=1
Ms3_qb_n_fb qb q vss substrate sg13_lv_nmos w=0.3u l=1u ng=1
Rsubstrate vss substrate ptap1 A=18.9852p P=51.8u
Rnwell_clock vdd nwell_clock ntap1 A=9.4926p P=25.9u
Rnwell_stages vdd nwell_stages ntap1 A=9.4926p P=25.9u
Rnwell_outputs vdd nwell_outputs ntap1 A=9.4926p P=25.9u
.ends sense_latch
