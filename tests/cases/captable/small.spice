* captable case, n side of s1_bp/s1_bn larger, p side of inp/inn larger
.subckt captable_case ck inp inn vss
X0 s1_bp__1 inp s1_tail vss sg13_lv_nmos w=1u l=0.5u
X1 s1_bn inn__1 s1_tail vss sg13_lv_nmos w=1u l=0.5u
R0 s1_bp s1_bp__1 10
R1 s1_bp s1_bp__2 10
C0 s1_bp__1 vss 3f
C1 s1_bp__2 vss__4 1f
C2 s1_bn vss 4f
C3 s1_bp ck 0.6f
C4 s1_bn__3 ck__1 1.3f
C5 s1_bp inp 0.2f
C6 s1_bn inn__1 0.2f
C7 s1_bp__2 s1_bn__1 0.3f
C8 s1_bp__1 s1_bp__2 5f
C9 inp vss 2.4f
C10 inn vss 2f
C11 inp__2 s1_tail 0.8f
C12 inn s1_tail 0.8f
.ends captable_case
