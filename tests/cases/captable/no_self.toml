# Mirror without the self list

[names]
s1_bp = "s1_bp"
s1_bn = "s1_bn"

[mirror]
pairs = [["s1_bp", "s1_bn"]]
