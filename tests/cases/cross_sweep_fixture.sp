* ==========================================================================
* cross_sweep_fixture.sp  stand-in su_xnx2_1 with known edge delays
* ==========================================================================

* Outputs are ideal delayed copies of the exclusive or of the inputs.
* Delays from the input's 50 % crossing: X rise 143 ps, X fall 91 ps,
* XN rise 57 ps, XN fall 213 ps, so the worst delay is 213 ps.
.subckt su_xnx2_1 X XN A B VDD VSS

* exclusive or in fractions of VDD
Bsum  sum  VSS  V = v(A, VSS) / v(VDD, VSS) + v(B, VSS) / v(VDD, VSS)
+                 - 2 * v(A, VSS) * v(B, VSS) / (v(VDD, VSS) * v(VDD, VSS))

* Each delay line is matched at both ends, so it carries half the
* fraction. An unmatched source end, or delays in round tens of ps, let
* the line's breakpoints meet the input edges and stall the time step.
RS57   sum       feed_57   50
RS91   sum       feed_91   50
RS143  sum       feed_143  50
RS213  sum       feed_213  50
T57    feed_57   VSS  half_57   VSS  Z0=50  TD=57p
T91    feed_91   VSS  half_91   VSS  Z0=50  TD=91p
T143   feed_143  VSS  half_143  VSS  Z0=50  TD=143p
T213   feed_213  VSS  half_213  VSS  Z0=50  TD=213p
RL57   half_57   VSS  50
RL91   half_91   VSS  50
RL143  half_143  VSS  50
RL213  half_213  VSS  50

* The lower of two delayed copies rises with the later and falls with
* the earlier one.
Bcore   x_core   VSS  V = 2 * v(VDD, VSS) * min(v(half_143), v(half_91))
Bcoren  xn_core  VSS  V = v(VDD, VSS) * (1 - 2 * min(v(half_57), v(half_213)))
EX      X        VSS  x_core   VSS  1
EXN     XN       VSS  xn_core  VSS  1
.ends su_xnx2_1
