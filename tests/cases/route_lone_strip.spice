* Pin P on the drain of one NMOS finger, for routes on a placement that the test sets
* The finger is 0.34 um wide so that its lone gate keeps the least poly area.
.subckt route_lone_strip P VDD VSS
XN1 P A VSS VSS sg13_lv_nmos w=0.34u l=0.13u ng=1
.ends
