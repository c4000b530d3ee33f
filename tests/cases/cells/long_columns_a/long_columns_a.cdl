* two inverters, Z = !C with 1.0 um channels and Y = !A; the long inverter is listed first
.SUBCKT long_columns_a A C Y Z VDD VSS
MN1 Z C VSS VSS sg13_lv_nmos w=0.42u l=1.0u
MP1 Z C VDD VDD sg13_lv_pmos w=0.64u l=1.0u
MN2 Y A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP2 Y A VDD VDD sg13_lv_pmos w=1.00u l=0.13u
.ENDS
