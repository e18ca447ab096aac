* OTA open-loop gain with the CCIA's loads; the loop is closed at DC only
$header
.options gmin=1e-18 abstol=1e-18
.include $ota
.include $bench/load.inc
Vdd avdd 0 3.3
Vsig sig 0 dc 0 ac 1
Vcm cm 0 1.65
Ep dp 0 sig 0 0.5
En dn 0 sig 0 -0.5
* 1 F couplings and 1 TOhm returns put S at the output common mode, as in the CCIA,
* with Y held 2*shift apart at DC
Cbp dp sp 1
Cbn dn sn 1
Rfp yn sp 1T noisy=0
Rfn yp sn 1T noisy=0
Ifp yn sp {shift/1e12}
Ifn sn yp {shift/1e12}
XOTA sp sn yp yn avdd 0 vbp ota
.nodeset v(sp)=1.62 v(sn)=1.62 v(yp)=1.62 v(yn)=1.62
.save v(yp) v(yn)
.ac dec 20 1 1g
.end
