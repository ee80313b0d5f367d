* sense_latch with the well and substrate taps that the kit LVS deck extracts as devices
.subckt sense_latch ck inp inn q qb vdd vss
Xckb_n ck_b ck vss substrate sg13_lv_nmos w=1u l=0.13u ng=1
Xckb_p ck_b ck vdd nwell_buffers sg13_lv_pmos w=2u l=0.13u ng=1
Xck1_n ck1 ck_b vss substrate sg13_lv_nmos w=2u l=0.13u ng=2
Xck1_p ck1 ck_b vdd nwell_buffers sg13_lv_pmos w=4u l=0.13u ng=2
Xck1b_n ck1_b ck1 vss substrate sg13_lv_nmos w=0.5u l=0.13u ng=1
Xck1b_p ck1_b ck1 vdd nwell_buffers sg13_lv_pmos w=2u l=0.13u ng=1
Xck2_n ck2 ck1_b vss substrate sg13_lv_nmos w=1u l=0.13u ng=1
Xck2_p ck2 ck1_b vdd nwell_buffers sg13_lv_pmos w=0.5u l=0.13u ng=1
Xs1_tail s1_tail ck1 vss substrate sg13_lv_nmos w=4u l=0.13u ng=4
Xs1_in_p_a s1_bp inp s1_tail substrate sg13_lv_nmos w=3u l=0.5u ng=2
Xs1_in_p_b s1_bp inp s1_tail substrate sg13_lv_nmos w=3u l=0.5u ng=2
Xs1_in_n_a s1_bn inn s1_tail substrate sg13_lv_nmos w=3u l=0.5u ng=2
Xs1_in_n_b s1_bn inn s1_tail substrate sg13_lv_nmos w=3u l=0.5u ng=2
Xs1_dummy_1 vss vss vss substrate sg13_lv_nmos w=1.5u l=0.5u ng=1
Xs1_dummy_2 vss vss vss substrate sg13_lv_nmos w=1.5u l=0.5u ng=1
Xs1_dummy_3 vss vss vss substrate sg13_lv_nmos w=1.5u l=0.5u ng=1
Xs1_dummy_4 vss vss vss substrate sg13_lv_nmos w=1.5u l=0.5u ng=1
Xs1_latch_n_p s1_xp s1_xn s1_bp substrate sg13_lv_nmos w=2u l=0.2u ng=2
Xs1_latch_n_n s1_xn s1_xp s1_bn substrate sg13_lv_nmos w=2u l=0.2u ng=2
Xs1_latch_p_p s1_xp s1_xn vdd nwell_stages sg13_lv_pmos w=2u l=0.2u ng=2
Xs1_latch_p_n s1_xn s1_xp vdd nwell_stages sg13_lv_pmos w=2u l=0.2u ng=2
Xs1_pre_bp s1_bp ck1 vdd nwell_stages sg13_lv_pmos w=1u l=0.13u ng=1
Xs1_pre_bn s1_bn ck1 vdd nwell_stages sg13_lv_pmos w=1u l=0.13u ng=1
Xs1_pre_xp s1_xp ck1 vdd nwell_stages sg13_lv_pmos w=1u l=0.13u ng=1
Xs1_pre_xn s1_xn ck1 vdd nwell_stages sg13_lv_pmos w=1u l=0.13u ng=1
Xs2_tail s2_tail ck2 vss substrate sg13_lv_nmos w=2u l=0.13u ng=2
Xs2_in_p s2_bp s1_xp s2_tail substrate sg13_lv_nmos w=2u l=0.13u ng=2
Xs2_in_n s2_bn s1_xn s2_tail substrate sg13_lv_nmos w=2u l=0.13u ng=2
Xs2_latch_n_p s2_xp s2_xn s2_bp substrate sg13_lv_nmos w=1u l=0.13u ng=2
Xs2_latch_n_n s2_xn s2_xp s2_bn substrate sg13_lv_nmos w=1u l=0.13u ng=2
Xs2_latch_p_p s2_xp s2_xn vdd nwell_stages sg13_lv_pmos w=1u l=0.13u ng=2
Xs2_latch_p_n s2_xn s2_xp vdd nwell_stages sg13_lv_pmos w=1u l=0.13u ng=2
Xs2_pre_bp s2_bp ck2 vdd nwell_stages sg13_lv_pmos w=0.5u l=0.13u ng=1
Xs2_pre_bn s2_bn ck2 vdd nwell_stages sg13_lv_pmos w=0.5u l=0.13u ng=1
Xs2_pre_xp s2_xp ck2 vdd nwell_stages sg13_lv_pmos w=0.5u l=0.13u ng=1
Xs2_pre_xn s2_xn ck2 vdd nwell_stages sg13_lv_pmos w=0.5u l=0.13u ng=1
Xs3_q_n_in q s2_xn s3_nq substrate sg13_lv_nmos w=1u l=0.13u ng=1
Xs3_q_n_fb s3_nq qb vss substrate sg13_lv_nmos w=1u l=0.13u ng=1
Xs3_q_p_in q s2_xn vdd nwell_buffers sg13_lv_pmos w=2u l=0.13u ng=1
Xs3_q_p_fb q qb vdd nwell_buffers sg13_lv_pmos w=2u l=0.13u ng=1
Xs3_qb_n_in qb s2_xp s3_nqb substrate sg13_lv_nmos w=1u l=0.13u ng=1
Xs3_qb_n_fb s3_nqb q vss substrate sg13_lv_nmos w=1u l=0.13u ng=1
Xs3_qb_p_in qb s2_xp vdd nwell_buffers sg13_lv_pmos w=2u l=0.13u ng=1
Xs3_qb_p_fb qb q vdd nwell_buffers sg13_lv_pmos w=2u l=0.13u ng=1
Rtap_buffers vdd nwell_buffers ntap1 A=7.2384p P=20.12u
Rtap_stages vdd nwell_stages ntap1 A=7.2384p P=20.12u
Rtap_substrate vss substrate ptap1 A=14.4768p P=40.24u
.ends sense_latch
