* xnx_levels  DC levels on the core nodes of su_xnx2_1

* ==========================================================================
* xnx_levels.sp  DC levels of the su_xnx2_1 core nodes
* ==========================================================================

* supply and the four input pairs
VDD  vdd 0 {vdd}
VSS  vss 0 0

X00  x00 xn00 vss vss vdd vss su_xnx2_1
X01  x01 xn01 vss vdd vdd vss su_xnx2_1
X10  x10 xn10 vdd vss vdd vss su_xnx2_1
X11  x11 xn11 vdd vdd vdd vss su_xnx2_1

.control
op

* each pair's low and high core node, then the worst over the pairs
let supply = v(vdd)
let lo00 = (v(x00.x_core) + v(x00.xn_core) - abs(v(x00.x_core) - v(x00.xn_core))) / 2
let lo01 = (v(x01.x_core) + v(x01.xn_core) - abs(v(x01.x_core) - v(x01.xn_core))) / 2
let lo10 = (v(x10.x_core) + v(x10.xn_core) - abs(v(x10.x_core) - v(x10.xn_core))) / 2
let lo11 = (v(x11.x_core) + v(x11.xn_core) - abs(v(x11.x_core) - v(x11.xn_core))) / 2
let hi00 = (v(x00.x_core) + v(x00.xn_core) + abs(v(x00.x_core) - v(x00.xn_core))) / 2
let hi01 = (v(x01.x_core) + v(x01.xn_core) + abs(v(x01.x_core) - v(x01.xn_core))) / 2
let hi10 = (v(x10.x_core) + v(x10.xn_core) + abs(v(x10.x_core) - v(x10.xn_core))) / 2
let hi11 = (v(x11.x_core) + v(x11.xn_core) + abs(v(x11.x_core) - v(x11.xn_core))) / 2
let lows  = vector(4)
let highs = vector(4)
let lows[0]  = lo00
let lows[1]  = lo01
let lows[2]  = lo10
let lows[3]  = lo11
let highs[0] = hi00
let highs[1] = hi01
let highs[2] = hi10
let highs[3] = hi11
let low_pct  = 100 * vecmax(lows) / supply
let high_pct = 100 * vecmin(highs) / supply
echo "low_pct = $&low_pct"
echo "high_pct = $&high_pct"
.endc

.end
