* Inverter with 20 fF from A to VSS for the pin capacitance test

.subckt char_capacitor_inverter Y A VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.70u l=0.13u ng=1
XMP Y A VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1
CA A VSS 20f
.ends
