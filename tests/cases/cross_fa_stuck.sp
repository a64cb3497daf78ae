* ==========================================================================
* cross_fa_stuck.sp  stand-in su_fa_1 with S stuck low
* ==========================================================================

* S never leaves VSS, so it misses its rail at the end of each of the
* twelve steps whose triple has an odd number of high inputs.
.subckt su_fa_1 S CO A B CI VDD VSS
Blevela   level_a   VSS  V = v(A, VSS) / v(VDD, VSS)
Blevelb   level_b   VSS  V = v(B, VSS) / v(VDD, VSS)
Blevelci  level_ci  VSS  V = v(CI, VSS) / v(VDD, VSS)
BS        S         VSS  V = 0
BCO       CO        VSS  V = v(VDD, VSS) * (v(level_a) * v(level_b) + v(level_a) * v(level_ci)
+                                           + v(level_b) * v(level_ci) - 2 * v(level_a) * v(level_b) * v(level_ci))
Bcore     x_core    VSS  V = v(VDD, VSS) * (v(level_a) + v(level_b) - 2 * v(level_a) * v(level_b))
Bcoren    xn_core   VSS  V = v(VDD, VSS) - v(x_core, VSS)
Bsn       sn        VSS  V = v(VDD, VSS) - v(S, VSS)
Bcon      con       VSS  V = v(VDD, VSS) - v(CO, VSS)
.ends su_fa_1
