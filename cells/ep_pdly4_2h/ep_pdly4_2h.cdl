* ep_pdly4_2h: taps t0 = A to t3 along a chain of stacked inverter pairs, selected by a NAND tree mux
.SUBCKT ep_pdly4_2h A S0 S1 Y VDD VSS
*.PININFO A:I S0:I S1:I Y:O VDD:B VSS:B
* CHAIN
MN1 n1 A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MN2 x1 A n1 VSS sg13_lv_nmos w=0.42u l=0.13u
MP1 p1 A VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MP2 x1 A p1 VDD sg13_lv_pmos w=0.64u l=0.13u
MN3 n2 x1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MN4 t1 x1 n2 VSS sg13_lv_nmos w=0.42u l=0.13u
MP3 p2 x1 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MP4 t1 x1 p2 VDD sg13_lv_pmos w=0.64u l=0.13u
MN5 n3 t1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MN6 x2 t1 n3 VSS sg13_lv_nmos w=0.42u l=0.13u
MP5 p3 t1 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MP6 x2 t1 p3 VDD sg13_lv_pmos w=0.64u l=0.13u
MN7 n4 x2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MN8 t2 x2 n4 VSS sg13_lv_nmos w=0.42u l=0.13u
MP7 p4 x2 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MP8 t2 x2 p4 VDD sg13_lv_pmos w=0.64u l=0.13u
MN9 n5 t2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MN10 x3 t2 n5 VSS sg13_lv_nmos w=0.42u l=0.13u
MP9 p5 t2 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MP10 x3 t2 p5 VDD sg13_lv_pmos w=0.64u l=0.13u
MN11 n6 x3 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MN12 t3 x3 n6 VSS sg13_lv_nmos w=0.42u l=0.13u
MP11 p6 x3 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MP12 t3 x3 p6 VDD sg13_lv_pmos w=0.64u l=0.13u
* FIRST LEVEL, t0 OR t1 BY S0
MNA0 s0a S0 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MPA0 s0a S0 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MNA1 ka1 A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MNA2 ua s0a ka1 VSS sg13_lv_nmos w=0.42u l=0.13u
MPA1 ua A VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MPA2 ua s0a VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MNA3 ka2 t1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MNA4 va S0 ka2 VSS sg13_lv_nmos w=0.42u l=0.13u
MPA3 va t1 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MPA4 va S0 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MNA5 ka3 ua VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MNA6 m0 va ka3 VSS sg13_lv_nmos w=0.42u l=0.13u
MPA5 m0 ua VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MPA6 m0 va VDD VDD sg13_lv_pmos w=0.64u l=0.13u
* FIRST LEVEL, t2 OR t3 BY S0
MNB0 s0b S0 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MPB0 s0b S0 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MNB1 kb1 t2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MNB2 ub s0b kb1 VSS sg13_lv_nmos w=0.42u l=0.13u
MPB1 ub t2 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MPB2 ub s0b VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MNB3 kb2 t3 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MNB4 vb S0 kb2 VSS sg13_lv_nmos w=0.42u l=0.13u
MPB3 vb t3 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MPB4 vb S0 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MNB5 kb3 ub VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MNB6 m1 vb kb3 VSS sg13_lv_nmos w=0.42u l=0.13u
MPB5 m1 ub VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MPB6 m1 vb VDD VDD sg13_lv_pmos w=0.64u l=0.13u
* SECOND LEVEL, m0 OR m1 BY S1
MNC0 s1n S1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MPC0 s1n S1 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MNC1 kc1 m0 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MNC2 uc s1n kc1 VSS sg13_lv_nmos w=0.42u l=0.13u
MPC1 uc m0 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MPC2 uc s1n VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MNC3 kc2 m1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MNC4 vc S1 kc2 VSS sg13_lv_nmos w=0.42u l=0.13u
MPC3 vc m1 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MPC4 vc S1 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MNC5 kc3 uc VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MNC6 Y vc kc3 VSS sg13_lv_nmos w=0.74u l=0.13u
MPC5 Y uc VDD VDD sg13_lv_pmos w=0.74u l=0.13u
MPC6 Y vc VDD VDD sg13_lv_pmos w=0.74u l=0.13u
.ENDS
