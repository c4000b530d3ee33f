* ep_xor3_1: sum of three, Y = A ^ B ^ C, as two XOR stages: x = B ^ C, then Y = x ^ A.
* Each stage is XOR(a, b) = AOI21(a, b, NOR(a, b)) = !(a·b + !(a + b)). A, the carry in, enters the
* second stage only, on the devices next to Y.
.SUBCKT ep_xor3_1 A B C Y VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
* FIRST STAGE, x = B ^ C
MN1 n1 B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MN2 n1 C VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP1 q1 B VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MP2 n1 C q1 VDD sg13_lv_pmos w=0.64u l=0.13u
MN3 x B k1 VSS sg13_lv_nmos w=0.42u l=0.13u
MN4 k1 C VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MN5 x n1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP3 j1 B VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MP4 j1 C VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MP5 x n1 j1 VDD sg13_lv_pmos w=0.64u l=0.13u
* SECOND STAGE, Y = x ^ A
MN6 n2 x VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN7 n2 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP6 q2 x VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP7 n2 A q2 VDD sg13_lv_pmos w=1.12u l=0.13u
MN8 Y A k2 VSS sg13_lv_nmos w=0.74u l=0.13u
MN9 k2 x VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN10 Y n2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP8 j2 n2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP9 Y x j2 VDD sg13_lv_pmos w=1.12u l=0.13u
MP10 Y A j2 VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
