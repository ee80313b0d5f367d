# Names and mirror of the captable cases, a stage 1 cut down to its input and integrating nodes

[names]
s1_ap = "inp"
s1_an = "inn"
s1_bp = "s1_bp"
s1_bn = "s1_bn"
s1_tail = "s1_tail"
clk = "ck"
GND = "vss"

[mirror]
pairs = [
  ["s1_ap", "s1_an"],
  ["s1_bp", "s1_bn"],
]
self = ["vss", "ck", "s1_tail"]
