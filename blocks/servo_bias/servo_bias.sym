v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname"
template="name=x1 spiceprefix=X"
}
V {}
S {}
E {}
B 4 -80 -80 80 80 {}
L 4 -100 -40 -80 -40 {}
T {VBP} -75 -47 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VBP dir=in}
L 4 80 -40 100 -40 {}
T {VCML} 75 -47 0 1 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=VCML dir=out}
L 4 80 0 100 0 {}
T {RG} 75 -7 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=RG dir=out}
L 4 -100 40 -80 40 {}
T {PU} -75 33 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=PU dir=in}
L 4 -40 -100 -40 -80 {}
T {AVDD} -35 -100 0 0 0.2 0.2 {}
B 5 -42.5 -102.5 -37.5 -97.5 {name=AVDD dir=inout}
L 4 0 100 0 80 {}
T {VSS} 5 100 0 0 0.2 0.2 {}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {@name} -75 -115 0 0 0.2 0.2 {}
T {@symname} -40 -5 0 0 0.2 0.2 {}
