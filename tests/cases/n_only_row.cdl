* three-high n stack with an empty p row
.SUBCKT n_only_row A B C Y VSS
MN1 Y A n1 VSS sg13_lv_nmos w=0.84u l=0.13u
MN2 n1 B n2 VSS sg13_lv_nmos w=0.84u l=0.13u
MN3 n2 C VSS VSS sg13_lv_nmos w=0.84u l=0.13u
.ENDS
