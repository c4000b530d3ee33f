* nand2 into an inverter whose n device is narrower, from the generator review
.SUBCKT and2_narrow_inverter A B Y VDD VSS
MN1 sn0 A VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MN2 x0 B sn0 VSS sg13_lv_nmos w=0.50u l=0.13u
MP3 x0 A VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MP4 x0 B VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MN5 Y x0 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP6 Y x0 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
.ENDS
