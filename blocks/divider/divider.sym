v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname"
template="name=x1 spiceprefix=X"
}
V {}
S {}
E {}
L 4 -80 -180 80 -180 {}
L 4 80 -180 80 180 {}
L 4 80 180 -80 180 {}
L 4 -80 180 -80 -180 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=CLK dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=RSTN dir=in}
B 5 97.5 -152.5 102.5 -147.5 {name=C1S dir=out}
B 5 97.5 -132.5 102.5 -127.5 {name=C1SB dir=out}
B 5 97.5 -112.5 102.5 -107.5 {name=C1X dir=out}
B 5 97.5 -92.5 102.5 -87.5 {name=C1XB dir=out}
B 5 97.5 -72.5 102.5 -67.5 {name=C2S dir=out}
B 5 97.5 -52.5 102.5 -47.5 {name=C2SB dir=out}
B 5 97.5 -32.5 102.5 -27.5 {name=C2X dir=out}
B 5 97.5 -12.5 102.5 -7.5 {name=C2XB dir=out}
B 5 97.5 7.5 102.5 12.5 {name=O1S dir=out}
B 5 97.5 27.5 102.5 32.5 {name=O1SB dir=out}
B 5 97.5 47.5 102.5 52.5 {name=O1X dir=out}
B 5 97.5 67.5 102.5 72.5 {name=O1XB dir=out}
B 5 97.5 87.5 102.5 92.5 {name=O2S dir=out}
B 5 97.5 107.5 102.5 112.5 {name=O2SB dir=out}
B 5 97.5 127.5 102.5 132.5 {name=O2X dir=out}
B 5 97.5 147.5 102.5 152.5 {name=O2XB dir=out}
B 5 -2.5 -202.5 2.5 -197.5 {name=DVDD dir=inout}
B 5 -2.5 197.5 2.5 202.5 {name=VSS dir=inout}
L 4 -100 -40 -80 -40 {}
T {CLK} -75 -47 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
T {RSTN} -75 33 0 0 0.2 0.2 {}
L 4 80 -150 100 -150 {}
T {C1S} 75 -157 0 1 0.2 0.2 {}
L 4 80 -130 100 -130 {}
T {C1SB} 75 -137 0 1 0.2 0.2 {}
L 4 80 -110 100 -110 {}
T {C1X} 75 -117 0 1 0.2 0.2 {}
L 4 80 -90 100 -90 {}
T {C1XB} 75 -97 0 1 0.2 0.2 {}
L 4 80 -70 100 -70 {}
T {C2S} 75 -77 0 1 0.2 0.2 {}
L 4 80 -50 100 -50 {}
T {C2SB} 75 -57 0 1 0.2 0.2 {}
L 4 80 -30 100 -30 {}
T {C2X} 75 -37 0 1 0.2 0.2 {}
L 4 80 -10 100 -10 {}
T {C2XB} 75 -17 0 1 0.2 0.2 {}
L 4 80 10 100 10 {}
T {O1S} 75 3 0 1 0.2 0.2 {}
L 4 80 30 100 30 {}
T {O1SB} 75 23 0 1 0.2 0.2 {}
L 4 80 50 100 50 {}
T {O1X} 75 43 0 1 0.2 0.2 {}
L 4 80 70 100 70 {}
T {O1XB} 75 63 0 1 0.2 0.2 {}
L 4 80 90 100 90 {}
T {O2S} 75 83 0 1 0.2 0.2 {}
L 4 80 110 100 110 {}
T {O2SB} 75 103 0 1 0.2 0.2 {}
L 4 80 130 100 130 {}
T {O2X} 75 123 0 1 0.2 0.2 {}
L 4 80 150 100 150 {}
T {O2XB} 75 143 0 1 0.2 0.2 {}
L 4 0 -200 0 -180 {}
L 4 0 180 0 200 {}
T {DVDD} 5 -177 0 0 0.2 0.2 {}
T {VSS} 5 163 0 0 0.2 0.2 {}
T {@name} -75 -200 0 0 0.2 0.2 {}
T {@symname} -70 100 0 0 0.2 0.2 {}
