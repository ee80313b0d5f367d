* sense_latch with taps and the stage 2 tail widened from 1.17u to 1.755u
.subckt sense_latch ck inp inn q qb vdd vss
Xckb_n ck_b ck vss substrate sg13_lv_nmos w=1.055u l=0.13u ng=1
Xckb_p ck_b ck vdd nwell_clock sg13_lv_pmos w=2.105u l=0.13u ng=1
Xck1_n ck1 ck_b vss substrate sg13_lv_nmos w=2.11u l=0.13u ng=2
Xck1_p ck1 ck_b vdd nwell_clock sg13_lv_pmos w=4.21u l=0.13u ng=2
Xck1b_n ck1_b ck1 vss substrate sg13_lv_nmos w=1.38u l=0.13u ng=1
Xck1b_p ck1_b ck1 vdd nwell_clock sg13_lv_pmos w=2.105u l=0.13u ng=1
Xck2_n ck2 ck1_b vss substrate sg13_lv_nmos w=1.055u l=0.13u ng=1
Xck2_p ck2 ck1_b vdd nwell_clock sg13_lv_pmos w=1.38u l=0.13u ng=1
Xck2b_n ck2_b ck2 vss substrate sg13_lv_nmos w=1.38u l=0.13u ng=1
Xck2b_p ck2_b ck2 vdd nwell_clock sg13_lv_pmos w=1.055u l=0.13u ng=1
Xck3_n ck3 ck2_b vss substrate sg13_lv_nmos w=0.525u l=0.13u ng=1
Xck3_p ck3 ck2_b vdd nwell_clock sg13_lv_pmos w=2.755u l=0.13u ng=1
Xs1_tail s1_tail ck1 vss substrate sg13_lv_nmos w=2.7u l=0.185u ng=2
Xs1_tail_late s1_tail ck2 vss substrate sg13_lv_nmos w=6.54u l=0.13u ng=4
Xs1_in_p_a s1_bp inp s1_tail substrate sg13_lv_nmos w=6.54u l=0.41u ng=4
Xs1_in_p_b s1_bp inp s1_tail substrate sg13_lv_nmos w=6.54u l=0.41u ng=4
Xs1_in_n_a s1_bn inn s1_tail substrate sg13_lv_nmos w=6.54u l=0.41u ng=4
Xs1_in_n_b s1_bn inn s1_tail substrate sg13_lv_nmos w=6.54u l=0.41u ng=4
Xs1_dummy_1 vss vss vss substrate sg13_lv_nmos w=1.635u l=0.41u ng=1
Xs1_dummy_2 vss vss vss substrate sg13_lv_nmos w=1.635u l=0.41u ng=1
Xs1_dummy_3 vss vss vss substrate sg13_lv_nmos w=1.635u l=0.41u ng=1
Xs1_dummy_4 vss vss vss substrate sg13_lv_nmos w=1.635u l=0.41u ng=1
Xs1_latch_n_p s1_xp s1_xn s1_bp substrate sg13_lv_nmos w=4.02u l=0.14u ng=3
Xs1_latch_n_n s1_xn s1_xp s1_bn substrate sg13_lv_nmos w=4.02u l=0.14u ng=3
Xs1_latch_p_p s1_xp s1_xn vdd nwell_stages sg13_lv_pmos w=4.86u l=0.16u ng=3
Xs1_latch_p_n s1_xn s1_xp vdd nwell_stages sg13_lv_pmos w=4.86u l=0.16u ng=3
Xs1_pre_bp s1_bp ck1 vdd nwell_stages sg13_lv_pmos w=1.465u l=0.13u ng=1
Xs1_pre_bn s1_bn ck1 vdd nwell_stages sg13_lv_pmos w=1.465u l=0.13u ng=1
Xs1_pre_xp s1_xp ck1 vdd nwell_stages sg13_lv_pmos w=1.465u l=0.13u ng=1
Xs1_pre_xn s1_xn ck1 vdd nwell_stages sg13_lv_pmos w=1.465u l=0.13u ng=1
Xs2_tail s2_tail ck3 vss substrate sg13_lv_nmos w=1.755u l=0.13u ng=2
Xs2_in_p s2_bp s1_xp s2_tail substrate sg13_lv_nmos w=1.17u l=0.13u ng=2
Xs2_in_n s2_bn s1_xn s2_tail substrate sg13_lv_nmos w=1.17u l=0.13u ng=2
Xs2_latch_n_p s2_xp s2_xn s2_bp substrate sg13_lv_nmos w=0.6u l=0.13u ng=2
Xs2_latch_n_n s2_xn s2_xp s2_bn substrate sg13_lv_nmos w=0.6u l=0.13u ng=2
Xs2_latch_p_p s2_xp s2_xn vdd nwell_stages sg13_lv_pmos w=0.6u l=0.13u ng=2
Xs2_latch_p_n s2_xn s2_xp vdd nwell_stages sg13_lv_pmos w=0.6u l=0.13u ng=2
Xs2_pre_bp s2_bp ck3 vdd nwell_stages sg13_lv_pmos w=0.3u l=0.13u ng=1
Xs2_pre_bn s2_bn ck3 vdd nwell_stages sg13_lv_pmos w=0.3u l=0.13u ng=1
Xs2_pre_xp s2_xp ck3 vdd nwell_stages sg13_lv_pmos w=0.3u l=0.13u ng=1
Xs2_pre_xn s2_xn ck3 vdd nwell_stages sg13_lv_pmos w=0.3u l=0.13u ng=1
Xs3_xpb_n s3_xpb s2_xp vss substrate sg13_lv_nmos w=0.495u l=0.13u ng=1
Xs3_xpb_p s3_xpb s2_xp vdd nwell_outputs sg13_lv_pmos w=0.985u l=0.13u ng=1
Xs3_xnb_n s3_xnb s2_xn vss substrate sg13_lv_nmos w=0.495u l=0.13u ng=1
Xs3_xnb_p s3_xnb s2_xn vdd nwell_outputs sg13_lv_pmos w=0.985u l=0.13u ng=1
Xs3_q_p_in q s2_xn vdd nwell_outputs sg13_lv_pmos w=1.97u l=0.13u ng=1
Xs3_q_n_in q s3_xpb vss substrate sg13_lv_nmos w=0.985u l=0.13u ng=1
Xs3_q_p_fb q qb vdd nwell_outputs sg13_lv_pmos w=0.3u l=1u ng=1
Xs3_q_n_fb q qb vss substrate sg13_lv_nmos w=0.3u l=1u ng=1
Xs3_qb_p_in qb s2_xp vdd nwell_outputs sg13_lv_pmos w=1.97u l=0.13u ng=1
Xs3_qb_n_in qb s3_xnb vss substrate sg13_lv_nmos w=0.985u l=0.13u ng=1
Xs3_qb_p_fb qb q vdd nwell_outputs sg13_lv_pmos w=0.3u l=1u ng=1
Xs3_qb_n_fb qb q vss substrate sg13_lv_nmos w=0.3u l=1u ng=1
Rsubstrate vss substrate ptap1 A=19.5p P=53.12u
Rnwell_clock vdd nwell_clock ntap1 A=9.75p P=26.56u
Rnwell_stages vdd nwell_stages ntap1 A=9.75p P=26.56u
Rnwell_outputs vdd nwell_outputs ntap1 A=9.75p P=26.56u
.ends sense_latch
