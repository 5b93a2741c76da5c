* Output mux of dalyx_detff_1: two transmission gates onto X
.subckt layout_output_mux X CLK VDD VSS
XTUN X CLKB UP VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XTUP X CLK UP VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XTLN X CLK LO VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XTLP X CLKB LO VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
.ends
