* a two-high and a three-high stacked inverter of one input, Z = Y = !A
.SUBCKT stack2_stack3_one_input A Y Z VDD VSS
MNa0 na0 A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MNa1 Z A na0 VSS sg13_lv_nmos w=0.42u l=0.13u
MPa0 pa0 A VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MPa1 Z A pa0 VDD sg13_lv_pmos w=0.64u l=0.13u
MNb0 nb0 A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MNb1 nb1 A nb0 VSS sg13_lv_nmos w=0.5u l=0.13u
MNb2 Y A nb1 VSS sg13_lv_nmos w=0.5u l=0.13u
MPb0 pb0 A VDD VDD sg13_lv_pmos w=1.0u l=0.13u
MPb1 pb1 A pb0 VDD sg13_lv_pmos w=1.0u l=0.13u
MPb2 Y A pb1 VDD sg13_lv_pmos w=1.0u l=0.13u
.ENDS
