# Devices of the sense latch delay model, one input unit a side

[design]
cell = "predict_case"
ports = ["ck", "inp", "inn", "q", "qb", "vdd", "vss"]

[energy]
charges = { ck2 = 1, q = 0.5, qb = 0.5 }

[[device]]
name = "s1_tail"
kind = "nmos"
pins = {d = "s1_tail", g = "ck1", s = "vss", b = "vss"}
w = 4.0
l = 0.13
ng = 4

[[device]]
name = "s1_in_p"
kind = "nmos"
pins = {d = "s1_bp", g = "inp", s = "s1_tail", b = "vss"}
w = 6.0
l = 0.5
ng = 4

[[device]]
name = "s1_in_n"
kind = "nmos"
pins = {d = "s1_bn", g = "inn", s = "s1_tail", b = "vss"}
w = 6.0
l = 0.5
ng = 4

[[device]]
name = "s1_latch_n_p"
kind = "nmos"
pins = {d = "s1_xp", g = "s1_xn", s = "s1_bp", b = "vss"}
w = 2.0
l = 0.2
ng = 2

[[device]]
name = "s1_latch_p_p"
kind = "pmos"
pins = {d = "s1_xp", g = "s1_xn", s = "vdd", b = "vdd"}
w = 2.0
l = 0.2
ng = 2

[[device]]
name = "ckb_n"
kind = "nmos"
pins = {d = "ck_b", g = "ck", s = "vss", b = "vss"}
w = 1.0
l = 0.13
ng = 1

[[device]]
name = "ck1_p"
kind = "pmos"
pins = {d = "ck1", g = "ck_b", s = "vdd", b = "vdd"}
w = 4.0
l = 0.13
ng = 2

[[device]]
name = "ck1b_n"
kind = "nmos"
pins = {d = "ck1_b", g = "ck1", s = "vss", b = "vss"}
w = 0.5
l = 0.13
ng = 1

[[device]]
name = "ck2_p"
kind = "pmos"
pins = {d = "ck2", g = "ck1_b", s = "vdd", b = "vdd"}
w = 0.5
l = 0.13
ng = 1

[[device]]
name = "s3_q_n_in"
kind = "nmos"
pins = {d = "q", g = "s1_xn", s = "s3_nq", b = "vss"}
w = 1.0
l = 0.13
ng = 1

[[device]]
name = "s3_q_p_in"
kind = "pmos"
pins = {d = "q", g = "s1_xn", s = "vdd", b = "vdd"}
w = 2.0
l = 0.13
ng = 1

[[device]]
name = "s3_qb_p_in"
kind = "pmos"
pins = {d = "qb", g = "s1_xp", s = "vdd", b = "vdd"}
w = 2.0
l = 0.13
ng = 1
