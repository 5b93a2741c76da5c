* dalyx_detff_1 calling a subcircuit that no file defines
.subckt dalyx_detff_1 Q CLK D VDD VSS
X0 VSS D Q VSS sg13_lv_nmos w=0.74u l=0.13u
X1 VDD D Q VDD sg13_lv_pmos w=1.12u l=0.13u
X2 Q CLK VDD VSS dalyx_missing_cell
.ends dalyx_detff_1
