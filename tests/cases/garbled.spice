* A device line with too few nodes
.subckt garbled Y A VDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP1 Y A VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
