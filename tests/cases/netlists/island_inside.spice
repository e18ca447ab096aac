* a T-bridge cell without its M to S path, called from a top cell
.subckt tee Y S VSS
XC1 Y M cap_cmim w=8.11u l=8.11u
XC2 M S cap_cmim w=8.11u l=8.11u
XC3 M VSS cap_cmim w=22.8u l=22.8u
.ends
.subckt top Y S VSS
XT1 Y S VSS tee
.ends
