[design]
cell = "inverter"
ports = ["a", "y", "vdd", "vss"]

[[device]]
name = "inv_n"
kind = "nmos"
pins = {d = "y", g = "a", s = "vss"}
w = 0.3
l = 0.13
ng = 1

[[device]]
name = "inv_p"
kind = "pmos"
pins = {d = "y", g = "a", s = "vdd", b = "vdd"}
w = 0.6
l = 0.13
ng = 1
