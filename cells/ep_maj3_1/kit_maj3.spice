* The majority of three built from the kit's gates, beside which the ep_maj3_1 datasheet stands:
* Y = a21o(A1 = B + C, A2 = A, B1 = B·C) = B·C + A·(B + C), with the carry in A on a21o's A2.
* The kit's schematic netlists of these cells come from its sg13g2_stdcell.spice, which
* epoch_trim.characterise includes before this file; they carry no wiring parasitics.
.subckt kit_maj3 A B C Y VDD VSS
xand n_and B C VDD VSS sg13g2_and2_1
xor n_or B C VDD VSS sg13g2_or2_1
xcarry Y n_or A n_and VDD VSS sg13g2_a21o_1
.ends
