* CCIA offset bench: the tone bench with a differential electrode offset on each channel
* The offsets are set by offset.py, once for each of its six cases, and stand from the start, so
* the servos capture them in their fast-settling window, as at power-up.
* AVDD and DVDD rise from 0 V in 10 us, so the power-on reset starts with its timing capacitor
* discharged, and RSTN rises once both are up. The reset state ends on the first f1 period after
* the later of the two, the servos' fast-settling window closes seven f1 periods later, and M
* leaves S one period after that, at about 0.92 ms. The tones start at 1 ms.

.param off1=0 off2=0

Vavdd avdd 0 pwl(0 0 10u {vdd})
Vdvdd dvdd 0 pwl(0 0 10u {vdvdd})
Vclk clk 0 pulse(0 {vdvdd} 0.78125u 5n 5n 0.77625u 1.5625u)
Vrstn rstn 0 pwl(0 0 15u 0 15.005u {vdvdd})
* Every point of this source is a breakpoint, so the step stays within 0.1 us while the
* supplies rise. With none the step collapsed near 4 us at tt and 7 us at ss_cold, and with
* 0.2 us between them near 5.5 us in an offset case at ss_cold.
Vsteps steps 0 pwl(
+ 0.0u 0 0.1u 0 0.2u 0 0.3u 0 0.4u 0 0.5u 0 0.6u 0 0.7u 0 0.8u 0 0.9u 0
+ 1.0u 0 1.1u 0 1.2u 0 1.3u 0 1.4u 0 1.5u 0 1.6u 0 1.7u 0 1.8u 0 1.9u 0
+ 2.0u 0 2.1u 0 2.2u 0 2.3u 0 2.4u 0 2.5u 0 2.6u 0 2.7u 0 2.8u 0 2.9u 0
+ 3.0u 0 3.1u 0 3.2u 0 3.3u 0 3.4u 0 3.5u 0 3.6u 0 3.7u 0 3.8u 0 3.9u 0
+ 4.0u 0 4.1u 0 4.2u 0 4.3u 0 4.4u 0 4.5u 0 4.6u 0 4.7u 0 4.8u 0 4.9u 0
+ 5.0u 0 5.1u 0 5.2u 0 5.3u 0 5.4u 0 5.5u 0 5.6u 0 5.7u 0 5.8u 0 5.9u 0
+ 6.0u 0 6.1u 0 6.2u 0 6.3u 0 6.4u 0 6.5u 0 6.6u 0 6.7u 0 6.8u 0 6.9u 0
+ 7.0u 0 7.1u 0 7.2u 0 7.3u 0 7.4u 0 7.5u 0 7.6u 0 7.7u 0 7.8u 0 7.9u 0
+ 8.0u 0 8.1u 0 8.2u 0 8.3u 0 8.4u 0 8.5u 0 8.6u 0 8.7u 0 8.8u 0 8.9u 0
+ 9.0u 0 9.1u 0 9.2u 0 9.3u 0 9.4u 0 9.5u 0 9.6u 0 9.7u 0 9.8u 0 9.9u 0
+ 10.0u 0 10.1u 0 10.2u 0 10.3u 0 10.4u 0 10.5u 0 10.6u 0 10.7u 0 10.8u 0 10.9u 0
+ 11.0u 0 11.1u 0 11.2u 0 11.3u 0 11.4u 0 11.5u 0 11.6u 0 11.7u 0 11.8u 0 11.9u 0
+ 12.0u 0 )
Rsteps steps 0 1

* INPUTS ON A 1.65 V COMMON MODE THAT RISES WITH AVDD, WITH THE CASE'S OFFSETS
Vcm cm 0 pwl(0 0 10u {vdd/2})
* Before its start a cosine source holds its peak, so a step source takes it back to the
* common mode until then, and the servos capture no offset that the bench did not mean.
Vin1p in1p cm sin({off1/2} 1m 200 1m)
Vin1n in1n cm sin({-off1/2} -1m 200 1m)
Vin2p in2p in2pc sin({off2/2} 1m 200 1m 0 90)
Vst2p in2pc cm pwl(0 -1m 1m -1m 1.00001m 0)
Vin2n in2n in2nc sin({-off2/2} -1m 200 1m 0 90)
Vst2n in2nc cm pwl(0 1m 1m 1m 1.00001m 0)

Xdut avdd dvdd 0 clk rstn in1p in1n in2p in2n out1p out1n out2p out2n ccia

* LOADS AND LOW-PASS
Cl1p out1p 0 0.2p
Cl1n out1n 0 0.2p
Cl2p out2p 0 0.2p
Cl2n out2n 0 0.2p
Alp1 %vd(out1p out1n) lp1 lowpass
Alp2 %vd(out2p out2n) lp2 lowpass
.model lowpass s_xfer(num_coeff=[1] den_coeff=[1 2.6131 3.4142 2.6131 1] denormalized_freq=12566)

* The pseudo-resistors reach 1e15 Ohm at ss_cold, so gmin must stay far below them. The servos'
* slow resistors carry femtoamperes, and with abstol at 1e-15 the Newton steps took three times
* as many iterations for the same gains to the fourth decimal. reltol at 5e-3 moves the gains by
* 0.007 dB at tt and takes a third off the run, which CI needs (doc/ccia.rst).
.options gmin=1e-18 abstol=1e-12 reltol=5e-3 method=gear pivtol=1e-30 pivrel=1e-6
.tran 1u 7m 0 1u uic
.control
run
write offset.raw v(in1p) v(in1n) v(in2p) v(in2n) v(lp1) v(lp2) i(vavdd) v(xdut.yp) v(xdut.yn) v(out1p) v(out1n) v(out2p) v(out2n) v(xdut.fast) v(xdut.rs) v(xdut.ms) v(xdut.c1s) v(xdut.vcml) v(xdut.rg) v(xdut.xservobias.pb) v(xdut.xservobias.nb) v(xdut.xservo1.oa) v(xdut.xservo1.ob) v(xdut.xservo2.oa) v(xdut.xservo2.ob)
rusage traniter tranpoints trantime
.endc
.end
