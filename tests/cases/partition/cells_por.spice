* A reduced CCIA with a power-on reset and the OTA that biases it, for the partition tests
.subckt ccia AVDD DVDD VSS CLK RSTN IN1P IN1N OUT1P OUT1N
XDIV CLK RSTN C1S C1SB C1X C1XB O1S O1SB O1X O1XB DVDD VSS divider
XCHI1 IN1P IN1N C1P C1N C1S C1SB C1X C1XB DVDD VSS chopper
XCIN1 SP C1P cap_cmim w=8.11u l=8.11u m=1
XCIN2 SN C1N cap_cmim w=8.11u l=8.11u m=1
XOTA SP SN YP YN AVDD VSS VBP ota
XCHO1 YP YN OUT1P OUT1N O1S O1SB O1X O1XB DVDD VSS chopper
XPOR AVDD DVDD VSS VBP RSTN C1S POR RST FSB por
XSUP SP POR YN VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
.ends

.subckt divider CLK RSTN C1S C1SB C1X C1XB O1S O1SB O1X O1XB DVDD VSS
*.PININFO CLK:I RSTN:I C1S:O C1SB:O C1X:O C1XB:O O1S:O O1SB:O O1X:O O1XB:O DVDD:B VSS:B
XMP1 CLKB CLK DVDD DVDD sg13_hv_pmos w=1u l=2u ng=1 m=1
.ends

.subckt chopper AP AN BP BN S SB X XB DVDD VSS
*.PININFO AP:B AN:B BP:B BN:B S:I SB:I X:I XB:I DVDD:B VSS:B
XMNSP AP S BP VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
.ends

.subckt ota INP INN OUTP OUTN AVDD VSS VBP
*.PININFO INP:I INN:I OUTP:O OUTN:O AVDD:B VSS:B
*+ VBP:O
XMB3 VBP VBP AVDD AVDD sg13_hv_pmos w=3u l=4u ng=1 m=1
.ends

.subckt por AVDD DVDD VSS VBP RSTN F1 POR RST FSB
*.PININFO AVDD:B DVDD:B VSS:B VBP:I RSTN:I F1:I POR:O RST:O FSB:O
XMP P VBP AVDD AVDD sg13_hv_pmos w=0.3u l=20u ng=1 m=1
.ends
