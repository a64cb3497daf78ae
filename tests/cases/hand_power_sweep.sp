* hand_power_sweep  sequence and power window of the xnx_sweep bench

* ==========================================================================
* hand_power_sweep.sp  sequence and power window of the xnx_sweep bench
* ==========================================================================

.param tstep = 10n

.control
compose seqa values 0 0 0 1 0 1 0 1 0 1 1 1 0
compose seqb values 0 1 0 0 0 1 1 0 1 1 0 1 0
let power = -supply * mean(i(VDD)[points, 13 * points - 1])
.endc

.end
