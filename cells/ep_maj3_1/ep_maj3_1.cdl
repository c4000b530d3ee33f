* ep_maj3_1: majority of three in mirror form, the adder's carry: cb = !(B·C + A·(B + C)), Y = !cb.
* A, the carry in, drives only the two devices next to cb, so that the carry path is one device deep.
.SUBCKT ep_maj3_1 A B C Y VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
MN1 n1 B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MN2 cb C n1 VSS sg13_lv_nmos w=0.42u l=0.13u
MN3 n2 B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MN4 n2 C VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MN5 cb A n2 VSS sg13_lv_nmos w=0.42u l=0.13u
MP1 p1 B VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MP2 cb C p1 VDD sg13_lv_pmos w=0.64u l=0.13u
MP3 p2 B VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MP4 p2 C VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MP5 cb A p2 VDD sg13_lv_pmos w=0.64u l=0.13u
MN6 Y cb VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP6 Y cb VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
