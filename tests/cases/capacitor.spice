* A plain capacitor element
.subckt capacitor Y A VDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
C1 Y VSS 1f
.ends
