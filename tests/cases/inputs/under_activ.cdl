* MN1 is narrower than the kit's minimum Activ width
.SUBCKT under_activ A Y VDD VSS
MN1 x A VSS VSS sg13_lv_nmos w=0.10u l=0.13u
MP1 x A VDD VDD sg13_lv_pmos w=0.75u l=0.13u
MN2 Y x VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP2 Y x VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
