* Inverter G to S whose gate contact must shift over the next column, where the strip of net T sits
* XN2 is a gate on T with both sides on VSS, so that T's strip is contacted and routed.
.subckt route_shifted_contact S G VDD VSS
XN1 S G T VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XP1 S G VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XN2 VSS T VSS VSS sg13_lv_nmos w=0.34u l=0.13u ng=1
.ends
