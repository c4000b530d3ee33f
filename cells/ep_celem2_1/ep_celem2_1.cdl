* ep_celem2_1: static two-input C-element, majority form
.SUBCKT ep_celem2_1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN1 n1 A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MN2 x B n1 VSS sg13_lv_nmos w=0.42u l=0.13u
MN3 n2 A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MN4 n2 B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MN5 x Y n2 VSS sg13_lv_nmos w=0.42u l=0.13u
MP1 p1 A VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MP2 x B p1 VDD sg13_lv_pmos w=0.64u l=0.13u
MP3 p2 A VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MP4 p2 B VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MP5 x Y p2 VDD sg13_lv_pmos w=0.64u l=0.13u
MN6 Y x VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP6 Y x VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
