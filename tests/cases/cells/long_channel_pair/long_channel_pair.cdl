* a 0.50 um long inverter driving a minimum-length one, sharing both supply diffusions
.SUBCKT long_channel_pair A Y VDD VSS
MN1 n1 A VSS VSS sg13_lv_nmos w=0.42u l=0.50u
MP1 n1 A VDD VDD sg13_lv_pmos w=0.64u l=0.50u
MN2 Y n1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP2 Y n1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
