* two fingers a device, one for each unit
.subckt pair GA GB DA DB S VSS
XMA DA GA S VSS sg13_hv_nmos w=2u l=0.5u ng=2
XMB DB GB S VSS sg13_hv_nmos w=2u l=0.5u ng=2
.ends
