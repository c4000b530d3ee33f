summary = "Eight stacked inverters in a chain, each inverter a slice of its own."
nearest = "sg13g2_dlygate4sd1_1"
supplies = ["VDD", "VSS"]

[function]
Y = "A"

[solver]
place_limit = 20.0
route_limit = 60.0
join_limit = 60.0
access_cap = 4
extra_sites = 2
place_tries = 2

[[slice]]
name = "inv1"
devices = ["MN1A", "MN1B", "MP1A", "MP1B"]

[[slice]]
name = "inv2"
devices = ["MN2A", "MN2B", "MP2A", "MP2B"]

[[slice]]
name = "inv3"
devices = ["MN3A", "MN3B", "MP3A", "MP3B"]

[[slice]]
name = "inv4"
devices = ["MN4A", "MN4B", "MP4A", "MP4B"]

[[slice]]
name = "inv5"
devices = ["MN5A", "MN5B", "MP5A", "MP5B"]

[[slice]]
name = "inv6"
devices = ["MN6A", "MN6B", "MP6A", "MP6B"]

[[slice]]
name = "inv7"
devices = ["MN7A", "MN7B", "MP7A", "MP7B"]

[[slice]]
name = "inv8"
devices = ["MN8A", "MN8B", "MP8A", "MP8B"]

[sizes]
MN1A = "stack at the kit's narrow n width"
MN1B = "equal to MN1A so that the stack shares its inner diffusion"
MP1A = "about 1.5 times the n devices"
MP1B = "equal to MP1A"
MN2A = "stack at the kit's narrow n width"
MN2B = "equal to MN2A so that the stack shares its inner diffusion"
MP2A = "about 1.5 times the n devices"
MP2B = "equal to MP2A"
MN3A = "stack at the kit's narrow n width"
MN3B = "equal to MN3A so that the stack shares its inner diffusion"
MP3A = "about 1.5 times the n devices"
MP3B = "equal to MP3A"
MN4A = "stack at the kit's narrow n width"
MN4B = "equal to MN4A so that the stack shares its inner diffusion"
MP4A = "about 1.5 times the n devices"
MP4B = "equal to MP4A"
MN5A = "stack at the kit's narrow n width"
MN5B = "equal to MN5A so that the stack shares its inner diffusion"
MP5A = "about 1.5 times the n devices"
MP5B = "equal to MP5A"
MN6A = "stack at the kit's narrow n width"
MN6B = "equal to MN6A so that the stack shares its inner diffusion"
MP6A = "about 1.5 times the n devices"
MP6B = "equal to MP6A"
MN7A = "stack at the kit's narrow n width"
MN7B = "equal to MN7A so that the stack shares its inner diffusion"
MP7A = "about 1.5 times the n devices"
MP7B = "equal to MP7A"
MN8A = "stack at the kit's narrow n width"
MN8B = "equal to MN8A so that the stack shares its inner diffusion"
MP8A = "about 1.5 times the n devices"
MP8B = "equal to MP8A"
