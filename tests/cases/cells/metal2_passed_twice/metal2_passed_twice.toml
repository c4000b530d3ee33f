summary = "Two inverters whose outputs pass a C-element slice, which needs Metal2, to a NAND gate."
nearest = "sg13g2_mux2_1"
supplies = ["VDD", "VSS"]

[function]
R = "(P & Q) | (R & (P | Q))"
Z = "A | B"

[solver]
place_limit = 20.0
route_limit = 120.0
join_limit = 120.0
access_cap = 4
extra_sites = 0
place_tries = 1

[[slice]]
name = "inv_a"
devices = ["MN1", "MP1"]

[[slice]]
name = "inv_b"
devices = ["MN2", "MP2"]

[[slice]]
name = "celem"
devices = ["MMN1C", "MMN2C", "MMN3C", "MMN4C", "MMN5C", "MMP1C", "MMP2C", "MMP3C", "MMP4C", "MMP5C", "MMN6C", "MMP6C"]

[[slice]]
name = "nand"
devices = ["MN3A", "MN3B", "MP3A", "MP3B"]

[sizes]
MN1 = "narrow n inverter"
MP1 = "about 1.5 times MN1"
MN2 = "narrow n inverter"
MP2 = "about 1.5 times MN2"
MMN1C = "the C-element's own size (cells/ep_celem2_1)"
MMN2C = "the C-element's own size (cells/ep_celem2_1)"
MMN3C = "the C-element's own size (cells/ep_celem2_1)"
MMN4C = "the C-element's own size (cells/ep_celem2_1)"
MMN5C = "the C-element's own size (cells/ep_celem2_1)"
MMP1C = "the C-element's own size (cells/ep_celem2_1)"
MMP2C = "the C-element's own size (cells/ep_celem2_1)"
MMP3C = "the C-element's own size (cells/ep_celem2_1)"
MMP4C = "the C-element's own size (cells/ep_celem2_1)"
MMP5C = "the C-element's own size (cells/ep_celem2_1)"
MMN6C = "the C-element's own size (cells/ep_celem2_1)"
MMP6C = "the C-element's own size (cells/ep_celem2_1)"
MN3A = "NAND stack"
MN3B = "equal to MN3A"
MP3A = "about 1.5 times the stack"
MP3B = "equal to MP3A"
