* Pass devices of one clock that pair across rows but share no net within a row
.subckt layout_pass_output X CLK DB VDD VSS
XMN1 N1 CLK DB VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMP1 N3 CLK DB VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XMN3 X CLK N3 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMP3 X CLK N1 VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
.ends
