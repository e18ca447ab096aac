* a gate net for each device
.subckt pair GA GB DA DB S VSS
XMA DA GA S VSS sg13_hv_nmos w=4u l=0.5u ng=4
XMB DB GB S VSS sg13_hv_nmos w=4u l=0.5u ng=4
.ends
