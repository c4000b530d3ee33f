summary = "Two inverters in the bottom row and a NAND gate in the top row of a double-height cell, so that two nets cross the VDD rail side by side."
nearest = "sg13g2_or2_1"
supplies = ["VDD", "VSS"]

[function]
Y = "A | B"

[solver]
place_limit = 30.0
route_limit = 60.0
join_limit = 60.0
access_cap = 4
extra_sites = 2
place_tries = 2

[[slice]]
name = "inv_a"
row = "bottom"
devices = ["MN1", "MP1"]

[[slice]]
name = "inv_b"
row = "bottom"
devices = ["MN2", "MP2"]

[[slice]]
name = "nand"
row = "top"
devices = ["MN3", "MN4", "MP3", "MP4"]

[sizes]
MN1 = "narrow n inverter"
MP1 = "about 1.5 times MN1"
MN2 = "narrow n inverter"
MP2 = "about 1.5 times MN2"
MN3 = "NAND stack"
MN4 = "equal to MN3"
MP3 = "about 1.5 times the stack"
MP4 = "equal to MP3"
