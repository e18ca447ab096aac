v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname"
template="name=x1 spiceprefix=X"
}
V {}
S {}
E {}

B 4 -60 -240 60 240 {}
L 4 -80 -100 -60 -100 {}
T {AP} -55 -107 0 0 0.2 0.2 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=AP dir=inout}
L 4 -80 -60 -60 -60 {}
T {AN} -55 -67 0 0 0.2 0.2 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=AN dir=inout}
L 4 60 -20 80 -20 {}
T {BP} 55 -27 0 1 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=BP dir=inout}
L 4 60 20 80 20 {}
T {BN} 55 13 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=BN dir=inout}
L 4 -80 -20 -60 -20 {}
T {S} -55 -27 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=S dir=in}
L 4 -80 20 -60 20 {}
T {SB} -55 13 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=SB dir=in}
L 4 -80 60 -60 60 {}
T {X} -55 53 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=X dir=in}
L 4 -80 100 -60 100 {}
T {XB} -55 93 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=XB dir=in}
B 5 -2.5 -222.5 2.5 -217.5 {name=DVDD dir=inout}
B 5 -2.5 217.5 2.5 222.5 {name=VSS dir=inout}
T {@name} -55 -255 0 0 0.2 0.2 {}
T {chopper} -30 -5 0 0 0.2 0.2 {}
L 4 0 -220 0 -200 {}
T {DVDD} 5 -198 0 0 0.2 0.2 {}
L 4 0 220 0 200 {}
T {VSS} 5 188 0 0 0.2 0.2 {}
