* Pin P on the drains of two NMOS fingers far apart, for routes on a placement that the test sets
* The fingers are 0.34 um wide so that their lone gates keep the least poly area.
.subckt route_two_strips P VDD VSS
XN1 P A VSS VSS sg13_lv_nmos w=0.34u l=0.13u ng=1
XN2 VSS B P VSS sg13_lv_nmos w=0.34u l=0.13u ng=1
.ends
