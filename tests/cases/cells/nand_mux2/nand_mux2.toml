summary = "2:1 mux of three NAND gates and its select inverter, each gate a slice."
nearest = "sg13g2_mux2_1"
supplies = ["VDD", "VSS"]

[function]
Y = "(A & !S) | (B & S)"

[solver]
place_limit = 20.0
route_limit = 60.0
join_limit = 60.0
access_cap = 4
extra_sites = 2
place_tries = 2

[[slice]]
name = "select"
devices = ["MN1", "MP1"]

[[slice]]
name = "nand_a"
devices = ["MN2", "MN3", "MP2", "MP3"]

[[slice]]
name = "nand_b"
devices = ["MN4", "MN5", "MP4", "MP5"]

[[slice]]
name = "nand_out"
devices = ["MN6", "MN7", "MP6", "MP7"]

[sizes]
MN1 = "select inverter at the narrow n width"
MP1 = "about 1.5 times MN1"
MN2 = "two-high stack of the A gate"
MN3 = "equal to MN2"
MP2 = "about 1.5 times the stack"
MP3 = "equal to MP2"
MN4 = "two-high stack of the B gate"
MN5 = "equal to MN4"
MP4 = "about 1.5 times the stack"
MP5 = "equal to MP4"
MN6 = "two-high stack of the output gate"
MN7 = "equal to MN6"
MP6 = "about 1.5 times the stack"
MP7 = "equal to MP6"
