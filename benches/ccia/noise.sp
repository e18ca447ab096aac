* CCIA noise bench: input-referred noise of both channels at 10 kHz, choppers frozen in phase 0
* RSTN is held low, so the divider stays in phase 0 and every chopper passes straight through.
* benches/ccia/noise.py first settles the block from its discharged state by a transient with RSTN
* low and runs this deck from that node set, without ngspice's transient fallback. It voids the
* run unless every switch drive sits at its phase-0 rail.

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

* The pseudo-resistors reach 1e14 Ohm, so gmin must stay far below them. At ss_cold the
* divider's long-channel devices in reset leave pivots far below SPARSE's defaults (pivtol
* 1e-13, pivrel 1e-3), and every operating-point method fails; with the smaller bounds the
* operating point converges at every corner and the tt figure does not move.
.options gmin=1e-18 abstol=1e-15 pivtol=1e-30 pivrel=1e-6 method=gear

.control
op
print v(xdut.c1s) v(xdut.c1sb) v(xdut.c1x) v(xdut.c1xb) v(xdut.c2s) v(xdut.c2sb) v(xdut.c2x) v(xdut.c2xb) v(xdut.o1s) v(xdut.o1sb) v(xdut.o1x) v(xdut.o1xb) v(xdut.o2s) v(xdut.o2sb) v(xdut.o2x) v(xdut.o2xb) v(xdut.i1sp) v(xdut.i1spb) v(xdut.i1sn) v(xdut.i1snb) v(xdut.i1xp) v(xdut.i1xpb) v(xdut.i1xn) v(xdut.i1xnb) v(xdut.i2sp) v(xdut.i2spb) v(xdut.i2sn) v(xdut.i2snb) v(xdut.i2xp) v(xdut.i2xpb) v(xdut.i2xn) v(xdut.i2xnb) > noise_drives.txt
noise v(out1p,out1n) Vin1 lin 1 10k 10k
noise v(out2p,out2n) Vin2 lin 1 10k 10k
print noise1.inoise_spectrum noise2.inoise_spectrum > noise_input.txt
rusage time
.endc
.end
