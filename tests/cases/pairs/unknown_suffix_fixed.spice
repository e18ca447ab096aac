* sizes in upper case and with units, as ngspice reads them
.subckt pair GA GB DA DB S VSS
XMA DA GA S VSS sg13_hv_nmos w=4U l=0.5um ng=4
XMB DB GB S VSS sg13_hv_nmos w=4e-6 l=500NM ng=4
.ends
