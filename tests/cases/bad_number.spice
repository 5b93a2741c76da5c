* A width with an unknown scale
.subckt bad_number Y A VDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=0.74q l=0.13u
.ends
