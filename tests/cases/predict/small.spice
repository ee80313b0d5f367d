* predict case, wiring only, round values
.subckt predict_case ck inp inn q qb vdd vss
C0 s1_bp vss 8f
C1 s1_xp vss 24f
C2 s1_xp__1 s1_xn 6f
C3 ck1_b vss 6f
C7 ck_b vss 10f
C8 ck1 vss 20f
C4 ck2__2 vss 18f
C5 q vss 14f
C6 qb vss 12f
R0 ck2 ck2__2 12.5
.ends predict_case
