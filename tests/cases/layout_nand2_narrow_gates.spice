* Two-input NAND whose gates can be contacted on one track only, where four are free
.subckt layout_nand2_narrow_gates Y A B VDD VSS
XMN1 Y A n1 VSS sg13_lv_nmos w=0.62u l=0.13u ng=1
XMN2 n1 B VSS VSS sg13_lv_nmos w=0.62u l=0.13u ng=1
XMP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XMP2 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends
