rc step response with a measure that cannot succeed
V1 in 0 PULSE(0 1 0 1n 1n 5n 10n)
R1 in out 1k
C1 out 0 1p
.tran 10p 20n
.meas tran t_half TRIG v(in) VAL=0.5 RISE=1 TARG v(out) VAL=0.5 RISE=1
.meas tran t_fifth TRIG v(in) VAL=0.5 RISE=5 TARG v(out) VAL=0.5 RISE=5
.end
