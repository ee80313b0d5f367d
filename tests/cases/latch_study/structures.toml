# Test case: the first cut and the same sizes with a symmetric SR latch, without group points
base = "designs/first_cut.toml"
corners = ["tt"]
groups = false

[[point]]
name = "first_cut"
change = "the first cut"

[[point]]
name = "symmetric"
change = "symmetric SR latch"
structure = { sr = "symmetric", tail = "switch" }
sizes = { s3_inv_n = { w = 0.5 }, s3_inv_p = { w = 1.0 }, s3_pull_n = { w = 1.0 }, s3_pull_p = { w = 2.0 }, s3_keep_n = { w = 0.15, l = 0.5 }, s3_keep_p = { w = 0.15, l = 0.5 } }
