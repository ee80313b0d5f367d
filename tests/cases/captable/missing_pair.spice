* captable case without s1_bn
.subckt captable_case ck inp inn vss
X0 s1_bp inp s1_tail vss sg13_lv_nmos w=1u l=0.5u
C0 s1_bp vss 4f
C1 inp vss 2f
C2 inn vss 2f
.ends captable_case
