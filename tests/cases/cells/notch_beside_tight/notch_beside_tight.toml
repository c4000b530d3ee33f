summary = "A two-high stacked inverter with an unused output and a three-high one, Y = !A, where one net comes two columns apart beside a tight column."
nearest = "sg13g2_inv_1"
supplies = ["VDD", "VSS"]

[function]
Y = "!A"

[solver]
place_limit = 20.0
route_limit = 60.0
access_cap = 4
extra_sites = 2
place_tries = 4

[[slice]]
name = "main"
devices = ["MN1", "MN2", "MP3", "MP4", "MN5", "MN6", "MN7", "MP8", "MP9", "MP10"]

[sizes]
MN1 = "size from the design review case"
MN2 = "size from the design review case"
MP3 = "size from the design review case"
MP4 = "size from the design review case"
MN5 = "size from the design review case"
MN6 = "size from the design review case"
MN7 = "size from the design review case"
MP8 = "size from the design review case"
MP9 = "size from the design review case"
MP10 = "size from the design review case"
