* one n device alone: one slot, no breaks
.SUBCKT single_device A Y VSS
MN1 Y A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
.ENDS
