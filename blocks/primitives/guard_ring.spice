* guard_ring
.subckt guard_ring D G S VSS
XM1 D G S VSS sg13_hv_nmos w=1u l=0.5u ng=1
.ends
