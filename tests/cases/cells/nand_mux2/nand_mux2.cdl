* nand_mux2: 2:1 mux of three NAND gates and its select inverter, Y = A when S is low and B when S is high
.SUBCKT nand_mux2 A B S Y VDD VSS
*.PININFO A:I B:I S:I Y:O VDD:B VSS:B
MN1 sb S VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP1 sb S VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MN2 k1 A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MN3 u sb k1 VSS sg13_lv_nmos w=0.42u l=0.13u
MP2 u A VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MP3 u sb VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MN4 k2 B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MN5 v S k2 VSS sg13_lv_nmos w=0.42u l=0.13u
MP4 v B VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MP5 v S VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MN6 k3 u VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MN7 Y v k3 VSS sg13_lv_nmos w=0.42u l=0.13u
MP6 Y u VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MP7 Y v VDD VDD sg13_lv_pmos w=0.64u l=0.13u
.ENDS
