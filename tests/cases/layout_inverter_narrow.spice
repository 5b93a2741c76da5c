* Inverter of narrow fingers, whose gate can be contacted on five of the six free tracks
.subckt layout_inverter_narrow Y A VDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMP1 Y A VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
.ends
