* Ideal stand-in for the divider, for design runs of the CCIA's analog path only.
* The timing follows the divider's rules: RSTN released at 2 us, the first f2 edge
* 16 CLK periods later, hold for one CLK period after every f2 edge, and the output
* choppers' states changing half a period into the hold.
.subckt divider CLK RSTN C1S C1SB C1X C1XB C2S C2SB C2X C2XB O1S O1SB O1X O1XB O2S O2SB O2X O2XB DVDD VSS
.param period=1.5625u start={2u + 16*period}
Vm1 m1 0 pulse(0 3.3 {start} 2n 2n {32*period} {64*period})
Vm2 m2 0 pulse(0 3.3 {start} 2n 2n {16*period} {32*period})
Vm1l m1l 0 pulse(0 3.3 {start + period/2} 2n 2n {32*period} {64*period})
Vm2l m2l 0 pulse(0 3.3 {start + period/2} 2n 2n {16*period} {32*period})
Vhold hold 0 pulse(0 3.3 {start} 2n 2n {period} {16*period})
Bc1s C1S 0 V = 3.3 - v(m1)
Bc1sb C1SB 0 V = v(m1)
Bc1x C1X 0 V = v(m1)
Bc1xb C1XB 0 V = 3.3 - v(m1)
Bc2s C2S 0 V = 3.3 - v(m2)
Bc2sb C2SB 0 V = v(m2)
Bc2x C2X 0 V = v(m2)
Bc2xb C2XB 0 V = 3.3 - v(m2)
Bo1s O1S 0 V = (3.3 - v(hold)) * (3.3 - v(m1l)) / 3.3
Bo1sb O1SB 0 V = 3.3 - (3.3 - v(hold)) * (3.3 - v(m1l)) / 3.3
Bo1x O1X 0 V = (3.3 - v(hold)) * v(m1l) / 3.3
Bo1xb O1XB 0 V = 3.3 - (3.3 - v(hold)) * v(m1l) / 3.3
Bo2s O2S 0 V = (3.3 - v(hold)) * (3.3 - v(m2l)) / 3.3
Bo2sb O2SB 0 V = 3.3 - (3.3 - v(hold)) * (3.3 - v(m2l)) / 3.3
Bo2x O2X 0 V = (3.3 - v(hold)) * v(m2l) / 3.3
Bo2xb O2XB 0 V = 3.3 - (3.3 - v(hold)) * v(m2l) / 3.3
.ends
