* ==========================================================================
* cross_sweep_stuck.sp  stand-in su_xnx2_1 with X stuck low
* ==========================================================================

* X never leaves VSS, so it misses its rail at the end of each of the six
* steps whose pair has exactly one high input.
.subckt su_xnx2_1 X XN A B VDD VSS
Bsum    sum      VSS  V = v(A, VSS) / v(VDD, VSS) + v(B, VSS) / v(VDD, VSS)
+                       - 2 * v(A, VSS) * v(B, VSS) / (v(VDD, VSS) * v(VDD, VSS))
Bcore   x_core   VSS  V = 0
Bcoren  xn_core  VSS  V = v(VDD, VSS) * (1 - v(sum))
EX      X        VSS  x_core   VSS  1
EXN     XN       VSS  xn_core  VSS  1
.ends su_xnx2_1
