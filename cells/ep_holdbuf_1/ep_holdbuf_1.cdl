* ep_holdbuf_1: stacked inverter into a plain inverter
.SUBCKT ep_holdbuf_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN1 n1 A VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MN2 xb A n1 VSS sg13_lv_nmos w=0.50u l=0.13u
MP1 p1 A VDD VDD sg13_lv_pmos w=0.75u l=0.13u
MP2 xb A p1 VDD sg13_lv_pmos w=0.75u l=0.13u
MN3 Y xb VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP3 Y xb VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
