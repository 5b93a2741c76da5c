* A subcircuit that is never closed
.subckt missing_ends Y A VDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
