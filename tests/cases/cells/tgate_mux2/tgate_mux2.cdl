* transmission-gate 2:1 mux with its select inverter; the 0.74 and 1.00 um pass devices leave
* 0.94 um between their Activ edges, just over the 0.92 um that a split gate column needs
.SUBCKT tgate_mux2 A B S Y VDD VSS
MN1 Y S A VSS sg13_lv_nmos w=0.74u l=0.13u
MP1 Y SN A VDD sg13_lv_pmos w=1.00u l=0.13u
MN2 Y SN B VSS sg13_lv_nmos w=0.74u l=0.13u
MP2 Y S B VDD sg13_lv_pmos w=1.00u l=0.13u
MN3 SN S VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP3 SN S VDD VDD sg13_lv_pmos w=0.64u l=0.13u
.ENDS
