* CCIA servo bench: integrator time constant, noise at 10 Hz, supply rejection at 1 kHz
* Each servo's inputs sit at the common mode, and a bench stand-in closes its loop for DC by a
* noiseless transconductance of 10 pS from its output into its virtual grounds. That loop's
* corner lies near 0.4 Hz with 4 pF, far below 10 Hz, so it leaves the figures alone, and the
* operating point converges, which it does not when the loop runs through the slow resistors.
* X1 is quiet. X2 holds the 2 V that 50 mV of offset asks for, and its AVDD carries the AC ripple.
* The CCIA's own OTA biases each of them.

Vavdd1 avdd1 0 {vdd}
Vavdd2 avdd2 0 dc {vdd} ac 1
Vdvdd dvdd 0 {vdvdd}
Vcm cm 0 {vdd/2}

* CHOPPERS HELD STRAIGHT, NO RESET, SLOW MODE
Vs s 0 {vdvdd}
Vsb sb 0 0
Vx x 0 0
Vxb xb 0 {vdvdd}
Vrst rst 0 0
Vfg fg 0 0
Vpu pu 0 0

* BIAS FROM THE CCIA'S OWN OTA
XO1 cm cm y1p y1n avdd1 0 vbp1 ota
XB1 vbp1 vcml1 rg1 pu avdd1 0 servo_bias
XO2 cm cm y2p y2n avdd2 0 vbp2 ota
XB2 vbp2 vcml2 rg2 pu avdd2 0 servo_bias

* INPUTS AND LOOP STAND-INS (BENCH ELEMENTS)
Vo1p o1p 0 dc {vdd/2} ac 0.5
Vo1n o1n 0 dc {vdd/2} ac -0.5
G1p 0 x1.vgp cur='5e-12*(0 - v(x1.oa) + v(x1.ob))'
G1n 0 x1.vgn cur='-5e-12*(0 - v(x1.oa) + v(x1.ob))'
X1 o1p o1n cm cm s sb x xb rst rst fg vbp1 vcml1 rg1 avdd1 dvdd 0 servo
G2p 0 x2.vgp cur='5e-12*(2 - v(x2.oa) + v(x2.ob))'
G2n 0 x2.vgn cur='-5e-12*(2 - v(x2.oa) + v(x2.ob))'
X2 cm cm cm cm s sb x xb rst rst fg vbp2 vcml2 rg2 avdd2 dvdd 0 servo

* A SECOND INTEGRATING CAPACITOR, MEASURED ON ITS OWN
Vct ct 0 dc 0 ac 1
Xct ct 0 cap_cmim w=51.6u l=51.6u m=1

* The replica bias runs at picoamperes, and the operating point needs a start near it.
.nodeset v(rg1)=2.25 v(rg2)=2.25 v(xb1.pb)=3.0 v(xb2.pb)=3.0 v(xb1.nb)=0.5 v(xb2.nb)=0.5
.nodeset v(x1.oa)={vdd/2} v(x1.ob)={vdd/2} v(x2.oa)={vdd/2+1} v(x2.ob)={vdd/2-1}
.options gmin=1e-18 abstol=1e-15 pivtol=1e-30 pivrel=1e-6
.control
op
let swing = v(x2.oa) - v(x2.ob)
echo "servo_swing_v = $&swing"
ac lin 1 10 10
let h1 = mag(v(x1.oa) - v(x1.ob))
let cint = mag(i(vct)) / (2 * pi * 10)
let tau = 1 / (2 * pi * 10 * h1)
echo "servo_tau_s = $&tau"
let cpf = cint * 1e12
echo "servo_cint_pf = $&cpf"
let tauc = tau * cpf
echo "servo_tauc_pfs = $&tauc"
let corner = 2.597 / (2 * pi * tau)
echo "servo_corner_hz = $&corner"
ac lin 1 1k 1k
let h2 = mag(v(x2.oa) - v(x2.ob))
let psrr = -20 * log10(h2)
echo "servo_psrr_db = $&psrr"
noise v(x1.oa, x1.ob) vo1p lin 1 10 10 1
let total = onoise_spectrum * 1e6
echo "servo_noise_uv = $&total"
let resistors = sqrt(onoise_n.x1.xrp.nsg13_hv_nmos^2 + onoise_n.x1.xrn.nsg13_hv_nmos^2) * 1e6
echo "servo_noise_resistor_uv = $&resistors"
.endc
.end
