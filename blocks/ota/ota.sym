v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname"
template="name=x1 spiceprefix=X"
}
V {}
S {}
E {}
L 4 -60 -80 -60 80 {}
L 4 -60 -80 60 0 {}
L 4 -60 80 60 0 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 40 -60 40 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 0 -100 0 -42 {}
L 4 0 100 0 42 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=INP dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=INN dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=OUTP dir=out}
B 5 77.5 17.5 82.5 22.5 {name=OUTN dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=AVDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
L 4 30 -100 30 -42 {}
B 5 27.5 -102.5 32.5 -97.5 {name=VBP dir=out}
T {INP} -55 -47 0 0 0.2 0.2 {}
T {INN} -55 33 0 0 0.2 0.2 {}
T {OUTP} 40 -32 0 1 0.2 0.2 {}
T {OUTN} 40 8 0 1 0.2 0.2 {}
T {AVDD} 5 -95 0 0 0.2 0.2 {}
T {VSS} 5 85 0 0 0.2 0.2 {}
T {VBP} 35 -95 0 0 0.2 0.2 {}
T {@name} -55 -95 0 0 0.2 0.2 {}
T {@symname} -20 -5 0 0 0.2 0.2 {}
