* A pin whose landing sits beside the Metal2 branch of the crossing case
.subckt layout_landing_beside_metal2 A B C Y VDD VSS
XN1 P A Q VSS sg13_lv_nmos w=0.96u l=0.13u ng=1
XP1 Q A P VDD sg13_lv_pmos w=1.24u l=0.13u ng=1
XN2 VSS B P VSS sg13_lv_nmos w=0.96u l=0.13u ng=1
XP2 VDD B Q VDD sg13_lv_pmos w=1.24u l=0.13u ng=1
XN3 Y C VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XP3 Y C VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
.ends
