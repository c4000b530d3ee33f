summary = "Inverting 2:1 mux, Y = !(A·S + B·!S): an AND-OR-INVERT gate with its select inverter."
nearest = "sg13g2_mux2_1"
supplies = ["VDD", "VSS"]

[function]
Y = "!((A & S) | (B & !S))"

[solver]
place_limit = 30.0
route_limit = 120.0
join_limit = 60.0
access_cap = 4
extra_sites = 3
place_tries = 6

[[slice]]
name = "select"
devices = ["MN5", "MP5"]

[[slice]]
name = "term_a"
devices = ["MN1", "MN2", "MP1", "MP2"]

[[slice]]
name = "term_b"
devices = ["MN3", "MN4", "MP3", "MP4"]

[sizes]
MN1 = "two-high n stack of the A·S term"
MN2 = "equal to MN1"
MN3 = "two-high n stack of the B·!S term"
MN4 = "equal to MN3"
MP1 = "A leg of the upper p pair, 1.5 times the stack"
MP2 = "S leg, equal to MP1 so that the pair shares diffusion"
MP3 = "B leg of the lower p pair"
MP4 = "!S leg, equal to MP3"
MN5 = "select inverter, one contact"
MP5 = "about 1.5 times MN5"
