* pin_beside_join: two inverters into a NAND gate, the first inverter's output passing the second inverter, whose input B is a pin held by that slice alone
.SUBCKT pin_beside_join A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN1 m A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP1 m A VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MN2 n B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP2 n B VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MN3A k m VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MN3B Y n k VSS sg13_lv_nmos w=0.42u l=0.13u
MP3A Y m VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MP3B Y n VDD VDD sg13_lv_pmos w=0.64u l=0.13u
.ENDS
