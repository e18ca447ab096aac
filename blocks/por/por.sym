v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname"
template="name=x1 spiceprefix=X"
}
V {}
S {}
E {}
B 4 -100 -440 100 440 {}
L 4 -120 -400 -100 -400 {}
T {VBP} -95 -407 0 0 0.2 0.2 {}
B 5 -122.5 -402.5 -117.5 -397.5 {name=VBP dir=in}
L 4 -120 -360 -100 -360 {}
T {RSTN} -95 -367 0 0 0.2 0.2 {}
B 5 -122.5 -362.5 -117.5 -357.5 {name=RSTN dir=in}
L 4 -120 -320 -100 -320 {}
T {C1S} -95 -327 0 0 0.2 0.2 {}
B 5 -122.5 -322.5 -117.5 -317.5 {name=C1S dir=in}
L 4 -120 -280 -100 -280 {}
T {C1SB} -95 -287 0 0 0.2 0.2 {}
B 5 -122.5 -282.5 -117.5 -277.5 {name=C1SB dir=in}
L 4 -120 -240 -100 -240 {}
T {C1X} -95 -247 0 0 0.2 0.2 {}
B 5 -122.5 -242.5 -117.5 -237.5 {name=C1X dir=in}
L 4 -120 -200 -100 -200 {}
T {C1XB} -95 -207 0 0 0.2 0.2 {}
B 5 -122.5 -202.5 -117.5 -197.5 {name=C1XB dir=in}
L 4 -120 -160 -100 -160 {}
T {C2S} -95 -167 0 0 0.2 0.2 {}
B 5 -122.5 -162.5 -117.5 -157.5 {name=C2S dir=in}
L 4 -120 -120 -100 -120 {}
T {C2SB} -95 -127 0 0 0.2 0.2 {}
B 5 -122.5 -122.5 -117.5 -117.5 {name=C2SB dir=in}
L 4 -120 -80 -100 -80 {}
T {C2X} -95 -87 0 0 0.2 0.2 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=C2X dir=in}
L 4 -120 -40 -100 -40 {}
T {C2XB} -95 -47 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=C2XB dir=in}
L 4 -120 0 -100 0 {}
T {O1SB} -95 -7 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=O1SB dir=in}
L 4 -120 40 -100 40 {}
T {O1XB} -95 33 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=O1XB dir=in}
L 4 120 -400 100 -400 {}
T {PU} 95 -407 0 1 0.2 0.2 {}
B 5 117.5 -402.5 122.5 -397.5 {name=PU dir=out}
L 4 120 -360 100 -360 {}
T {RS} 95 -367 0 1 0.2 0.2 {}
B 5 117.5 -362.5 122.5 -357.5 {name=RS dir=out}
L 4 120 -320 100 -320 {}
T {MS} 95 -327 0 1 0.2 0.2 {}
B 5 117.5 -322.5 122.5 -317.5 {name=MS dir=out}
L 4 120 -280 100 -280 {}
T {RST} 95 -287 0 1 0.2 0.2 {}
B 5 117.5 -282.5 122.5 -277.5 {name=RST dir=out}
L 4 120 -240 100 -240 {}
T {FAST} 95 -247 0 1 0.2 0.2 {}
B 5 117.5 -242.5 122.5 -237.5 {name=FAST dir=out}
L 4 120 -200 100 -200 {}
T {I1SP} 95 -207 0 1 0.2 0.2 {}
B 5 117.5 -202.5 122.5 -197.5 {name=I1SP dir=out}
L 4 120 -160 100 -160 {}
T {I1SPB} 95 -167 0 1 0.2 0.2 {}
B 5 117.5 -162.5 122.5 -157.5 {name=I1SPB dir=out}
L 4 120 -120 100 -120 {}
T {I1SN} 95 -127 0 1 0.2 0.2 {}
B 5 117.5 -122.5 122.5 -117.5 {name=I1SN dir=out}
L 4 120 -80 100 -80 {}
T {I1SNB} 95 -87 0 1 0.2 0.2 {}
B 5 117.5 -82.5 122.5 -77.5 {name=I1SNB dir=out}
L 4 120 -40 100 -40 {}
T {I1XP} 95 -47 0 1 0.2 0.2 {}
B 5 117.5 -42.5 122.5 -37.5 {name=I1XP dir=out}
L 4 120 0 100 0 {}
T {I1XPB} 95 -7 0 1 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=I1XPB dir=out}
L 4 120 40 100 40 {}
T {I1XN} 95 33 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=I1XN dir=out}
L 4 120 80 100 80 {}
T {I1XNB} 95 73 0 1 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=I1XNB dir=out}
L 4 120 120 100 120 {}
T {I2SP} 95 113 0 1 0.2 0.2 {}
B 5 117.5 117.5 122.5 122.5 {name=I2SP dir=out}
L 4 120 160 100 160 {}
T {I2SPB} 95 153 0 1 0.2 0.2 {}
B 5 117.5 157.5 122.5 162.5 {name=I2SPB dir=out}
L 4 120 200 100 200 {}
T {I2SN} 95 193 0 1 0.2 0.2 {}
B 5 117.5 197.5 122.5 202.5 {name=I2SN dir=out}
L 4 120 240 100 240 {}
T {I2SNB} 95 233 0 1 0.2 0.2 {}
B 5 117.5 237.5 122.5 242.5 {name=I2SNB dir=out}
L 4 120 280 100 280 {}
T {I2XP} 95 273 0 1 0.2 0.2 {}
B 5 117.5 277.5 122.5 282.5 {name=I2XP dir=out}
L 4 120 320 100 320 {}
T {I2XPB} 95 313 0 1 0.2 0.2 {}
B 5 117.5 317.5 122.5 322.5 {name=I2XPB dir=out}
L 4 120 360 100 360 {}
T {I2XN} 95 353 0 1 0.2 0.2 {}
B 5 117.5 357.5 122.5 362.5 {name=I2XN dir=out}
L 4 120 400 100 400 {}
T {I2XNB} 95 393 0 1 0.2 0.2 {}
B 5 117.5 397.5 122.5 402.5 {name=I2XNB dir=out}
L 4 -60 -460 -60 -440 {}
T {AVDD} -55 -460 0 0 0.2 0.2 {}
B 5 -62.5 -462.5 -57.5 -457.5 {name=AVDD dir=inout}
L 4 -20 -460 -20 -440 {}
T {DVDD} -15 -460 0 0 0.2 0.2 {}
B 5 -22.5 -462.5 -17.5 -457.5 {name=DVDD dir=inout}
L 4 60 460 60 440 {}
T {VSS} 65 460 0 0 0.2 0.2 {}
B 5 57.5 457.5 62.5 462.5 {name=VSS dir=inout}
T {@name} -95 -455 0 0 0.2 0.2 {}
T {@symname} -40 -5 0 0 0.2 0.2 {}
