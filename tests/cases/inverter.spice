* Inverter for the schematic reader tests
.SUBCKT inverter Y A VDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MMP1 Y A VDD VDD SG13_LV_PMOS 
+ w=1.12e-06 l = 130n ng=2 ad=3.808e-13 as=3.808e-13
.ENDS
