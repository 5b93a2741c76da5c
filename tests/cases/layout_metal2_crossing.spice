* Two nets whose strips sit in one column on opposite rows and cross a third net's gate line
.subckt layout_metal2_crossing A B VDD VSS
XN1 P A Q VSS sg13_lv_nmos w=0.96u l=0.13u ng=1
XP1 Q A P VDD sg13_lv_pmos w=1.24u l=0.13u ng=1
XN2 VSS B P VSS sg13_lv_nmos w=0.96u l=0.13u ng=1
XP2 VDD B Q VDD sg13_lv_pmos w=1.24u l=0.13u ng=1
.ends
