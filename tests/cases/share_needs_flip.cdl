* two n devices meet on their drains, so they share only if one is turned round
.SUBCKT share_needs_flip A B x pa pb VSS
MN1 x A pa VSS sg13_lv_nmos w=0.60u l=0.13u
MN2 x B pb VSS sg13_lv_nmos w=0.60u l=0.13u
.ENDS
