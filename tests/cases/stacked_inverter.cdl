* two-high stacked inverter: each row shares its inner net, two columns
.SUBCKT stacked_inverter A Y VDD VSS
MN1 n1 A VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MN2 Y A n1 VSS sg13_lv_nmos w=0.50u l=0.13u
MP1 p1 A VDD VDD sg13_lv_pmos w=0.75u l=0.13u
MP2 Y A p1 VDD sg13_lv_pmos w=0.75u l=0.13u
.ENDS
