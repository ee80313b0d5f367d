* captable case with a net that has no mirror
.subckt captable_case ck inp inn vss
C0 s1_bp vss 4f
C1 s1_bn vss 4f
C2 s1_bn stray__1 0.1f
C3 inp vss 2f
C4 inn vss 2f
.ends captable_case
