* OTA input capacitance on S at 10 kHz: S driven in antiphase, Y at AC ground
$header
.options gmin=1e-18 abstol=1e-18
.include $ota
Vdd avdd 0 3.3
Vsig sig 0 dc 0 ac 1
Ep dp 0 sig 0 0.5
En dn 0 sig 0 -0.5
* 1 F couplings drive S; the 1 TOhm returns from Y set S at the closed loop's DC level
Cbp dp sp 1
Cbn dn sn 1
Rfp yn sp 1T noisy=0
Rfn yp sn 1T noisy=0
* 1 F on each Y holds it at AC ground and leaves its DC level to the OTA's CMFB
Cyp yp 0 1
Cyn yn 0 1
* The gate current is read in series with each input, so the returns are not in it
Vip sp ip 0
Vin sn in 0
XOTA ip in yp yn avdd 0 vbp ota
.nodeset v(sp)=1.62 v(sn)=1.62 v(yp)=1.62 v(yn)=1.62
.save v(sp) v(sn) v(yp) v(yn) i(vip) i(vin)
.ac lin 1 10k 10k
.end
