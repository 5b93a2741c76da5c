* dalyx_detff_1 stand-in with two transistors and three parasitic capacitors
.subckt dalyx_detff_1 Q CLK D VDD
+ VSS
X0 VSS D Q VSS sg13_lv_nmos ad=0.35p pd=2.41u as=0.35p ps=2.41u w=0.74u l=0.13u pre_layout=0
X1 VDD D Q VDD sg13_lv_pmos ad=0.62p pd=3.49u as=0.62p ps=3.49u w=1.12u l=0.13u pre_layout=0
Cw0 D VSS 2.5e-16
Cw1 Q VSS 0.5f
Cw2 CLK VSS 1e-15
.ends dalyx_detff_1
