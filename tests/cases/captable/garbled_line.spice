* captable case with a line that is no element
.subckt captable_case ck inp inn vss
C0 s1_bp vss 4f
s1_bn vss 4f
.ends captable_case
