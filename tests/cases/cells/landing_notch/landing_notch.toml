summary = "A netlist from random stress with a constant output, Y = 1, whose Via1 landing stands beside a wire between tracks of its own net."
nearest = "sg13g2_inv_1"
supplies = ["VDD", "VSS"]

[function]
Y = "!((!B) & (B))"

[solver]
place_limit = 20.0
route_limit = 60.0
access_cap = 4
extra_sites = 2
place_tries = 4

[[slice]]
name = "main"
devices = ["MN1", "MP2", "MN3", "MN4", "MP5", "MP6", "MN7", "MN8", "MP9", "MP10"]

[sizes]
MN1 = "size from the design review case"
MP2 = "size from the design review case"
MN3 = "size from the design review case"
MN4 = "size from the design review case"
MP5 = "size from the design review case"
MP6 = "size from the design review case"
MN7 = "size from the design review case"
MN8 = "size from the design review case"
MP9 = "size from the design review case"
MP10 = "size from the design review case"
