* two inverters in series with A listed twice on the .SUBCKT line
.SUBCKT port_twice A Y A VDD VSS
MN1 x A VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP1 x A VDD VDD sg13_lv_pmos w=0.75u l=0.13u
MN2 Y x VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP2 Y x VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
