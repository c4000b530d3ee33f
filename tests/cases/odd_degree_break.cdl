* three n devices meeting at one net give four odd nets, so one break is forced
.SUBCKT odd_degree_break A B C Y1 Y2 Y3 VSS
MN1 Y1 A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MN2 Y2 B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MN3 Y3 C VSS VSS sg13_lv_nmos w=0.42u l=0.13u
.ENDS
