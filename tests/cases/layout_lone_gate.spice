* One NMOS whose gate and drain are ports
.subckt layout_lone_gate Y A VDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
.ends
