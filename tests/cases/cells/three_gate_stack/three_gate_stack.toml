summary = "Three-input stack pair, Y low when A, B and C are high, high when all are low, and left floating otherwise."
nearest = "sg13g2_nand3_1"
supplies = ["VDD", "VSS"]

[function]
Y = "(!A & !B & !C) | (Y & !(A & B & C))"

[solver]
place_limit = 20.0
route_limit = 60.0
access_cap = 4
extra_sites = 2
place_tries = 4

[[slice]]
name = "main"
devices = ["MN1", "MN2", "MN3", "MP1", "MP2", "MP3"]

[sizes]
MN1 = "one contact"
MN2 = "equal to MN1"
MN3 = "equal to MN1"
MP1 = "about 1.5 times MN1"
MP2 = "equal to MP1"
MP3 = "equal to MP1"
