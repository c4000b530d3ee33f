* double_inverters: an inverter in each row of a double-height cell, joined over the VDD rail
.SUBCKT double_inverters A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN1 mid A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP1 mid A VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MN2 Y mid VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP2 Y mid VDD VDD sg13_lv_pmos w=0.64u l=0.13u
.ENDS
