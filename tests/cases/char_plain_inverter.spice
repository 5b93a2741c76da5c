* Inverter without added capacitance for the pin capacitance test

.subckt char_plain_inverter Y A VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.70u l=0.13u ng=1
XMP Y A VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1
.ends
