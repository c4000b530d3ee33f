* NAND2: series n pull-down and parallel p pull-up, both rows unbroken
.SUBCKT nand2_series_parallel A B Y VDD VSS
MN1 Y A n1 VSS sg13_lv_nmos w=0.64u l=0.13u
MN2 n1 B VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MP1 Y A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
MP2 Y B VDD VDD sg13_lv_pmos w=0.84u l=0.13u
.ENDS
