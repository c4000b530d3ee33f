* stacked_chain8: eight stacked inverters in a chain, each inverter a slice
.SUBCKT stacked_chain8 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN1A m1 A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MN1B s1 A m1 VSS sg13_lv_nmos w=0.42u l=0.13u
MP1A q1 A VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MP1B s1 A q1 VDD sg13_lv_pmos w=0.64u l=0.13u
MN2A m2 s1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MN2B s2 s1 m2 VSS sg13_lv_nmos w=0.42u l=0.13u
MP2A q2 s1 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MP2B s2 s1 q2 VDD sg13_lv_pmos w=0.64u l=0.13u
MN3A m3 s2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MN3B s3 s2 m3 VSS sg13_lv_nmos w=0.42u l=0.13u
MP3A q3 s2 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MP3B s3 s2 q3 VDD sg13_lv_pmos w=0.64u l=0.13u
MN4A m4 s3 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MN4B s4 s3 m4 VSS sg13_lv_nmos w=0.42u l=0.13u
MP4A q4 s3 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MP4B s4 s3 q4 VDD sg13_lv_pmos w=0.64u l=0.13u
MN5A m5 s4 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MN5B s5 s4 m5 VSS sg13_lv_nmos w=0.42u l=0.13u
MP5A q5 s4 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MP5B s5 s4 q5 VDD sg13_lv_pmos w=0.64u l=0.13u
MN6A m6 s5 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MN6B s6 s5 m6 VSS sg13_lv_nmos w=0.42u l=0.13u
MP6A q6 s5 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MP6B s6 s5 q6 VDD sg13_lv_pmos w=0.64u l=0.13u
MN7A m7 s6 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MN7B s7 s6 m7 VSS sg13_lv_nmos w=0.42u l=0.13u
MP7A q7 s6 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MP7B s7 s6 q7 VDD sg13_lv_pmos w=0.64u l=0.13u
MN8A m8 s7 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MN8B Y s7 m8 VSS sg13_lv_nmos w=0.42u l=0.13u
MP8A q8 s7 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MP8B Y s7 q8 VDD sg13_lv_pmos w=0.64u l=0.13u
.ENDS
