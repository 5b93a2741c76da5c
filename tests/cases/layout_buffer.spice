* Two inverters in a row, whose middle net runs between them
.subckt layout_buffer Y A VDD VSS
XN1 M A VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP1 M A VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
XN2 Y M VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP2 Y M VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
.ends
