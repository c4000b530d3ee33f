summary = "Two inverters in series."
nearest = "sg13g2_buf_1"
supplies = ["VDD", "VSS"]

[function]
Y = "A"

[solver]
place_limit = 20.0
route_limit = 60.0
access_cap = 4
extra_sites = 2
place_tries = 4

[[slice]]
name = "main"
devices = ["MN1", "MP1", "MN2", "MP2"]

[sizes]
MN1 = "first stage"
MP1 = "about 1.5 times MN1"
MN2 = "output drive of sg13g2_buf_1"
MP2 = "output drive of sg13g2_buf_1"
