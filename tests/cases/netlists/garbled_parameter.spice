* a parameter with no value
.subckt bad A B VSS
XM1 A B VSS VSS sg13_hv_nmos w= l=1u ng=2
.ends
