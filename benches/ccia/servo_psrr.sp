* CCIA servo supply rejection: 10 mV at 1 kHz on AVDD with the servo holding 50 mV of offset
* The servo is closed by the bench stand-in of the servo bench, set so that its output holds the
* 2 V that 50 mV of offset asks for. It starts captured from its initial conditions with the
* fast-settling resistors off, and servo.py takes the 1 kHz ripple of its output over the last 3 ms.

Vavdd avdd 0 sin({vdd} 10m 1k)
Vdvdd dvdd 0 {vdvdd}
Vcm cm 0 {vdd/2}

* CHOPPER HELD STRAIGHT, NO RESET, SLOW MODE
Vs s 0 {vdvdd}
Vsb sb 0 0
Vx x 0 0
Vxb xb 0 {vdvdd}
Vrst rst 0 0
Vfg fg 0 0
Vpu pu 0 0

* BIAS FROM THE CCIA'S OWN OTA
XO cm cm yp yn avdd 0 vbp ota
XB vbp vcml rg pu avdd 0 servo_bias

* LOOP STAND-IN (BENCH ELEMENTS)
Eop op 0 vol='vdd/2 + 0.5*2.5*(2 - v(x1.oa) + v(x1.ob))'
Eon on 0 vol='vdd/2 - 0.5*2.5*(2 - v(x1.oa) + v(x1.ob))'
X1 op on cm cm s sb x xb rst rst fg vbp vcml rg avdd dvdd 0 servo

.ic v(x1.oa)={vdd/2+1} v(x1.ob)={vdd/2-1} v(x1.vgp)={vdd/2} v(x1.vgn)={vdd/2} v(x1.cmx)={vdd/2}
.nodeset v(rg)=2.25 v(xb.pb)=3.0 v(xb.nb)=0.5 v(vcml)={vdd/2} v(x1.tl)={vdd/2+0.9} v(x1.a1)=0.9 v(x1.a2)=0.9
.options gmin=1e-18 abstol=1e-15 pivtol=1e-30 pivrel=1e-6
.tran 1u 5m 0 1u
.control
run
write psrr.raw v(avdd) v(x1.oa) v(x1.ob)
.endc
.end
