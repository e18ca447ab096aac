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
L 4 -80 -220 -60 -220 {}
T {AVDD} -55 -227 0 0 0.2 0.2 {}
B 5 -22.5 -222.5 -17.5 -217.5 {name=AVDD dir=inout}
L 4 60 -220 80 -220 {}
T {DVDD} 55 -227 0 1 0.2 0.2 {}
B 5 17.5 -222.5 22.5 -217.5 {name=DVDD dir=inout}
B 5 -2.5 217.5 2.5 222.5 {name=VSS dir=inout}
L 4 -80 60 -60 60 {}
T {CLK} -55 53 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=CLK dir=in}
L 4 -80 100 -60 100 {}
T {RSTN} -55 93 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=RSTN dir=in}
L 4 -80 -100 -60 -100 {}
T {IN1P} -55 -107 0 0 0.2 0.2 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=IN1P dir=in}
L 4 -80 -60 -60 -60 {}
T {IN1N} -55 -67 0 0 0.2 0.2 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=IN1N dir=in}
L 4 -80 -20 -60 -20 {}
T {IN2P} -55 -27 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=IN2P dir=in}
L 4 -80 20 -60 20 {}
T {IN2N} -55 13 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=IN2N dir=in}
L 4 60 -60 80 -60 {}
T {OUT1P} 55 -67 0 1 0.2 0.2 {}
B 5 77.5 -62.5 82.5 -57.5 {name=OUT1P dir=out}
L 4 60 -20 80 -20 {}
T {OUT1N} 55 -27 0 1 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=OUT1N dir=out}
L 4 60 20 80 20 {}
T {OUT2P} 55 13 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=OUT2P dir=out}
L 4 60 60 80 60 {}
T {OUT2N} 55 53 0 1 0.2 0.2 {}
B 5 77.5 57.5 82.5 62.5 {name=OUT2N dir=out}
T {@name} -55 -255 0 0 0.2 0.2 {}
T {ccia} -30 -5 0 0 0.2 0.2 {}
L 4 -20 -220 -20 -200 {}
T {AVDD} -15 -198 0 0 0.2 0.2 {}
L 4 20 -220 20 -200 {}
T {DVDD} 25 -198 0 0 0.2 0.2 {}
L 4 0 220 0 200 {}
T {VSS} 5 188 0 0 0.2 0.2 {}
