* Closed-loop step: 2 x $half differential on channel 1 at 1 us
$header
.options gmin=1e-18 abstol=1e-18
.include $ota
.include $bench/load.inc
.include $bench/closed.inc
Vdd avdd 0 3.3
Vcm cm 0 1.65
Vin1p in1p cm pulse(0 $half 1u 1n 1n 1 2)
Vin1n in1n cm pulse(0 -$half 1u 1n 1n 1 2)
XOTA sp sn yp yn avdd 0 vbp ota
.save v(yp) v(yn)
.tran 2n 6u
.end
