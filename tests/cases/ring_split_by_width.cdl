* MN3 and MP3 would close each row into a ring but are narrower, so each row breaks once
.SUBCKT ring_split_by_width A B Y1 Y2 VDD VSS
MN1 Y1 A VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MN2 Y2 B VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MN3 Y1 B Y2 VSS sg13_lv_nmos w=0.42u l=0.13u
MP1 Y1 A VDD VDD sg13_lv_pmos w=0.80u l=0.13u
MP2 Y2 B VDD VDD sg13_lv_pmos w=0.80u l=0.13u
MP3 Y1 A Y2 VDD sg13_lv_pmos w=0.64u l=0.13u
.ENDS
