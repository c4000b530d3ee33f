* aoi_mux2: AND-OR-INVERT 2:1 mux with its select inverter, Y = !(A S + B !S)
.SUBCKT aoi_mux2 A B S Y VDD VSS
*.PININFO A:I B:I S:I Y:O VDD:B VSS:B
MN1 Y A n1 VSS sg13_lv_nmos w=0.55u l=0.13u
MN2 n1 S VSS VSS sg13_lv_nmos w=0.55u l=0.13u
MN3 Y B n2 VSS sg13_lv_nmos w=0.55u l=0.13u
MN4 n2 sb VSS VSS sg13_lv_nmos w=0.55u l=0.13u
MP1 p1 A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
MP2 p1 S VDD VDD sg13_lv_pmos w=0.84u l=0.13u
MP3 Y B p1 VDD sg13_lv_pmos w=0.84u l=0.13u
MP4 Y sb p1 VDD sg13_lv_pmos w=0.84u l=0.13u
MN5 sb S VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP5 sb S VDD VDD sg13_lv_pmos w=0.64u l=0.13u
.ENDS
