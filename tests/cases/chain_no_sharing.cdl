* three n devices, each drain driving the next gate: no diffusion net in common, two breaks
.SUBCKT chain_no_sharing A a1 b1 c1 Y VSS
MN1 a2 A a1 VSS sg13_lv_nmos w=0.50u l=0.13u
MN2 b2 a2 b1 VSS sg13_lv_nmos w=0.50u l=0.13u
MN3 Y b2 c1 VSS sg13_lv_nmos w=0.50u l=0.13u
.ENDS
