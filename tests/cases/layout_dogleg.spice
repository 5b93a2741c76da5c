* A net that starts under a tall NMOS strip and ends over a tall PMOS strip
.subckt layout_dogleg Y A VDD VSS
XN1 M A VSS VSS sg13_lv_nmos w=0.96u l=0.13u ng=1
XP1 M A VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XN2 Y M VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XP2 Y M VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1
.ends
