* cc_pair_p
.subckt cc_pair_p GA GB DA DB S NW VSS
XMA DA GA S NW sg13_hv_pmos w=20u l=2u ng=4
XMB DB GB S NW sg13_hv_pmos w=20u l=2u ng=4
.ends
