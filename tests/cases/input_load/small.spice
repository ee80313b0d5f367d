* sense_latch in the form of an extracted netlist, for the input load checks: two units on inp, 1.5 fF of wiring on inp
.subckt sense_latch ck inp inn q qb vdd vss
X0 s1_bp__t0 inp__t0 s1_tail__t0 vss sg13_lv_nmos ad=0.285p pd=1.88u as=0.51p ps=3.68u w=1.5u l=0.5u pre_layout=0
X1 s1_tail__t1 inp__t1 s1_bp__t1 vss sg13_lv_nmos ad=0.51p pd=3.68u as=0.285p ps=1.88u w=1.5u l=0.5u pre_layout=0
X2 s1_bn inn s1_tail__t2 vss sg13_lv_nmos ad=0.285p pd=1.88u as=0.51p ps=3.68u w=3u l=0.5u pre_layout=0
X3 s1_xp s1_xn s1_bp vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.2u pre_layout=0
X4 s1_xn s1_xp s1_bn vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.2u pre_layout=0
Rw0 inp inp__t0 30
Rw1 inp inp__t1 45
Rw2 s1_tail s1_tail__t0 5
Rw3 s1_tail s1_tail__t1 5
Rw4 s1_tail s1_tail__t2 5
Rw5 s1_bp s1_bp__t0 20
Rw6 s1_bp s1_bp__t1 20
Cw0 inp__t0 vss 0.5f
Cw1 inp__t1 inn 0.25f
Cw2 inp__t0 s1_bp__t0 0.5e-15
Cw3 inp__t1 s1_tail__t1 0.25f
Cw4 inp inp__t1 2f
Cw5 s1_bp vss 1f
.ends sense_latch
