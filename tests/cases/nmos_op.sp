sg13_lv_nmos operating point
Vd d 0 0.6
Vg g 0 0.7
XM1 d g 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
.op
.end
