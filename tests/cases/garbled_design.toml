[design]
cell = "inverter
ports = ["a", "y"
