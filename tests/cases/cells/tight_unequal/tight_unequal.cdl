* two-high stacked inverter, inner nodes shared at unequal widths in both rows
.SUBCKT tight_unequal A Y VDD VSS
MN1 n1 A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MN2 Y A n1 VSS sg13_lv_nmos w=0.74u l=0.13u
MP1 p1 A VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MP2 Y A p1 VDD sg13_lv_pmos w=1.00u l=0.13u
.ENDS
