summary = "Transmission-gate 2:1 mux, Y = A when S is high and B when S is low, with its select inverter."
nearest = "sg13g2_mux2_1"
supplies = ["VDD", "VSS"]
pass_inputs = ["A", "B"]

[function]
Y = "(A & S) | (B & !S)"

[solver]
place_limit = 20.0
route_limit = 60.0
access_cap = 4
extra_sites = 2
place_tries = 4

[[slice]]
name = "main"
devices = ["MN1", "MP1", "MN2", "MP2", "MN3", "MP3"]

[sizes]
MN1 = "pass device of A, 0.74 um as the kit's mux2 output stage"
MP1 = "pass device of A, 1.00 um"
MN2 = "pass device of B, equal to MN1"
MP2 = "pass device of B, equal to MP1"
MN3 = "select inverter, one contact"
MP3 = "about 1.5 times MN3"
