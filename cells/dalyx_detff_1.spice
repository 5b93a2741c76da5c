* dalyx_detff_1, dual-edge-triggered D flip-flop with transmission-gate output

.subckt dalyx_detff_1 Q CLK D VDD VSS

* Buffer the data input
XDBN DB D VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XDBP DB D VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
XDRN DR DB VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XDRP DR DB VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1

* Sample into the upper latch while CLK is high
XMN1 N1 CLK DR VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMN2 N2 CLK DB VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XI1N N2 N1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XI1P N2 N1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XI2N N1 N2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XI2P N1 N2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1

* Sample into the lower latch while CLK is low
XMP1 N3 CLK DR VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XMP2 N4 CLK DB VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XI3N N4 N3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XI3P N4 N3 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XI4N N3 N4 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XI4P N3 N4 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1

* Invert the clock for the transmission gates
XCBN CLKB CLK VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XCBP CLKB CLK VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1

* Buffer each latch
XUPN UP N1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XUPP UP N1 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XLON LO N3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XLOP LO N3 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1

* Select the upper latch while CLK is low
XTUN X CLKB UP VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XTUP X CLK UP VDD sg13_lv_pmos w=0.30u l=0.13u ng=1

* Select the lower latch while CLK is high
XTLN X CLK LO VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XTLP X CLKB LO VDD sg13_lv_pmos w=0.30u l=0.13u ng=1

* Drive the output
XQN Q X VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XQP Q X VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends
