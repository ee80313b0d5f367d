* sense_latch with taps and the stage 2 tail widened from 2.2u to 3.3u, from the schematic with taps that lynx.klayout_lvs writes for the kit deck from the design point of attempt 6
.subckt sense_latch ck inp inn q qb vdd vss
Mckb_n ck_b ck vss substrate sg13_lv_nmos w=0.52u l=0.13u ng=1
Mckb_p ck_b ck vdd nwell_outputs sg13_lv_pmos w=1.04u l=0.13u ng=1
Mck1_n ck1 ck_b vss substrate sg13_lv_nmos w=1.04u l=0.13u ng=2
Mck1_p ck1 ck_b vdd nwell_outputs sg13_lv_pmos w=2.08u l=0.13u ng=2
Mck1b_n ck1_b ck1 vss substrate sg13_lv_nmos w=0.3u l=0.13u ng=1
Mck1b_p ck1_b ck1 vdd nwell_outputs sg13_lv_pmos w=1.04u l=0.13u ng=1
Mck2_n ck2 ck1_b vss substrate sg13_lv_nmos w=0.52u l=0.13u ng=1
Mck2_p ck2 ck1_b vdd nwell_outputs sg13_lv_pmos w=0.3u l=0.13u ng=1
Ms1_tail s1_tail ck1 vss substrate sg13_lv_nmos w=2.84u l=0.195u ng=2
Ms1_in_p_a s1_bp inp s1_tail substrate sg13_lv_nmos w=5.65u l=0.465u ng=2
Ms1_in_p_b s1_bp inp s1_tail substrate sg13_lv_nmos w=5.65u l=0.465u ng=2
Ms1_in_n_a s1_bn inn s1_tail substrate sg13_lv_nmos w=5.65u l=0.465u ng=2
Ms1_in_n_b s1_bn inn s1_tail substrate sg13_lv_nmos w=5.65u l=0.465u ng=2
Ms1_dummy_1 vss vss vss substrate sg13_lv_nmos w=2.825u l=0.465u ng=1
Ms1_dummy_2 vss vss vss substrate sg13_lv_nmos w=2.825u l=0.465u ng=1
Ms1_dummy_3 vss vss vss substrate sg13_lv_nmos w=2.825u l=0.465u ng=1
Ms1_dummy_4 vss vss vss substrate sg13_lv_nmos w=2.825u l=0.465u ng=1
Ms1_cap_bp vss s1_bp vss substrate sg13_lv_nmos w=3.16u l=0.5u ng=2
Ms1_cap_bn vss s1_bn vss substrate sg13_lv_nmos w=3.16u l=0.5u ng=2
Ms1_latch_n_p s1_xp s1_xn s1_bp substrate sg13_lv_nmos w=4.875u l=0.2u ng=3
Ms1_latch_n_n s1_xn s1_xp s1_bn substrate sg13_lv_nmos w=4.875u l=0.2u ng=3
Ms1_latch_p_p s1_xp s1_xn vdd nwell_stages sg13_lv_pmos w=0.94u l=0.36u ng=1
Ms1_latch_p_n s1_xn s1_xp vdd nwell_stages sg13_lv_pmos w=0.94u l=0.36u ng=1
Ms1_pre_bp s1_bp ck1 vdd nwell_stages sg13_lv_pmos w=0.89u l=0.13u ng=1
Ms1_pre_bn s1_bn ck1 vdd nwell_stages sg13_lv_pmos w=0.89u l=0.13u ng=1
Ms1_pre_xp s1_xp ck1 vdd nwell_stages sg13_lv_pmos w=0.89u l=0.13u ng=1
Ms1_pre_xn s1_xn ck1 vdd nwell_stages sg13_lv_pmos w=0.89u l=0.13u ng=1
Ms2_tail s2_tail ck2 vss substrate sg13_lv_nmos w=3.3u l=0.13u ng=2
Ms2_in_p s2_bp s1_xp s2_tail substrate sg13_lv_nmos w=2.2u l=0.13u ng=2
Ms2_in_n s2_bn s1_xn s2_tail substrate sg13_lv_nmos w=2.2u l=0.13u ng=2
Ms2_latch_n_p s2_xp s2_xn s2_bp substrate sg13_lv_nmos w=1.1u l=0.13u ng=2
Ms2_latch_n_n s2_xn s2_xp s2_bn substrate sg13_lv_nmos w=1.1u l=0.13u ng=2
Ms2_latch_p_p s2_xp s2_xn vdd nwell_stages sg13_lv_pmos w=1.1u l=0.13u ng=2
Ms2_latch_p_n s2_xn s2_xp vdd nwell_stages sg13_lv_pmos w=1.1u l=0.13u ng=2
Ms2_pre_bp s2_bp ck2 vdd nwell_stages sg13_lv_pmos w=0.55u l=0.13u ng=1
Ms2_pre_bn s2_bn ck2 vdd nwell_stages sg13_lv_pmos w=0.55u l=0.13u ng=1
Ms2_pre_xp s2_xp ck2 vdd nwell_stages sg13_lv_pmos w=0.55u l=0.13u ng=1
Ms2_pre_xn s2_xn ck2 vdd nwell_stages sg13_lv_pmos w=0.55u l=0.13u ng=1
Ms3_q_n_in q s2_xn s3_nq substrate sg13_lv_nmos w=0.625u l=0.13u ng=1
Ms3_q_n_fb s3_nq qb vss substrate sg13_lv_nmos w=0.625u l=0.13u ng=1
Ms3_q_p_in q s2_xn vdd nwell_outputs sg13_lv_pmos w=1.255u l=0.13u ng=1
Ms3_q_p_fb q qb vdd nwell_outputs sg13_lv_pmos w=1.255u l=0.13u ng=1
Ms3_qb_n_in qb s2_xp s3_nqb substrate sg13_lv_nmos w=0.625u l=0.13u ng=1
Ms3_qb_n_fb s3_nqb q vss substrate sg13_lv_nmos w=0.625u l=0.13u ng=1
Ms3_qb_p_in qb s2_xp vdd nwell_outputs sg13_lv_pmos w=1.255u l=0.13u ng=1
Ms3_qb_p_fb qb q vdd nwell_outputs sg13_lv_pmos w=1.255u l=0.13u ng=1
Rsubstrate vss substrate ptap1 A=14.742p P=40.92u
Rnwell_stages vdd nwell_stages ntap1 A=7.371p P=20.46u
Rnwell_outputs vdd nwell_outputs ntap1 A=7.371p P=20.46u
.ends sense_latch
