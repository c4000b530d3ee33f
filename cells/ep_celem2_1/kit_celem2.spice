* The C-element built from the kit's gates, beside which the ep_celem2_1 datasheet stands
* (the comparison that the C-element issue asks for, as the kit has no C-element):
* Y = a21o(A1 = A + B, A2 = Y, B1 = A·B) = A·B + Y·(A + B).
* The kit's schematic netlists of these cells come from its sg13g2_stdcell.spice, which
* epoch_trim.characterise includes before this file; they carry no wiring parasitics.
.subckt kit_celem2 A B Y VDD VSS
xand n_and A B VDD VSS sg13g2_and2_1
xor n_or A B VDD VSS sg13g2_or2_1
xhold Y n_or Y n_and VDD VSS sg13g2_a21o_1
.ends
