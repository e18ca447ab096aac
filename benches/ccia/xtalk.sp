* CCIA crosstalk bench: 4 mVpp at 500 Hz on channel 1, channel 2's inputs at the common mode
* The power-on reset and the divider start as in the tone bench, and the tone starts at 0.5 ms,
* after the servos' fast-settling window. The next millisecond lets the low-pass settle, and the
* FFT takes the 2 ms after it, one period of the tone.
* The middle of each Y to S path starts at the common mode, as in the tone bench.

Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {vdvdd}
Vclk clk 0 pulse(0 {vdvdd} 0.78125u 5n 5n 0.77625u 1.5625u)
Vrstn rstn 0 pwl(0 0 2u 0 2.005u {vdvdd})

* INPUTS AT 1.65 V COMMON MODE
Vin1p in1p 0 sin(1.65 1m 500 0.5m)
Vin1n in1n 0 sin(1.65 -1m 500 0.5m)
Vin2p in2p 0 1.65
Vin2n in2n 0 1.65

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
* as many iterations for the same gains to the fourth decimal (doc/ccia.rst).
.options gmin=1e-18 abstol=1e-12
.ic v(xdut.rp)=1.65 v(xdut.rn)=1.65 v(xdut.xpor.p)=0
* The servos' bias runs at picoamperes and their integrators meet the outputs through 5e12 Ohm,
* so the operating point needs a start on each of these nodes.
.nodeset v(xdut.rg)=2.25 v(xdut.vcml)=1.65 v(xdut.xservobias.pb)=3.0 v(xdut.xservobias.nb)=0.5 v(xdut.xservobias.rf)=2.15
.nodeset v(out1p)=1.65 v(out1n)=1.65 v(out2p)=1.65 v(out2n)=1.65
.nodeset v(xdut.xservo1.oa)=1.65 v(xdut.xservo1.ob)=1.65 v(xdut.xservo1.cmx)=1.65 v(xdut.xservo1.tl)=2.55
.nodeset v(xdut.xservo1.vgp)=1.65 v(xdut.xservo1.vgn)=1.65 v(xdut.xservo1.hp)=1.65 v(xdut.xservo1.hn)=1.65
.nodeset v(xdut.xservo2.oa)=1.65 v(xdut.xservo2.ob)=1.65 v(xdut.xservo2.cmx)=1.65 v(xdut.xservo2.tl)=2.55
.nodeset v(xdut.xservo2.vgp)=1.65 v(xdut.xservo2.vgn)=1.65 v(xdut.xservo2.hp)=1.65 v(xdut.xservo2.hn)=1.65
* The leak sits some 100 dB below channel 1, so the step must stay short between the divider's
* edges: with a 1 us maximum step the analog part of the split read about -69 dB at tt, with
* 50 ns -96.5 dB, and the whole block with its own divider at 20 ns gives -107.1 dB.
.tran 1u 3.5m 0 50n
.control
run
write xtalk.raw v(in1p) v(in1n) v(in2p) v(in2n) v(lp1) v(lp2) i(vavdd)
rusage traniter tranpoints trantime
.endc
.end
