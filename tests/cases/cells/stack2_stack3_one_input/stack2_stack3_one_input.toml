summary = "A two-high and a three-high stacked inverter of one input, Z = Y = !A, whose pads sit beside tight pairs."
nearest = "sg13g2_inv_1"
supplies = ["VDD", "VSS"]

[function]
Y = "!A"
Z = "!A"

[solver]
place_limit = 20.0
route_limit = 60.0
access_cap = 4
extra_sites = 2
place_tries = 4

[[slice]]
name = "main"
devices = ["MNa0", "MNa1", "MPa0", "MPa1", "MNb0", "MNb1", "MNb2", "MPb0", "MPb1", "MPb2"]

[sizes]
MNa0 = "size from the design review case"
MNa1 = "size from the design review case"
MPa0 = "size from the design review case"
MPa1 = "size from the design review case"
MNb0 = "size from the design review case"
MNb1 = "size from the design review case"
MNb2 = "size from the design review case"
MPb0 = "size from the design review case"
MPb1 = "size from the design review case"
MPb2 = "size from the design review case"
