* double_two_crossings: two inverters in the bottom row feed a NAND gate in the top row, so two nets cross the VDD rail
.SUBCKT double_two_crossings A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN1 m A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP1 m A VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MN2 n B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP2 n B VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MN3 k m VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MN4 Y n k VSS sg13_lv_nmos w=0.42u l=0.13u
MP3 Y m VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MP4 Y n VDD VDD sg13_lv_pmos w=0.64u l=0.13u
.ENDS
