* OTA operating point in the closed loop, Y held at +-shift per side
$header
.options gmin=1e-18 abstol=1e-18
.include $ota
.include $bench/load.inc
.include $bench/closed.inc
Vdd avdd 0 3.3
Vcm cm 0 1.65
Vin1p in1p cm 0
Vin1n in1n cm 0
XOTA sp sn yp yn avdd 0 vbp ota
.save v(yp) v(yn) v(sp) v(sn) v(xota.vcm) i(vdd) $saves
.op
.end
