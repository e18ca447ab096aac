* The CCIA's input capacitors, channel 1 driven from in1p and in1n, channel 2
* at rest, and 1 TOhm noiseless stand-ins for the pseudo-resistors from Y to S.
* The current sources drive shift/1 TOhm through the returns, which holds Y
* apart by 2*shift at DC and leaves S at Y's common mode. Voltage sources in
* series with the returns stall the transient's first step.
Cin1p in1p sp {1p*cmim}
Cin1n in1n sn {1p*cmim}
Cin2p cm sp {1p*cmim}
Cin2n cm sn {1p*cmim}
Rysp yn sp 1T noisy=0
Rysn yp sn 1T noisy=0
Iysp yn sp {shift/1e12}
Iysn sn yp {shift/1e12}
