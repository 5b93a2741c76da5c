* Two three-state inverters on one output, with an inverter on A2
.subckt layout_three_state_pair Q Y A2 B2 CLK CLKB VDD VSS
XSAPD SAP A2 VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
XSAPC Q CLK SAP VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
XSAND SAN A2 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XSANC Q CLKB SAN VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XSBPC SBP CLKB VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
XSBPD Q B2 SBP VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
XSBNC SBN CLK VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XSBND Q B2 SBN VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XIN Y A2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XIP Y A2 VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
.ends
