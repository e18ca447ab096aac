* Start-up: AVDD ramps from 0 V to 3.3 V in 10 us; inputs held at 1.65 V
$header
.options gmin=1e-18 abstol=1e-18
.include $ota
.include $bench/load.inc
Vdd avdd 0 pwl(0 0 10u 3.3)
Vcm cm 0 1.65
Vsp sp cm 0
Vsn sn cm 0
XOTA sp sn yp yn avdd 0 vbp ota
.save v(yp) v(yn) i(vdd)
.tran 50n 200u
.end
