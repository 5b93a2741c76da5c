* Inverter for the layout tests
.subckt layout_inverter Y A VDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XMP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends
