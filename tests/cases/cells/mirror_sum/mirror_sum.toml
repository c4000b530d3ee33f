summary = "The mirror adder's sum gate with its output inverter: Y = A ^ B ^ C when COB is the inverted majority of A, B and C."
nearest = "sg13g2_xor2_1"
supplies = ["VDD", "VSS"]

[function]
Y = "!(((A | B | C) & COB) | (A & B & C))"

[solver]
place_limit = 30.0
route_limit = 120.0
join_limit = 60.0
access_cap = 4
extra_sites = 0
place_tries = 1

[[slice]]
name = "carry_branch"
devices = ["MN1", "MN2", "MN3", "MN4", "MP1", "MP2", "MP3", "MP4"]

[[slice]]
name = "stack_branch"
devices = ["MN5", "MN6", "MN7", "MP5", "MP6", "MP7"]

[[slice]]
name = "output"
devices = ["MN8", "MP8"]

[sizes]
MN1 = "A leg of the three-way parallel branch"
MN2 = "B leg, equal to MN1"
MN3 = "C leg, equal to MN1"
MN4 = "COB device in series with the parallel branch"
MN5 = "A device of the three-high stack"
MN6 = "B device of the stack, equal to MN5"
MN7 = "C device of the stack, equal to MN5"
MP1 = "mirror of MN1, about 1.5 times as wide"
MP2 = "mirror of MN2"
MP3 = "mirror of MN3"
MP4 = "mirror of MN4"
MP5 = "mirror of MN5"
MP6 = "mirror of MN6"
MP7 = "mirror of MN7"
MN8 = "output drive of sg13g2_buf_1 (0.74 um)"
MP8 = "output drive of sg13g2_buf_1 (1.12 um)"
