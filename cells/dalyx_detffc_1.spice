* dalyx_detffc_1, differential dual-edge-triggered D flip-flop with three-state slaves

.subckt dalyx_detffc_1 Q CLK D VDD VSS

* Buffer the data input
XDBN DB D VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XDBP DB D VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
XDRN DR DB VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XDRP DR DB VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1

* Invert the clock for the lower master and the slaves
XCBN CLKB CLK VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XCBP CLKB CLK VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1

* Write the upper master while CLK is high
XMA1 A1 CLK DR VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMA2 A2 CLK DB VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XIA1N A2 A1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XIA1P A2 A1 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XIA2N A1 A2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XIA2P A1 A2 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1

* Write the lower master while CLK is low
XMB1 B1 CLKB DR VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMB2 B2 CLKB DB VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XIB1N B2 B1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XIB1P B2 B1 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XIB2N B1 B2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XIB2P B1 B2 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1

* Drive Q from the upper master while CLK is low
XSAPC Q CLK SAP VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
XSAPD SAP A2 VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
XSAND SAN A2 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XSANC Q CLKB SAN VSS sg13_lv_nmos w=0.60u l=0.13u ng=1

* Drive Q from the lower master while CLK is high
XSBPC SBP CLKB VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
XSBPD Q B2 SBP VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
XSBND Q B2 SBN VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XSBNC SBN CLK VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
.ends
