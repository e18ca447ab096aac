* CCIA noise bench: input-referred noise of both channels at 10 kHz, choppers frozen in phase 0
* RSTN is held low, so the divider stays in phase 0 and every chopper passes straight through.
* benches/ccia/noise.py voids the run unless every switch drive sits at its phase-0 rail.

Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {vdvdd}
Vclk clk 0 0
Vrstn rstn 0 0

* INPUTS AT 1.65 V COMMON MODE
Vcm1 in1n 0 1.65
Vin1 in1p in1n dc 0 ac 1
Vcm2 in2n 0 1.65
Vin2 in2p in2n dc 0 ac 1

Xdut avdd dvdd 0 clk rstn in1p in1n in2p in2n out1p out1n out2p out2n ccia

* LOADS
Cl1p out1p 0 0.2p
Cl1n out1n 0 0.2p
Cl2p out2p 0 0.2p
Cl2n out2n 0 0.2p

* OPERATING POINT AIDS
* Every cap_cmim holds 55 mOhm in series with its capacitor, so at DC the node S carries 21
* branches of 18 S whose only way out is a pseudo-resistor of about 1e-14 S. The LU solve
* loses that conductance to rounding and Newton never settles. A noiseless 3 GOhm resistor
* across each pseudo-resistor gives S, M and R a DC path the solver can resolve. It carries
* no current at the operating point and moves the 10 kHz figures by about 0.01 nV/rtHz.
Rbyrp xdut.yn xdut.rp 3e9 noisy=0
Rbrsp xdut.rp xdut.sp 3e9 noisy=0
Rbmsp xdut.mp xdut.sp 3e9 noisy=0
Rbyrn xdut.yp xdut.rn 3e9 noisy=0
Rbrsn xdut.rn xdut.sn 3e9 noisy=0
Rbmsn xdut.mn xdut.sn 3e9 noisy=0
* The same for each servo's common-mode sense, and from each servo output to its 1.65 V, so that
* the integrators held at reset have a defined common mode at the operating point.
Rbsv1a xdut.xservo1.oa xdut.xservo1.cmx 3e9 noisy=0
Rbsv1b xdut.xservo1.ob xdut.xservo1.cmx 3e9 noisy=0
Rbsv2a xdut.xservo2.oa xdut.xservo2.cmx 3e9 noisy=0
Rbsv2b xdut.xservo2.ob xdut.xservo2.cmx 3e9 noisy=0
Rbcm1a xdut.xservo1.oa xdut.vcml 3e9 noisy=0
Rbcm1b xdut.xservo1.ob xdut.vcml 3e9 noisy=0
Rbcm2a xdut.xservo2.oa xdut.vcml 3e9 noisy=0
Rbcm2b xdut.xservo2.ob xdut.vcml 3e9 noisy=0

* Starting guesses only, for the divider's outputs in phase 0 and the common mode.
* Without the divider's outputs, gmin stepping stalls at tt and ss_cold.
.nodeset v(xdut.c1s)=3.3 v(xdut.c1sb)=0 v(xdut.c1x)=0 v(xdut.c1xb)=3.3
.nodeset v(xdut.c2s)=3.3 v(xdut.c2sb)=0 v(xdut.c2x)=0 v(xdut.c2xb)=3.3
.nodeset v(xdut.o1s)=3.3 v(xdut.o1sb)=0 v(xdut.o1x)=0 v(xdut.o1xb)=3.3
.nodeset v(xdut.o2s)=3.3 v(xdut.o2sb)=0 v(xdut.o2x)=0 v(xdut.o2xb)=3.3
.nodeset v(xdut.sp)=1.65 v(xdut.sn)=1.65 v(xdut.mp)=1.65 v(xdut.mn)=1.65
.nodeset v(xdut.rp)=1.65 v(xdut.rn)=1.65 v(xdut.yp)=1.65 v(xdut.yn)=1.65
* The servos' bias runs at picoamperes and their integrators meet the outputs through slow
* resistors of some 5e12 Ohm, so every one of these nodes needs a start for the operating point.
.nodeset v(xdut.rg)=2.25 v(xdut.vcml)=1.65 v(xdut.xservobias.pb)=3.0 v(xdut.xservobias.nb)=0.5 v(xdut.xservobias.rf)=2.15
.nodeset v(out1p)=1.65 v(out1n)=1.65 v(out2p)=1.65 v(out2n)=1.65
.nodeset v(xdut.xservo1.oa)=1.65 v(xdut.xservo1.ob)=1.65 v(xdut.xservo1.cmx)=1.65 v(xdut.xservo1.tl)=2.55
.nodeset v(xdut.xservo1.vgp)=1.65 v(xdut.xservo1.vgn)=1.65 v(xdut.xservo1.hp)=1.65 v(xdut.xservo1.hn)=1.65
.nodeset v(xdut.xservo2.oa)=1.65 v(xdut.xservo2.ob)=1.65 v(xdut.xservo2.cmx)=1.65 v(xdut.xservo2.tl)=2.55
.nodeset v(xdut.xservo2.vgp)=1.65 v(xdut.xservo2.vgn)=1.65 v(xdut.xservo2.hp)=1.65 v(xdut.xservo2.hn)=1.65

* The pseudo-resistors reach 1e14 Ohm, so gmin must stay far below them. At ss_cold the
* divider's long-channel devices in reset leave pivots far below SPARSE's defaults (pivtol
* 1e-13, pivrel 1e-3), and every operating-point method fails; with the smaller bounds the
* operating point converges at every corner and the tt figure does not move.
.options gmin=1e-18 abstol=1e-15 pivtol=1e-30 pivrel=1e-6 method=gear

.control
* Where the operating point fails, a transient one follows. It starts with the power-on reset
* holding S to Y and M to S, and it runs past the reset's release, so S and M leave it at their
* own levels. Gear integration keeps that run from stalling at ss_cold.
optran 1 1 1 50n 150u 0
op
print v(xdut.c1s) v(xdut.c1sb) v(xdut.c1x) v(xdut.c1xb) v(xdut.c2s) v(xdut.c2sb) v(xdut.c2x) v(xdut.c2xb) v(xdut.o1s) v(xdut.o1sb) v(xdut.o1x) v(xdut.o1xb) v(xdut.o2s) v(xdut.o2sb) v(xdut.o2x) v(xdut.o2xb) > noise_drives.txt
noise v(out1p,out1n) Vin1 lin 1 10k 10k
noise v(out2p,out2n) Vin2 lin 1 10k 10k
print noise1.inoise_spectrum noise2.inoise_spectrum > noise_input.txt
rusage time
.endc
.end
