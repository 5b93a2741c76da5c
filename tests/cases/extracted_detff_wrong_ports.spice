* dalyx_detff_1 with its ports out of order
.subckt dalyx_detff_1 D CLK Q VDD VSS
X0 VSS D Q VSS sg13_lv_nmos w=0.74u l=0.13u
X1 VDD D Q VDD sg13_lv_pmos w=1.12u l=0.13u
.ends dalyx_detff_1
