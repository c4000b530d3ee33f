* n and p devices on different gates: no column may hold both, the rows sit side by side
.SUBCKT gates_differ A B Y VDD VSS
MN1 Y A VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP1 Y B VDD VDD sg13_lv_pmos w=0.75u l=0.13u
.ENDS
