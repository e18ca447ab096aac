* one finger a device, two units a device
.subckt pair GA GB DA DB S VSS
XMA DA GA S VSS sg13_hv_nmos w=2u l=0.5u ng=1
XMB DB GB S VSS sg13_hv_nmos w=2u l=0.5u ng=1
.ends
