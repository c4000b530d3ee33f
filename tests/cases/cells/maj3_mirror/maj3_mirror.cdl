* maj3_mirror: mirror majority gate into an inverter, the carry of a mirror adder
.SUBCKT maj3_mirror A B C Y VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
MN1 n1 A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MN2 cb B n1 VSS sg13_lv_nmos w=0.42u l=0.13u
MN3 n2 A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MN4 n2 B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MN5 cb C n2 VSS sg13_lv_nmos w=0.42u l=0.13u
MP1 p1 A VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MP2 cb B p1 VDD sg13_lv_pmos w=0.64u l=0.13u
MP3 p2 A VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MP4 p2 B VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MP5 cb C p2 VDD sg13_lv_pmos w=0.64u l=0.13u
MN6 Y cb VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP6 Y cb VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
