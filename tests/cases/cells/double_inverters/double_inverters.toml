summary = "Two inverters in a double-height cell, one a row, so that their middle net crosses the VDD rail."
nearest = "sg13g2_buf_1"
supplies = ["VDD", "VSS"]

[function]
Y = "A"

[solver]
place_limit = 30.0
route_limit = 120.0
join_limit = 60.0
access_cap = 4
extra_sites = 3
place_tries = 4

[[slice]]
name = "first"
row = "bottom"
devices = ["MN1", "MP1"]

[[slice]]
name = "second"
row = "top"
devices = ["MN2", "MP2"]

[sizes]
MN1 = "the chain's n width"
MP1 = "the chain's p width"
MN2 = "the chain's n width"
MP2 = "the chain's p width"
