* ports on gates only, on a drain, on a source only, on a gate and a drain, and supplies on a gate
.SUBCKT port_directions A B Y F Z VDD VSS
MN1 Y A n1 VSS sg13_lv_nmos w=0.50u l=0.13u
MN2 n1 B VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP1 Y A VDD VDD sg13_lv_pmos w=0.75u l=0.13u
MP2 Y B VDD VDD sg13_lv_pmos w=0.75u l=0.13u
MN3 F Y VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP3 F Y VDD VDD sg13_lv_pmos w=0.75u l=0.13u
MN4 VSS F Z VSS sg13_lv_nmos w=0.50u l=0.13u
MP4 VDD VSS Z VDD sg13_lv_pmos w=0.75u l=0.13u
.ENDS
