* Strips whose order crosses in every placement two slots wide
.subckt layout_rank_cycle A B C G1 G2 VDD VSS
XN1 A G1 B VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XN2 B G2 C VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XP1 B G1 A VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XP2 A G2 C VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
.ends
