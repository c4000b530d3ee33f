* random stress netlist (seed 11): an inverter of A into the unused x0, a two-high stacked inverter of B into x1, and a nand2 of x1 and B, so Y = !(!B & B) is always 1
.SUBCKT landing_notch A B Y VDD VSS
MN1 x0 A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP2 x0 A VDD VDD sg13_lv_pmos w=1.0u l=0.13u
MN3 n1_0 B VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MN4 x1 B n1_0 VSS sg13_lv_nmos w=0.64u l=0.13u
MP5 p1_0 B VDD VDD sg13_lv_pmos w=0.74u l=0.13u
MP6 x1 B p1_0 VDD sg13_lv_pmos w=0.74u l=0.13u
MN7 s2 x1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN8 Y B s2 VSS sg13_lv_nmos w=0.74u l=0.13u
MP9 Y x1 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MP10 Y B VDD VDD sg13_lv_pmos w=0.64u l=0.13u
.ENDS
