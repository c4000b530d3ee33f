summary = "Two-high stacked inverter, Y = !A, the stage of the delay cells."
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
MN1 = "one contact"
MN2 = "equal to MN1 so that the stack shares its inner diffusion"
MP1 = "about 1.5 times MN1"
MP2 = "equal to MP1"
