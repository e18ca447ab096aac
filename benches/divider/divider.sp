* Divider: CLK at 640 kHz, RSTN released at 2 us, 20 fF on every drive
$header
.include $divider
Vdd dvdd 0 3.3
Vclk clk 0 pulse(0 3.3 0 1n 1n 780.25n 1.5625u)
Vrstn rstn 0 pwl(0 0 2u 0 2.001u 3.3)
XDIV clk rstn c1s c1sb c1x c1xb c2s c2sb c2x c2xb o1s o1sb o1x o1xb o2s o2sb o2x o2xb dvdd 0 divider
C1s c1s 0 20f
C1sb c1sb 0 20f
C1x c1x 0 20f
C1xb c1xb 0 20f
C2s c2s 0 20f
C2sb c2sb 0 20f
C2x c2x 0 20f
C2xb c2xb 0 20f
C3s o1s 0 20f
C3sb o1sb 0 20f
C3x o1x 0 20f
C3xb o1xb 0 20f
C4s o2s 0 20f
C4sb o2sb 0 20f
C4x o2x 0 20f
C4xb o2xb 0 20f
.save v(clk) v(rstn) v(dvdd) v(c1s) v(c1sb) v(c1x) v(c1xb) v(c2s) v(c2sb) v(c2x) v(c2xb)
+ v(o1s) v(o1sb) v(o1x) v(o1xb) v(o2s) v(o2sb) v(o2x) v(o2xb)
.tran 0.1u $stop 0 1u
.end
