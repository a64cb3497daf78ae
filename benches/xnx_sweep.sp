* xnx_sweep  su_xnx2_1 and the paper core over supply

* ==========================================================================
* xnx_sweep.sp  function, delay and power of su_xnx2_1 and paper core
* ==========================================================================

* step length and edge of the ideal sources
.param tstep = 10n
.param tedge = 20p
.csparam tstep = {tstep}

* --------------------------------------------------------------------------
* Paper core
* --------------------------------------------------------------------------

* The eight-transistor XOR/XNOR of "Optimising power consumption and delay
* in full-adder design based on CMOS technology", section 3. The sizes of
* its Table 4 (PMOS 0.81 um, NMOS 0.27 um, L 0.18 um, feedback devices at
* twice that length) are scaled by 0.13/0.18. signoff drops a deck's own
* definition of a library or kit cell, so this name is neither.
.subckt paper_xnx2 X XN A AN B VDD VSS

* pass devices, T1 to T4
XT1  X   B   A    VDD  sg13_lv_pmos  w=0.585u  l=0.13u  ng=1  m=1
XT2  X   B   AN   VSS  sg13_lv_nmos  w=0.195u  l=0.13u  ng=1  m=1
XT3  XN  B   AN   VDD  sg13_lv_pmos  w=0.585u  l=0.13u  ng=1  m=1
XT4  XN  B   A    VSS  sg13_lv_nmos  w=0.195u  l=0.13u  ng=1  m=1

* feedback pair, T5 with T8 from X to XN, T7 with T6 back
XT5  XN  X   VDD  VDD  sg13_lv_pmos  w=0.585u  l=0.26u  ng=1  m=1
XT8  XN  X   VSS  VSS  sg13_lv_nmos  w=0.195u  l=0.26u  ng=1  m=1
XT7  X   XN  VDD  VDD  sg13_lv_pmos  w=0.585u  l=0.26u  ng=1  m=1
XT6  X   XN  VSS  VSS  sg13_lv_nmos  w=0.195u  l=0.26u  ng=1  m=1
.ends paper_xnx2

* --------------------------------------------------------------------------
* Sources
* --------------------------------------------------------------------------

* cell and paper core supplies, drivers on their own supplies
VDD    vdd    0  {vdd}
VDDP   vddp   0  {vdd}
VDRV   vdrv   0  {vdd}
VDRVP  vdrvp  0  {vdd}
VSS    vss    0  0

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

* --------------------------------------------------------------------------
* Circuits
* --------------------------------------------------------------------------

* drivers, cell and the paper's load
XDRVA  a  ain  vdrv  vss  sg13g2_buf_1
XDRVB  b  bin  vdrv  vss  sg13g2_buf_1
XDUT   x  xn  a  b  vdd  vss  su_xnx2_1
CX     x   vss  2.1f
CXN    xn  vss  2.1f

* paper core with its own drivers and the same load
* A' comes from a static CMOS inverter on A, as the article generates it,
* so it lags A by one inverter delay.
XPDRVA  pa   ain  vdrvp  vss  sg13g2_buf_1
XPDRVB  pb   bin  vdrvp  vss  sg13g2_buf_1
XPINVA  pan  pa   vdrvp  vss  sg13g2_inv_1
XPAPER  px   pxn  pa  pan  pb  vddp  vss  paper_xnx2
CPX     px   vss  2.1f
CPXN    pxn  vss  2.1f

.control
save v(vdd) v(a) v(b) v(x) v(xn) v(xdut.x_core) v(xdut.xn_core) i(VDD)
save v(pa) v(pb) v(px) v(pxn) i(VDDP)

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
let errors       = 0
let core_errors  = 0
let paper_errors = 0
let level_pct    = 0

* levels at the end of each step
let k = 0
while k lt 13
  let last = (k + 1) * points - 1
  let want = seqa[k] + seqb[k] - 2 * seqa[k] * seqb[k]
  let miss_x     = abs(v(x)[last] - want * supply) / supply
  let miss_xn    = abs(v(xn)[last] - (1 - want) * supply) / supply
  let miss_core  = abs(v(xdut.x_core)[last] - want * supply) / supply
  let miss_coren = abs(v(xdut.xn_core)[last] - (1 - want) * supply) / supply
  let miss_px    = abs(v(px)[last] - want * supply) / supply
  let miss_pxn   = abs(v(pxn)[last] - (1 - want) * supply) / supply
  let errors       = errors + (miss_x gt 0.1) + (miss_xn gt 0.1)
  let core_errors  = core_errors + (miss_core gt 0.1) + (miss_coren gt 0.1)
  let paper_errors = paper_errors + (miss_px gt 0.1) + (miss_pxn gt 0.1)
  if miss_x gt level_pct / 100
    let level_pct = 100 * miss_x
  end
  if miss_xn gt level_pct / 100
    let level_pct = 100 * miss_xn
  end
  let k = k + 1
end

* 50 % crossings after each single-input transition, cell then paper core
* A crossing is found by counting the samples still on the old side, so
* it holds for monotonic edges. An output that never crosses is timed at
* the end of its step and is counted among the errors above.
let c = 0
while c lt 2
  if c eq 0
    let in_a   = v(a)
    let in_b   = v(b)
    let out_x  = v(x)
    let out_xn = v(xn)
  else
    let in_a   = v(pa)
    let in_b   = v(pb)
    let out_x  = v(px)
    let out_xn = v(pxn)
  end
  let worst = 0

  let k = 1
  while k lt 13
    let change_a = abs(seqa[k] - seqa[k - 1])
    let change_b = abs(seqb[k] - seqb[k - 1])
    if (change_a + change_b) eq 1
      let first = k * points
      let final = first + points - 1
      let old_in = change_a * seqa[k - 1] + change_b * seqb[k - 1]
      let old_x  = seqa[k - 1] + seqb[k - 1] - 2 * seqa[k - 1] * seqb[k - 1]

      let wave = change_a * in_a[first, final] + change_b * in_b[first, final]
      let above = wave gt half
      let count = floor(0.5 + points * mean(above * old_in + (1 - above) * (1 - old_in)))
      let time_in = grid * (first + count - 1 + (half - wave[count - 1]) / (wave[count] - wave[count - 1]))

      let wave = out_x[first, final]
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

      let wave = out_xn[first, final]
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

      if (time_x - time_in) gt worst
        let worst = time_x - time_in
      end
      if (time_xn - time_in) gt worst
        let worst = time_xn - time_in
      end
    end
    let k = k + 1
  end

  if c eq 0
    let delay = worst
  else
    let paper_delay = worst
  end
  let c = c + 1
end

* each supply alone, over the twelve transitions
let power       = -supply * mean(i(VDD)[points, 13 * points - 1])
let paper_power = -supply * mean(i(VDDP)[points, 13 * points - 1])

let delay_ps       = delay * 1e12
let power_uw       = power * 1e6
let pdp_fj         = delay * power * 1e15
let paper_delay_ps = paper_delay * 1e12
let paper_power_uw = paper_power * 1e6
let paper_pdp_fj   = paper_delay * paper_power * 1e15
echo "errors = $&errors"
echo "core_errors = $&core_errors"
echo "level_pct = $&level_pct"
echo "delay_ps = $&delay_ps"
echo "power_uw = $&power_uw"
echo "pdp_fj = $&pdp_fj"
echo "paper_errors = $&paper_errors"
echo "paper_delay_ps = $&paper_delay_ps"
echo "paper_power_uw = $&paper_power_uw"
echo "paper_pdp_fj = $&paper_pdp_fj"
.endc

.end
