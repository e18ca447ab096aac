* T-bridge with a pseudo-resistor from M to S
.subckt pseudo A B
XM1 X A A X sg13_hv_pmos w=0.3u l=4u ng=1 m=1
XM2 X B B X sg13_hv_pmos w=0.3u l=4u ng=1 m=1
.ends
.subckt bridge IN Y VSS
XCIN IN S cap_cmim w=8.11u l=8.11u
XC1 Y M cap_cmim w=8.11u l=8.11u
XC2 M S cap_cmim w=8.11u l=8.11u
XC3 M VSS cap_cmim w=22.8u l=22.8u
XMG Y S VSS VSS sg13_hv_nmos w=10u l=1u ng=1 m=1
XPYS Y S pseudo
XPMS M S pseudo
.ends
