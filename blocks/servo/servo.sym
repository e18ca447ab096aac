v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname"
template="name=x1 spiceprefix=X"
}
V {}
S {}
E {}
B 4 -80 -280 80 280 {}
L 4 -100 -240 -80 -240 {}
T {OUTP} -75 -247 0 0 0.2 0.2 {}
B 5 -102.5 -242.5 -97.5 -237.5 {name=OUTP dir=in}
L 4 -100 -200 -80 -200 {}
T {OUTN} -75 -207 0 0 0.2 0.2 {}
B 5 -102.5 -202.5 -97.5 -197.5 {name=OUTN dir=in}
L 4 -100 -160 -80 -160 {}
T {SP} -75 -167 0 0 0.2 0.2 {}
B 5 -102.5 -162.5 -97.5 -157.5 {name=SP dir=inout}
L 4 -100 -120 -80 -120 {}
T {SN} -75 -127 0 0 0.2 0.2 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=SN dir=inout}
L 4 -100 -80 -80 -80 {}
T {S} -75 -87 0 0 0.2 0.2 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=S dir=in}
L 4 -100 -40 -80 -40 {}
T {SB} -75 -47 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=SB dir=in}
L 4 -100 0 -80 0 {}
T {X} -75 -7 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=X dir=in}
L 4 -100 40 -80 40 {}
T {XB} -75 33 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=XB dir=in}
L 4 -100 80 -80 80 {}
T {RST} -75 73 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=RST dir=in}
L 4 -40 300 -40 280 {}
T {RS} -35 280 0 0 0.2 0.2 {}
B 5 -42.5 297.5 -37.5 302.5 {name=RS dir=in}
L 4 -100 120 -80 120 {}
T {FG} -75 113 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=FG dir=in}
L 4 -100 160 -80 160 {}
T {VBP} -75 153 0 0 0.2 0.2 {}
B 5 -102.5 157.5 -97.5 162.5 {name=VBP dir=in}
L 4 -100 200 -80 200 {}
T {VCML} -75 193 0 0 0.2 0.2 {}
B 5 -102.5 197.5 -97.5 202.5 {name=VCML dir=in}
L 4 -100 240 -80 240 {}
T {RG} -75 233 0 0 0.2 0.2 {}
B 5 -102.5 237.5 -97.5 242.5 {name=RG dir=in}
L 4 -40 -300 -40 -280 {}
T {AVDD} -35 -300 0 0 0.2 0.2 {}
B 5 -42.5 -302.5 -37.5 -297.5 {name=AVDD dir=inout}
L 4 0 -300 0 -280 {}
T {DVDD} 5 -300 0 0 0.2 0.2 {}
B 5 -2.5 -302.5 2.5 -297.5 {name=DVDD dir=inout}
L 4 40 300 40 280 {}
T {VSS} 45 300 0 0 0.2 0.2 {}
B 5 37.5 297.5 42.5 302.5 {name=VSS dir=inout}
T {@name} -75 -315 0 0 0.2 0.2 {}
T {@symname} -40 -5 0 0 0.2 0.2 {}
