* A reduced CCIA for the partition tests: one input and one output chopper
.subckt ccia AVDD DVDD VSS CLK RSTN IN1P IN1N OUT1P OUT1N
XDIV CLK RSTN C1S C1SB C1X C1XB O1S O1SB O1X O1XB DVDD VSS divider
XCHI1 IN1P IN1N C1P C1N C1S C1SB C1X C1XB DVDD VSS chopper
XCIN1 SP C1P cap_cmim w=8.11u l=8.11u m=1
XCIN2 SN C1N cap_cmim w=8.11u l=8.11u m=1
XCHO1 SP SN OUT1P OUT1N O1S O1SB O1X O1XB DVDD VSS chopper
.ends

.subckt divider CLK RSTN C1S C1SB C1X C1XB O1S O1SB O1X O1XB DVDD VSS
XMP1 CLKB CLK DVDD DVDD sg13_hv_pmos w=1u l=2u ng=1 m=1
XMN1 CLKB CLK VSS VSS sg13_hv_nmos w=1u l=2u ng=1 m=1
.ends

.subckt chopper AP AN BP BN S SB X XB DVDD VSS
XMNSP AP S BP VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XMPSP AP SB BP DVDD sg13_hv_pmos w=4u l=0.4u ng=1 m=1
XMNXP AP X BN VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XMPXP AP XB BN DVDD sg13_hv_pmos w=4u l=0.4u ng=1 m=1
.ends
