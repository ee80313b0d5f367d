# Test case: role sizes and structure of the first cut (designs/first_cut.toml), kept here so that a new design point leaves the test alone

[structure]
sr = "nand"
tail = "switch"
stage2 = "nmos"

[sizes]
ckb_n = { w = 1.0, l = 0.13, ng = 1 }
ckb_p = { w = 2.0, l = 0.13, ng = 1 }
ck1_n = { w = 2.0, l = 0.13, ng = 2 }
ck1_p = { w = 4.0, l = 0.13, ng = 2 }
ck1b_n = { w = 0.5, l = 0.13, ng = 1 }
ck1b_p = { w = 2.0, l = 0.13, ng = 1 }
ck2_n = { w = 1.0, l = 0.13, ng = 1 }
ck2_p = { w = 0.5, l = 0.13, ng = 1 }
s1_tail = { w = 4.0, l = 0.13, ng = 4 }
s1_in = { w = 3.0, l = 0.5, ng = 2 }
s1_dummy = { w = 1.5, l = 0.5, ng = 1 }
s1_latch_n = { w = 2.0, l = 0.2, ng = 2 }
s1_latch_p = { w = 2.0, l = 0.2, ng = 2 }
s1_pre_b = { w = 1.0, l = 0.13, ng = 1 }
s1_pre_x = { w = 1.0, l = 0.13, ng = 1 }
s2_tail = { w = 2.0, l = 0.13, ng = 2 }
s2_in = { w = 2.0, l = 0.13, ng = 2 }
s2_latch_n = { w = 1.0, l = 0.13, ng = 2 }
s2_latch_p = { w = 1.0, l = 0.13, ng = 2 }
s2_pre_b = { w = 0.5, l = 0.13, ng = 1 }
s2_pre_x = { w = 0.5, l = 0.13, ng = 1 }
s3_n_in = { w = 1.0, l = 0.13, ng = 1 }
s3_n_fb = { w = 1.0, l = 0.13, ng = 1 }
s3_p_in = { w = 2.0, l = 0.13, ng = 1 }
s3_p_fb = { w = 2.0, l = 0.13, ng = 1 }
