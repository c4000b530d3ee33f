summary = "Majority of three, Y = AB + C(A + B): a mirror majority gate and an output inverter."
nearest = "sg13g2_a21o_1"
supplies = ["VDD", "VSS"]

[function]
Y = "(A & B) | (C & (A | B))"

[solver]
place_limit = 30.0
route_limit = 120.0
access_cap = 4
extra_sites = 3
place_tries = 6

[[slice]]
name = "main"
devices = ["MN1", "MN2", "MN3", "MN4", "MN5", "MP1", "MP2", "MP3", "MP4", "MP5", "MN6", "MP6"]

[sizes]
MN1 = "A·B stack, one contact"
MN2 = "equal to MN1 so that the stack shares its inner diffusion"
MN3 = "A leg of the C·(A + B) branch"
MN4 = "B leg, equal to MN3"
MN5 = "C device, equal to the others for sharing"
MP1 = "about 1.5 times the n devices"
MP2 = "equal to MP1"
MP3 = "equal to MP1"
MP4 = "equal to MP1"
MP5 = "equal to MP1"
MN6 = "output drive of sg13g2_buf_1"
MP6 = "output drive of sg13g2_buf_1"
