* ==========================================================================
* cross_fa_fixture.sp  stand-in su_fa_1 with known edge delays
* ==========================================================================

* Outputs are ideal delayed copies of the sum and carry of the inputs.
* Delays from the input's 50 % crossing: S rise 157 ps, S fall 109 ps,
* CO rise 71 ps, CO fall 263 ps, so the worst delay is 263 ps.
.subckt su_fa_1 S CO A B CI VDD VSS

* inputs, sum and carry in fractions of VDD
Blevela   level_a   VSS  V = v(A, VSS) / v(VDD, VSS)
Blevelb   level_b   VSS  V = v(B, VSS) / v(VDD, VSS)
Blevelci  level_ci  VSS  V = v(CI, VSS) / v(VDD, VSS)
Bsum      sum       VSS  V = v(level_a) + v(level_b) + v(level_ci)
+                          - 2 * (v(level_a) * v(level_b) + v(level_a) * v(level_ci) + v(level_b) * v(level_ci))
+                          + 4 * v(level_a) * v(level_b) * v(level_ci)
Bcarry    carry     VSS  V = v(level_a) * v(level_b) + v(level_a) * v(level_ci) + v(level_b) * v(level_ci)
+                          - 2 * v(level_a) * v(level_b) * v(level_ci)

* Each delay line is matched at both ends, so it carries half the
* fraction. An unmatched source end, or delays in round tens of ps, let
* the line's breakpoints meet the input edges and stall the time step.
RS109   sum        feed_109   50
RS157   sum        feed_157   50
RC71    carry      feed_71    50
RC263   carry      feed_263   50
T109    feed_109   VSS  half_109   VSS  Z0=50  TD=109p
T157    feed_157   VSS  half_157   VSS  Z0=50  TD=157p
T71     feed_71    VSS  half_71    VSS  Z0=50  TD=71p
T263    feed_263   VSS  half_263   VSS  Z0=50  TD=263p
RL109   half_109   VSS  50
RL157   half_157   VSS  50
RL71    half_71    VSS  50
RL263   half_263   VSS  50

* The lower of two delayed copies rises with the later and falls with
* the earlier one, the higher rises with the earlier and falls with the
* later one.
BS      S        VSS  V = 2 * v(VDD, VSS) * min(v(half_157), v(half_109))
BCO     CO       VSS  V = 2 * v(VDD, VSS) * max(v(half_71), v(half_263))

* inner nets that the benches probe
Bcore   x_core   VSS  V = v(VDD, VSS) * (v(level_a) + v(level_b) - 2 * v(level_a) * v(level_b))
Bcoren  xn_core  VSS  V = v(VDD, VSS) - v(x_core, VSS)
Bsn     sn       VSS  V = v(VDD, VSS) - v(S, VSS)
Bcon    con      VSS  V = v(VDD, VSS) - v(CO, VSS)
.ends su_fa_1
