* fingers of 1.125 um, off the 10 nm grid
.subckt pair GA GB DA DB S VSS
XMA DA GA S VSS sg13_hv_nmos w=4.5u l=0.5u ng=4
XMB DB GB S VSS sg13_hv_nmos w=4.5u l=0.5u ng=4
.ends
