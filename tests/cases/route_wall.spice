* Inverter whose inner output W joins both rows in one column, with nets X and Z passing over that column
.subckt route_wall A VDD VSS
XN2 Z X VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XN1 W A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XP1 W A VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XN3 VSS X Z VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
.ends
