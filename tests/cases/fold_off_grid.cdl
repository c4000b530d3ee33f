* inverter sized as the kit's sg13g2_inv_8: the n device's fewest fingers are off the grid, so it takes eight
.SUBCKT fold_off_grid A Y VDD VSS
MN1 Y A VSS VSS sg13_lv_nmos w=5.92u l=0.13u
MP1 Y A VDD VDD sg13_lv_pmos w=8.96u l=0.13u
.ENDS
