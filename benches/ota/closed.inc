* The CCIA's input capacitors, channel 1 driven from in1p and in1n, channel 2
* at rest, and 1 TOhm noiseless stand-ins for the pseudo-resistors from Y to S.
Cin1p in1p sp 1p
Cin1n in1n sn 1p
Cin2p cm sp 1p
Cin2n cm sn 1p
Rysp yn sp 1T noisy=0
Rysn yp sn 1T noisy=0
