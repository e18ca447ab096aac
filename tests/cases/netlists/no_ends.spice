* a subcircuit that never ends
.subckt bad A B VSS
XM1 A B VSS VSS sg13_hv_nmos w=2u l=1u ng=2
