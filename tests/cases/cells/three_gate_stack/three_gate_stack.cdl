* three-high stacks in both rows with gates A, B and C: the gates are of different nets, so
* none of them may stand at the tight pitch
.SUBCKT three_gate_stack A B C Y VDD VSS
MN1 n1 A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MN2 n2 B n1 VSS sg13_lv_nmos w=0.42u l=0.13u
MN3 Y C n2 VSS sg13_lv_nmos w=0.42u l=0.13u
MP1 p1 A VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MP2 p2 B p1 VDD sg13_lv_pmos w=0.64u l=0.13u
MP3 Y C p2 VDD sg13_lv_pmos w=0.64u l=0.13u
.ENDS
