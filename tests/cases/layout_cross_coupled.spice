* Two inverters whose outputs drive each other's inputs
.subckt layout_cross_coupled Q QB VDD VSS
XMN1 Q QB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XMP1 Q QB VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XMN2 QB Q VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XMP2 QB Q VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends
