* mirror_sum: the mirror adder's sum gate, Y = !x with x = !((A + B + C)·COB + A·B·C), COB the inverted carry
.SUBCKT mirror_sum A B C COB Y VDD VSS
*.PININFO A:I B:I C:I COB:I Y:O VDD:B VSS:B
MN1 n1 A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MN2 n1 B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MN3 n1 C VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MN4 x COB n1 VSS sg13_lv_nmos w=0.42u l=0.13u
MN5 n2 A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MN6 n3 B n2 VSS sg13_lv_nmos w=0.42u l=0.13u
MN7 x C n3 VSS sg13_lv_nmos w=0.42u l=0.13u
MP1 p1 A VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MP2 p1 B VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MP3 p1 C VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MP4 x COB p1 VDD sg13_lv_pmos w=0.64u l=0.13u
MP5 p2 A VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MP6 p3 B p2 VDD sg13_lv_pmos w=0.64u l=0.13u
MP7 x C p3 VDD sg13_lv_pmos w=0.64u l=0.13u
MN8 Y x VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP8 Y x VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
