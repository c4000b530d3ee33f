* series devices in both rows meet on one net but differ in width; each row shares that diffusion with a step in Activ
.SUBCKT unequal_widths A B Y VDD VSS
MN1 Y A n1 VSS sg13_lv_nmos w=0.42u l=0.13u
MN2 n1 B VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP1 Y A p1 VDD sg13_lv_pmos w=0.64u l=0.13u
MP2 p1 B VDD VDD sg13_lv_pmos w=0.72u l=0.13u
.ENDS
