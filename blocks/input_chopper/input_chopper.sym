v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname"
template="name=x1 spiceprefix=X"
}
V {}
S {}
E {}
B 4 -80 -220 80 220 {}
L 4 -100 -180 -80 -180 {}
T {AP} -75 -187 0 0 0.2 0.2 {}
B 5 -102.5 -182.5 -97.5 -177.5 {name=AP dir=inout}
L 4 -100 -140 -80 -140 {}
T {AN} -75 -147 0 0 0.2 0.2 {}
B 5 -102.5 -142.5 -97.5 -137.5 {name=AN dir=inout}
L 4 -100 -100 -80 -100 {}
T {SP} -75 -107 0 0 0.2 0.2 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=SP dir=in}
L 4 -100 -60 -80 -60 {}
T {SPB} -75 -67 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=SPB dir=in}
L 4 -100 -20 -80 -20 {}
T {SN} -75 -27 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=SN dir=in}
L 4 -100 20 -80 20 {}
T {SNB} -75 13 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=SNB dir=in}
L 4 -100 60 -80 60 {}
T {XP} -75 53 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=XP dir=in}
L 4 -100 100 -80 100 {}
T {XPB} -75 93 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=XPB dir=in}
L 4 -100 140 -80 140 {}
T {XN} -75 133 0 0 0.2 0.2 {}
B 5 -102.5 137.5 -97.5 142.5 {name=XN dir=in}
L 4 -100 180 -80 180 {}
T {XNB} -75 173 0 0 0.2 0.2 {}
B 5 -102.5 177.5 -97.5 182.5 {name=XNB dir=in}
L 4 100 -180 80 -180 {}
T {BP} 75 -187 0 1 0.2 0.2 {}
B 5 97.5 -182.5 102.5 -177.5 {name=BP dir=inout}
L 4 100 -140 80 -140 {}
T {BN} 75 -147 0 1 0.2 0.2 {}
B 5 97.5 -142.5 102.5 -137.5 {name=BN dir=inout}
L 4 -40 -240 -40 -220 {}
T {DVDD} -35 -240 0 0 0.2 0.2 {}
B 5 -42.5 -242.5 -37.5 -237.5 {name=DVDD dir=inout}
L 4 40 240 40 220 {}
T {VSS} 45 240 0 0 0.2 0.2 {}
B 5 37.5 237.5 42.5 242.5 {name=VSS dir=inout}
T {@name} -75 -235 0 0 0.2 0.2 {}
T {@symname} -40 -5 0 0 0.2 0.2 {}
