* captable case with a capacitor of no value
.subckt captable_case ck inp inn vss
C0 s1_bp vss 4f
C1 s1_bn vss large
.ends captable_case
