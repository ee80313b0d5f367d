# Test case: two study points, the second scaling the input pair
base = "designs/first_cut.toml"
corners = ["tt", "ff_hot"]

[[point]]
name = "first_cut"
change = "the first cut"

[[point]]
name = "input_wide"
change = "input pair 1.5 times wider"
scale = [{ prefix = "s1_in_", key = "w", by = 1.5 }]
