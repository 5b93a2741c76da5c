* dalyx_detffp_1, the reference paper's single-clock DET flip-flop

.subckt dalyx_detffp_1 Q CLK D VDD VSS

* Buffer the data input
XDBN DB D VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XDBP DB D VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
XDRN DR DB VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XDRP DR DB VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1

* Sample into the upper latch while CLK is high
XMN1 N1 CLK DB VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMN2 N2 CLK DR VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XI1N N2 N1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XI1P N2 N1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XI2N N1 N2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XI2P N1 N2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1

* Sample into the lower latch while CLK is low
XMP1 N3 CLK DB VDD sg13_lv_pmos w=0.80u l=0.13u ng=1
XMP2 N4 CLK DR VDD sg13_lv_pmos w=0.80u l=0.13u ng=1
XI3N N4 N3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XI3P N4 N3 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XI4N N3 N4 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XI4P N3 N4 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1

* Pass the lower latch to X while CLK is high
XMN3 X CLK N3 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1

* Pass the upper latch to X while CLK is low
XMP3 X CLK N1 VDD sg13_lv_pmos w=0.50u l=0.13u ng=1

* Drive the output
XI5N Q X VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XI5P Q X VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1

* Keep X high while Q is low
XMP4 X Q VDD VDD sg13_lv_pmos w=0.30u l=0.52u ng=1

* Pull X low while both latches hold 1
XMN4 X N4 SL VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XMN5 SL N2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1

* Pull X high while both latches hold 0
XMP5 X N4 SH VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
XMP6 SH N2 VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
.ends
