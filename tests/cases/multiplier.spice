* A device with m=2, which dalyx does not draw
.subckt multiplier Y A VDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u m=2
.ends
