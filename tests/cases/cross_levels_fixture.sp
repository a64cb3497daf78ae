* ==========================================================================
* cross_levels_fixture.sp  stand-in su_xnx2_1 with known core levels
* ==========================================================================

* Core levels as fractions of VDD, one pair at a time, all unequal:
* pair 00 at 0.02 and 0.97, pair 01 at 0.71 and 0.23, pair 10 at 0.88
* and 0.09, pair 11 at 0.15 and 0.64, so the worst low is 23 % (pair 01)
* and the worst high is 64 % (pair 11).
.subckt su_xnx2_1 X XN A B VDD VSS
Bx   x_core   VSS  V = v(VDD, VSS) * (v(A, VSS) > v(VDD, VSS) / 2
+                   ? (v(B, VSS) > v(VDD, VSS) / 2 ? 0.15 : 0.88)
+                   : (v(B, VSS) > v(VDD, VSS) / 2 ? 0.71 : 0.02))
Bxn  xn_core  VSS  V = v(VDD, VSS) * (v(A, VSS) > v(VDD, VSS) / 2
+                   ? (v(B, VSS) > v(VDD, VSS) / 2 ? 0.64 : 0.09)
+                   : (v(B, VSS) > v(VDD, VSS) / 2 ? 0.23 : 0.97))
EX   X        VSS  x_core   VSS  1
EXN  XN       VSS  xn_core  VSS  1
.ends su_xnx2_1
