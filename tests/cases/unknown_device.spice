* A resistor, which dalyx does not draw
.subckt unknown_device Y A VDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XR1 Y VDD rppd w=0.5u l=2u
.ends
