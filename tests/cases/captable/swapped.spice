* captable case, p side of s1_bp/s1_bn larger, n side of inp/inn larger
.subckt captable_case ck inp inn vss
X0 s1_bp__1 inp s1_tail vss sg13_lv_nmos w=1u l=0.5u
X1 s1_bn inn__1 s1_tail vss sg13_lv_nmos w=1u l=0.5u
C0 s1_bp vss 4f
C1 s1_bn__1 vss 3f
C2 s1_bn__2 vss__4 1f
C3 s1_bp ck 1.3f
C4 s1_bn ck 0.6f
C5 s1_bp inp 0.2f
C6 s1_bn inn 0.2f
C7 s1_bp s1_bn 0.3f
C9 inp vss 2f
C10 inn vss 2.4f
C11 inp s1_tail 0.8f
C12 inn s1_tail 0.8f
.ends captable_case
