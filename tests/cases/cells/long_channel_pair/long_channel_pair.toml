summary = "Buffer, Y = A, whose first stage has 0.50 um channels, beside a minimum-length output stage."
nearest = "sg13g2_dlygate4sd3_1"
supplies = ["VDD", "VSS"]

[function]
Y = "A"

[solver]
place_limit = 30.0
route_limit = 120.0
access_cap = 4
extra_sites = 3
place_tries = 6

[[slice]]
name = "main"
devices = ["MN1", "MP1", "MN2", "MP2"]

[sizes]
MN1 = "long channel, as the kit's slower delay gates use"
MP1 = "about 1.5 times MN1"
MN2 = "output drive of sg13g2_buf_1"
MP2 = "output drive of sg13g2_buf_1"
