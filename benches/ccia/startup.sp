* CCIA servo bias start-up: every servo bias node from AVDD's rise, against the reset's release
* The bias, the reset and the two servos as the CCIA joins them, with the OTA that biases them and
* the divider's outputs held in phase 0, since CLK stands still. AVDD and DVDD rise from 0 V in
* 10 us with RSTN, so the reset state holds after the power-on reset releases and the integrators
* stay held. benches/ccia/startup.py also runs this deck as an operating point with the supplies
* up, which gives each node's DC level.

Vavdd avdd 0 pwl(0 0 10u {vdd})
Vdvdd dvdd 0 pwl(0 0 10u {vdvdd})
Vrstn rstn 0 pwl(0 0 10u {vdvdd})
Vcm cm 0 pwl(0 0 10u {vdd/2})

* DIVIDER OUTPUTS IN PHASE 0
Bc1s c1s 0 V = v(dvdd)
Bc1sb c1sb 0 V = 0
Bc1x c1x 0 V = 0
Bc1xb c1xb 0 V = v(dvdd)
Bc2s c2s 0 V = v(dvdd)
Bc2sb c2sb 0 V = 0
Bc2x c2x 0 V = 0
Bc2xb c2xb 0 V = v(dvdd)
Bo1sb o1sb 0 V = 0
Bo1xb o1xb 0 V = v(dvdd)

XOTA cm cm yp yn avdd 0 vbp ota
XPOR vbp rstn c1s c1sb c1x c1xb c2s c2sb c2x c2xb o1sb o1xb pu rs ms rst fast i1sp i1spb i1sn i1snb i1xp i1xpb i1xn
+ i1xnb i2sp i2spb i2sn i2snb i2xp i2xpb i2xn i2xnb avdd dvdd 0 por
XSERVOBIAS vbp vcml rg pu avdd 0 servo_bias
XSERVO1 cm cm cm cm c1s c1sb c1x c1xb rst rs fast vbp vcml rg avdd dvdd 0 servo
XSERVO2 cm cm cm cm c2s c2sb c2x c2xb rst rs fast vbp vcml rg avdd dvdd 0 servo

.options gmin=1e-18 abstol=1e-15 pivtol=1e-30 pivrel=1e-6 method=gear
.nodeset v(rg)=2.25 v(xservobias.pb)=3.0 v(xservobias.nb)=0.5 v(vcml)=1.65
.tran 0.1u 400u 0 0.1u uic
.control
run
write startup.raw v(xpor.por) v(vbp) v(vcml) v(rg) v(xservobias.nb) v(xservobias.pb) v(xservobias.pub) v(xservobias.nv1) v(xservobias.nv3) v(xservo1.oa) v(xservo1.ob) v(xservo1.cmx) v(xservo2.oa) v(xservo2.ob) v(xservo2.cmx)
rusage traniter tranpoints trantime
.endc
.end
