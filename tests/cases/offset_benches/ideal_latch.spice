* ideal clocked comparator in place of the sense latch, with its offset set by the parameter vos
.subckt sense_latch ck inp inn q qb vdd vss
Bdecide next vss V = v(vdd) * u(v(inp) - v(inn) - vos)
Shold next s2_xp ck vss hold
Chold s2_xp vss 10f
Bxn s2_xn vss V = v(vdd) - v(s2_xp)
Bq q vss V = v(s2_xp)
Bqb qb vss V = v(s2_xn)
.model hold sw vt=0.6 vh=0.05 ron=100 roff=1e12
.ends
