* Common-mode loop: 0.1 uA pushed into both outputs for 2 us, then released
$header
.options gmin=1e-18 abstol=1e-18
.include $ota
.include $bench/load.inc
.include $bench/closed.inc
Vdd avdd 0 3.3
Vcm cm 0 1.65
Vin1p in1p cm 0
Vin1n in1n cm 0
Ipushp 0 yp pulse(0 0.1u 1u 1n 1n 2u 10)
Ipushn 0 yn pulse(0 0.1u 1u 1n 1n 2u 10)
XOTA sp sn yp yn avdd 0 vbp ota
.save v(yp) v(yn)
.tran 2n 8u
.end
