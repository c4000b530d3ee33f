summary = "Two-high stacked inverter, Y = !A, whose inner nodes are shared at unequal widths, so its gates keep the contacted pitch."
nearest = "sg13g2_inv_1"
supplies = ["VDD", "VSS"]

[function]
Y = "!A"

[solver]
place_limit = 20.0
route_limit = 60.0
access_cap = 4
extra_sites = 2
place_tries = 4

[[slice]]
name = "main"
devices = ["MN1", "MN2", "MP1", "MP2"]

[sizes]
MN1 = "size from the design review case"
MN2 = "size from the design review case"
MP1 = "size from the design review case"
MP2 = "size from the design review case"
