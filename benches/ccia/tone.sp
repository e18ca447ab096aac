* CCIA tone bench: 4 mVpp at 200 Hz, sine on channel 1 and cosine on channel 2
* The power-on reset starts at the operating point (its timing capacitor discharged), and the
* divider is held in reset for 2 us. The servos' fast-settling window ends within 0.5 ms, when
* the tones start. The next millisecond lets the low-pass settle, and the FFT takes the 5 ms
* after it, exactly one period of the tone.
* The middle of each Y to S path is joined to the rest by pseudo-resistors of 1e13 Ohm and
* more, so the operating point leaves it wherever the solver stops. It starts at the common
* mode instead, which is where the loop keeps it.

Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {vdvdd}
Vclk clk 0 pulse(0 {vdvdd} 0.78125u 5n 5n 0.77625u 1.5625u)
Vrstn rstn 0 pwl(0 0 2u 0 2.005u {vdvdd})

* INPUTS AT 1.65 V COMMON MODE
* Before its start a cosine source holds its peak, so a step source takes it back to the
* common mode until then, and the servos capture no offset that the bench did not mean.
Vin1p in1p 0 sin(1.65 1m 200 0.5m)
Vin1n in1n 0 sin(1.65 -1m 200 0.5m)
Vin2p in2p in2pc sin(1.65 1m 200 0.5m 0 90)
Vst2p in2pc 0 pwl(0 -1m 0.5m -1m 0.50001m 0)
Vin2n in2n in2nc sin(1.65 -1m 200 0.5m 0 90)
Vst2n in2nc 0 pwl(0 1m 0.5m 1m 0.50001m 0)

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
* With the trapezoidal rule the transient operating point failed with "Timestep too small" at tt
* and in some mismatch samples; gear integration finished it on both decks that failed. No full
* run has checked the figures with gear yet (doc/ccia.rst).
.options gmin=1e-18 abstol=1e-12 reltol=5e-3 method=gear
.ic v(xdut.rp)=1.65 v(xdut.rn)=1.65 v(xdut.xpor.p)=0
* The servos' bias runs at picoamperes and their integrators meet the outputs through 5e12 Ohm,
* so the operating point needs a start on each of these nodes.
.nodeset v(xdut.rg)=2.25 v(xdut.vcml)=1.65 v(xdut.xservobias.pb)=3.0 v(xdut.xservobias.nb)=0.5 v(xdut.xservobias.rf)=2.15
.nodeset v(out1p)=1.65 v(out1n)=1.65 v(out2p)=1.65 v(out2n)=1.65
.nodeset v(xdut.xservo1.oa)=1.65 v(xdut.xservo1.ob)=1.65 v(xdut.xservo1.cmx)=1.65 v(xdut.xservo1.tl)=2.55
.nodeset v(xdut.xservo1.vgp)=1.65 v(xdut.xservo1.vgn)=1.65 v(xdut.xservo1.hp)=1.65 v(xdut.xservo1.hn)=1.65
.nodeset v(xdut.xservo2.oa)=1.65 v(xdut.xservo2.ob)=1.65 v(xdut.xservo2.cmx)=1.65 v(xdut.xservo2.tl)=2.55
.nodeset v(xdut.xservo2.vgp)=1.65 v(xdut.xservo2.vgn)=1.65 v(xdut.xservo2.hp)=1.65 v(xdut.xservo2.hn)=1.65
.tran 1u 6.5m 0 1u
.control
run
write tone.raw v(in1p) v(in1n) v(in2p) v(in2n) v(lp1) v(lp2) i(vavdd) v(xdut.yp) v(xdut.yn) v(xdut.fg) v(xdut.rst) v(xdut.por) v(xdut.xservo1.oa) v(xdut.xservo1.ob) v(xdut.xservo2.oa) v(xdut.xservo2.ob) v(xdut.sp) v(xdut.sn)
rusage traniter tranpoints trantime
.endc
.end
