* metal2_passed_twice: two inverters whose outputs pass a C-element slice, which needs Metal2, to a NAND gate
.SUBCKT metal2_passed_twice A B P Q R Z VDD VSS
*.PININFO A:I B:I P:I Q:I R:O Z:O VDD:B VSS:B
MN1 a1 A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP1 a1 A VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MN2 b1 B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP2 b1 B VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MMN1C cn1 P VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MMN2C cx Q cn1 VSS sg13_lv_nmos w=0.42u l=0.13u
MMN3C cn2 P VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MMN4C cn2 Q VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MMN5C cx R cn2 VSS sg13_lv_nmos w=0.42u l=0.13u
MMP1C cp1 P VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MMP2C cx Q cp1 VDD sg13_lv_pmos w=0.64u l=0.13u
MMP3C cp2 P VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MMP4C cp2 Q VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MMP5C cx R cp2 VDD sg13_lv_pmos w=0.64u l=0.13u
MMN6C R cx VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MMP6C R cx VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN3A k a1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MN3B Z b1 k VSS sg13_lv_nmos w=0.42u l=0.13u
MP3A Z a1 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MP3B Z b1 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
.ENDS
