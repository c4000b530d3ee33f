* wide p device beside a break and an n-only gate column; a bridge on the p side would bring the gate line within Gat_d of that Activ
.SUBCKT bridge_beside_break A B X Y VDD VSS
MNB Y B VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MPW Y B VDD VDD sg13_lv_pmos w=1.14u l=0.13u
MN1 X A VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MN2 X A VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP2 X A VDD VDD sg13_lv_pmos w=0.60u l=0.13u
.ENDS
