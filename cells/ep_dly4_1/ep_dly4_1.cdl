* ep_dly4_1: inverter, two stacked inverters, output inverter
.SUBCKT ep_dly4_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN1 a1 A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP1 a1 A VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MN2 m2 a1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MN3 a2 a1 m2 VSS sg13_lv_nmos w=0.42u l=0.13u
MP2 q2 a1 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MP3 a2 a1 q2 VDD sg13_lv_pmos w=0.64u l=0.13u
MN4 m3 a2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MN5 a3 a2 m3 VSS sg13_lv_nmos w=0.42u l=0.13u
MP4 q3 a2 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MP5 a3 a2 q3 VDD sg13_lv_pmos w=0.64u l=0.13u
MN6 Y a3 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP6 Y a3 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
