* devices but no subcircuit
XM1 A B VSS VSS sg13_hv_nmos w=2u l=1u ng=2
