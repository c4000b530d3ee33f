* metal2_passed_thrice: three inverters whose outputs pass a C-element slice to a three-input NAND gate, more nets than the lines that the slice's Metal2 leaves open
.SUBCKT metal2_passed_thrice A B C P Q R Z VDD VSS
*.PININFO A:I B:I C:I P:I Q:I R:O Z:O VDD:B VSS:B
MN1 a1 A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP1 a1 A VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MN2 b1 B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP2 b1 B VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MN3 c1 C VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP3 c1 C VDD VDD sg13_lv_pmos w=0.64u l=0.13u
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
MN4A k1 a1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MN4B k2 b1 k1 VSS sg13_lv_nmos w=0.42u l=0.13u
MN4C Z c1 k2 VSS sg13_lv_nmos w=0.42u l=0.13u
MP4A Z a1 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MP4B Z b1 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MP4C Z c1 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
.ENDS
