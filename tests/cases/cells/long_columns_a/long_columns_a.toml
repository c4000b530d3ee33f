summary = "Two inverters, Z = !C with 1.0 um channels and Y = !A, whose long gate must be counted in the extent."
nearest = "sg13g2_inv_1"
supplies = ["VDD", "VSS"]

[function]
Y = "!A"
Z = "!C"

[solver]
place_limit = 20.0
route_limit = 60.0
access_cap = 4
extra_sites = 2
place_tries = 4
unequal_widths = false
unequal_widths_reason = "the review case needs a break in the p row, which unequal p widths give only where sharing at unequal widths is off."

[[slice]]
name = "main"
devices = ["MN1", "MP1", "MN2", "MP2"]

[sizes]
MN1 = "size from the design review case"
MP1 = "size from the design review case"
MN2 = "size from the design review case"
MP2 = "size from the design review case"
