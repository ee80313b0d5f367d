* ideal clocked comparator with hysteresis in place of the sense latch: its trip point sits at vos + hyst
* after a decision of 0 and at vos - hyst after a decision of 1, as a latch too slow to finish a small
* decision leaves its SR latch holding the one before. Powered up, it holds neither: a resistor too large to
* matter within a run sets the held decision midway, so that a fresh start trips at vos.
.subckt sense_latch ck inp inn q qb vdd vss
.param hyst=2m
Bdecide next vss V = v(vdd) * u(v(inp) - v(inn) - vos - hyst * (1 - 2 * v(prev) / v(vdd)))
Shold next s2_xp ck vss hold
Chold s2_xp vss 10f
Sprev s2_xp prev vss ck track
Cprev prev vss 10f
Rmid prev mid 100G
Bmid mid vss V = v(vdd) / 2
Bxn s2_xn vss V = v(vdd) - v(s2_xp)
Bq q vss V = v(s2_xp)
Bqb qb vss V = v(s2_xn)
.model hold sw vt=0.6 vh=0.05 ron=100 roff=1e12
.model track sw vt=-0.6 vh=0.05 ron=100 roff=1e12
.ends
