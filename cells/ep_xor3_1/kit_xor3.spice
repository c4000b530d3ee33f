* The sum of three built from the kit's gates, beside which the ep_xor3_1 datasheet stands:
* x = xor2(B, C), Y = xor2(x, A), with the carry in A on the second gate.
* The kit's schematic netlists of these cells come from its sg13g2_stdcell.spice, which
* epoch_trim.characterise includes before this file; they carry no wiring parasitics.
.subckt kit_xor3 A B C Y VDD VSS
xfirst x B C VDD VSS sg13g2_xor2_1
xsecond Y x A VDD VSS sg13g2_xor2_1
.ends
