* xnx_sweep  function, delay and power of su_xnx2_1 over supply

* ==========================================================================
* xnx_sweep.sp  function, delay and power of su_xnx2_1
* ==========================================================================

* step length and edge of the ideal sources
.param tstep = 10n
.param tedge = 20p
.csparam tstep = {tstep}

* cell supply, drivers on their own supply
VDD   vdd   0  {vdd}
VDRV  vdrv  0  {vdd}
VSS   vss   0  0

* input pairs 00 01 00 10 00 11 01 10 01 11 10 11 00, every transition once
VA  ain  0  pwl(0 0
+  {3*tstep}  0  {3*tstep+tedge}  {vdd}
+  {4*tstep}  {vdd}  {4*tstep+tedge}  0
+  {5*tstep}  0  {5*tstep+tedge}  {vdd}
+  {6*tstep}  {vdd}  {6*tstep+tedge}  0
+  {7*tstep}  0  {7*tstep+tedge}  {vdd}
+  {8*tstep}  {vdd}  {8*tstep+tedge}  0
+  {9*tstep}  0  {9*tstep+tedge}  {vdd}
+  {12*tstep}  {vdd}  {12*tstep+tedge}  0)
VB  bin  0  pwl(0 0
+  {1*tstep}  0  {1*tstep+tedge}  {vdd}
+  {2*tstep}  {vdd}  {2*tstep+tedge}  0
+  {5*tstep}  0  {5*tstep+tedge}  {vdd}
+  {7*tstep}  {vdd}  {7*tstep+tedge}  0
+  {8*tstep}  0  {8*tstep+tedge}  {vdd}
+  {10*tstep}  {vdd}  {10*tstep+tedge}  0
+  {11*tstep}  0  {11*tstep+tedge}  {vdd}
+  {12*tstep}  {vdd}  {12*tstep+tedge}  0)

* drivers, cell and the paper's load
XDRVA  a  ain  vdrv  vss  sg13g2_buf_1
XDRVB  b  bin  vdrv  vss  sg13g2_buf_1
XDUT   x  xn  a  b  vdd  vss  su_xnx2_1
CX     x   vss  2.1f
CXN    xn  vss  2.1f

.control
save v(vdd) v(a) v(b) v(x) v(xn) v(xdut.x_core) v(xdut.xn_core) i(VDD)

* uniform grid of 2000 points per step, for sampling by index
let points = 2000
let grid   = tstep / points
let finish = 13 * tstep
tran $&grid $&finish
linearize

compose seqa values 0 0 0 1 0 1 0 1 0 1 1 1 0
compose seqb values 0 1 0 0 0 1 1 0 1 1 0 1 0
let supply = v(vdd)[0]
let half   = supply / 2
let errors      = 0
let core_errors = 0
let level_pct   = 0
let delay       = 0

* levels at the end of each step
let k = 0
while k lt 13
  let last = (k + 1) * points - 1
  let want = seqa[k] + seqb[k] - 2 * seqa[k] * seqb[k]
  let miss_x     = abs(v(x)[last] - want * supply) / supply
  let miss_xn    = abs(v(xn)[last] - (1 - want) * supply) / supply
  let miss_core  = abs(v(xdut.x_core)[last] - want * supply) / supply
  let miss_coren = abs(v(xdut.xn_core)[last] - (1 - want) * supply) / supply
  let errors      = errors + (miss_x gt 0.1) + (miss_xn gt 0.1)
  let core_errors = core_errors + (miss_core gt 0.1) + (miss_coren gt 0.1)
  if miss_x gt level_pct / 100
    let level_pct = 100 * miss_x
  end
  if miss_xn gt level_pct / 100
    let level_pct = 100 * miss_xn
  end
  let k = k + 1
end

* 50 % crossings after each single-input transition
* A crossing is found by counting the samples still on the old side, so
* it holds for monotonic edges. An output that never crosses is timed at
* the end of its step and is counted among the errors above.
let k = 1
while k lt 13
  let change_a = abs(seqa[k] - seqa[k - 1])
  let change_b = abs(seqb[k] - seqb[k - 1])
  if (change_a + change_b) eq 1
    let first = k * points
    let final = first + points - 1
    let old_in = change_a * seqa[k - 1] + change_b * seqb[k - 1]
    let old_x  = seqa[k - 1] + seqb[k - 1] - 2 * seqa[k - 1] * seqb[k - 1]

    let wave = change_a * v(a)[first, final] + change_b * v(b)[first, final]
    let above = wave gt half
    let count = floor(0.5 + points * mean(above * old_in + (1 - above) * (1 - old_in)))
    let time_in = grid * (first + count - 1 + (half - wave[count - 1]) / (wave[count] - wave[count - 1]))

    let wave = v(x)[first, final]
    let above = wave gt half
    let count = floor(0.5 + points * mean(above * old_x + (1 - above) * (1 - old_x)))
    if count lt 1
      let count = 1
    end
    if count lt points
      let time_x = grid * (first + count - 1)
      let rise = wave[count] - wave[count - 1]
      if rise ne 0
        let time_x = time_x + grid * (half - wave[count - 1]) / rise
      end
    else
      let time_x = grid * final
    end

    let wave = v(xn)[first, final]
    let above = wave gt half
    let count = floor(0.5 + points * mean(above * (1 - old_x) + (1 - above) * old_x))
    if count lt 1
      let count = 1
    end
    if count lt points
      let time_xn = grid * (first + count - 1)
      let rise = wave[count] - wave[count - 1]
      if rise ne 0
        let time_xn = time_xn + grid * (half - wave[count - 1]) / rise
      end
    else
      let time_xn = grid * final
    end

    if (time_x - time_in) gt delay
      let delay = time_x - time_in
    end
    if (time_xn - time_in) gt delay
      let delay = time_xn - time_in
    end
  end
  let k = k + 1
end

* cell supply alone, over the twelve transitions
let power = -supply * mean(i(VDD)[points, 13 * points - 1])

let delay_ps = delay * 1e12
let power_uw = power * 1e6
let pdp_fj   = delay * power * 1e15
echo "errors = $&errors"
echo "core_errors = $&core_errors"
echo "level_pct = $&level_pct"
echo "delay_ps = $&delay_ps"
echo "power_uw = $&power_uw"
echo "pdp_fj = $&pdp_fj"
.endc

.end
