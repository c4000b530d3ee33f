* ep_pdly4_2h: an input buffer, then two bypass stages of stacked inverter pairs, one pair by S0 and two by S1
.SUBCKT ep_pdly4_2h A S0 S1 Y VDD VSS
*.PININFO A:I S0:I S1:I Y:O VDD:B VSS:B
* INPUT BUFFER, so that both paths of the first stage start from one edge
MNI1 an A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MPI1 an A VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MNI2 ab an VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MPI2 ab an VDD VDD sg13_lv_pmos w=0.64u l=0.13u
* FIRST STAGE: one pair, ab to d1
MN1 n1 ab VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MN2 x1 ab n1 VSS sg13_lv_nmos w=0.42u l=0.13u
MP1 p1 ab VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MP2 x1 ab p1 VDD sg13_lv_pmos w=0.64u l=0.13u
MN3 n2 x1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MN4 d1 x1 n2 VSS sg13_lv_nmos w=0.42u l=0.13u
MP3 p2 x1 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MP4 d1 x1 p2 VDD sg13_lv_pmos w=0.64u l=0.13u
* FIRST MUX, b = ab or d1 by S0
MNA0 s0n S0 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MPA0 s0n S0 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MNA1 ka1 ab VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MNA2 ua s0n ka1 VSS sg13_lv_nmos w=0.42u l=0.13u
MPA1 ua ab VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MPA2 ua s0n VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MNA3 ka2 d1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MNA4 va S0 ka2 VSS sg13_lv_nmos w=0.42u l=0.13u
MPA3 va d1 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MPA4 va S0 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MNA5 ka3 ua VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MNA6 b va ka3 VSS sg13_lv_nmos w=0.42u l=0.13u
MPA5 b ua VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MPA6 b va VDD VDD sg13_lv_pmos w=0.64u l=0.13u
* SECOND STAGE: two pairs, b to d2 to d3
MN5 n3 b VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MN6 x2 b n3 VSS sg13_lv_nmos w=0.42u l=0.13u
MP5 p3 b VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MP6 x2 b p3 VDD sg13_lv_pmos w=0.64u l=0.13u
MN7 n4 x2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MN8 d2 x2 n4 VSS sg13_lv_nmos w=0.42u l=0.13u
MP7 p4 x2 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MP8 d2 x2 p4 VDD sg13_lv_pmos w=0.64u l=0.13u
MN9 n5 d2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MN10 x3 d2 n5 VSS sg13_lv_nmos w=0.42u l=0.13u
MP9 p5 d2 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MP10 x3 d2 p5 VDD sg13_lv_pmos w=0.64u l=0.13u
MN11 n6 x3 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MN12 d3 x3 n6 VSS sg13_lv_nmos w=0.42u l=0.13u
MP11 p6 x3 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MP12 d3 x3 p6 VDD sg13_lv_pmos w=0.64u l=0.13u
* SECOND MUX, Y = b or d3 by S1
MNB0 s1n S1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MPB0 s1n S1 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MNB1 kb1 b VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MNB2 ub s1n kb1 VSS sg13_lv_nmos w=0.42u l=0.13u
MPB1 ub b VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MPB2 ub s1n VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MNB3 kb2 d3 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MNB4 vb S1 kb2 VSS sg13_lv_nmos w=0.42u l=0.13u
MPB3 vb d3 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MPB4 vb S1 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MNB5 kb3 ub VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MNB6 Y vb kb3 VSS sg13_lv_nmos w=0.74u l=0.13u
MPB5 Y ub VDD VDD sg13_lv_pmos w=0.74u l=0.13u
MPB6 Y vb VDD VDD sg13_lv_pmos w=0.74u l=0.13u
.ENDS
