summary = "AND2 from the generator review"
nearest = "sg13g2_buf_1"
supplies = ["VDD", "VSS"]

[function]
Y = "A & B"

[solver]
place_limit = 20.0
route_limit = 20.0
access_cap = 4
extra_sites = 2
place_tries = 2

[[slice]]
name = "main"
devices = ["MN1", "MN2", "MP3", "MP4", "MN5", "MP6"]

[sizes]
MN1 = "from the review case"
MN2 = "from the review case"
MP3 = "from the review case"
MP4 = "from the review case"
MN5 = "from the review case"
MP6 = "from the review case"
