* a two-high stacked inverter whose output x0 is unused and a three-high stacked inverter, both of input A; Y = !A
.SUBCKT notch_beside_tight A Y VDD VSS
MN1 n0_0 A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MN2 x0 A n0_0 VSS sg13_lv_nmos w=0.42u l=0.13u
MP3 p0_0 A VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MP4 x0 A p0_0 VDD sg13_lv_pmos w=0.64u l=0.13u
MN5 n1_0 A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MN6 n1_1 A n1_0 VSS sg13_lv_nmos w=0.5u l=0.13u
MN7 Y A n1_1 VSS sg13_lv_nmos w=0.5u l=0.13u
MP8 p1_0 A VDD VDD sg13_lv_pmos w=1.0u l=0.13u
MP9 p1_1 A p1_0 VDD sg13_lv_pmos w=1.0u l=0.13u
MP10 Y A p1_1 VDD sg13_lv_pmos w=1.0u l=0.13u
.ENDS
