* OTA input noise alone, open loop with the CCIA's loads
$header
.include $ota
.include $bench/load.inc
Vdd avdd 0 3.3
Vsig sig 0 dc 0 ac 1
Vcm cm 0 1.65
Ep sp cm sig 0 0.5
En sn cm sig 0 -0.5
XOTA sp sn yp yn avdd 0 ota
.noise v(yp,yn) Vsig dec 10 100 100k
.end
