* Noise of channel 1, referred to its differential input, in the closed loop
$header
.options gmin=1e-18 abstol=1e-18
.include $ota
.include $bench/load.inc
.include $bench/closed.inc
Vdd avdd 0 3.3
Vcm cm 0 1.65
Vsig sig 0 dc 0 ac 1
E1p in1p cm sig 0 0.5
E1n in1n cm sig 0 -0.5
XOTA sp sn yp yn avdd 0 vbp ota
.noise v(yp,yn) Vsig dec 10 100 100k
.end
