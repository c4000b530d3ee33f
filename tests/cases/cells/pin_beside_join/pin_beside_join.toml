summary = "Two inverters into a NAND gate, the first inverter's output passing the second inverter, whose input B is a pin held by that slice alone."
nearest = "sg13g2_mux2_1"
supplies = ["VDD", "VSS"]

[function]
Y = "A | B"

[solver]
place_limit = 20.0
route_limit = 60.0
join_limit = 60.0
access_cap = 4
extra_sites = 3
place_tries = 2

[[slice]]
name = "inv_a"
devices = ["MN1", "MP1"]

[[slice]]
name = "inv_b"
devices = ["MN2", "MP2"]

[[slice]]
name = "nand"
devices = ["MN3A", "MN3B", "MP3A", "MP3B"]

[sizes]
MN1 = "narrow n inverter"
MP1 = "about 1.5 times MN1"
MN2 = "narrow n inverter"
MP2 = "about 1.5 times MN2"
MN3A = "NAND stack"
MN3B = "equal to MN3A"
MP3A = "about 1.5 times the stack"
MP3B = "equal to MP3A"
