* OAI21 with six devices: inputs A and B may swap, so two gate orders are optimal
.SUBCKT oai21_two_orders A B C Y VDD VSS
MN1 Y A n1 VSS sg13_lv_nmos w=0.64u l=0.13u
MN2 Y B n1 VSS sg13_lv_nmos w=0.64u l=0.13u
MN3 n1 C VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MP1 Y A p1 VDD sg13_lv_pmos w=1.00u l=0.13u
MP2 p1 B VDD VDD sg13_lv_pmos w=1.00u l=0.13u
MP3 Y C VDD VDD sg13_lv_pmos w=1.00u l=0.13u
.ENDS
