* kit_compare  su_xnx2_1, su_fa_1 and su_latbit_1 against the kit cells

* ==========================================================================
* kit_compare.sp  delay, energy and leakage of the cells against the kit
* ==========================================================================

* step length and edge of the ideal sources
.param tstep = 10n
.param tedge = 20p
.csparam tstep = {tstep}

* latch step, the circuits of the next run (0 gates and adders, 1 latches),
* and the stored bit and D level of the leakage operating points
.param latch_step = 2n
.param part       = 0
.param stored     = 0
.param data       = 0
.csparam latch_step = {latch_step}

* --------------------------------------------------------------------------
* Sources
* --------------------------------------------------------------------------

* one supply for each cell, drivers on their own supply
VXNX   vxnx   0  {vdd}
VXOR   vxor   0  {vdd}
VXNOR  vxnor  0  {vdd}
VFA    vfa    0  {vdd}
VADDER vadder 0  {vdd}
VDRV   vdrv   0  {vdd}
VSS    vss    0  0

* input pairs 00 01 00 10 00 11 01 10 01 11 10 11 00, as in xnx_sweep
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

* input triples A B CI, as in fa_sweep
VFAA  fa_ain   0  pwl(0 0
+  {3*tstep}  0  {3*tstep+tedge}  {vdd}
+  {6*tstep}  {vdd}  {6*tstep+tedge}  0
+  {10*tstep}  0  {10*tstep+tedge}  {vdd}
+  {12*tstep}  {vdd}  {12*tstep+tedge}  0
+  {13*tstep}  0  {13*tstep+tedge}  {vdd}
+  {15*tstep}  {vdd}  {15*tstep+tedge}  0
+  {18*tstep}  0  {18*tstep+tedge}  {vdd}
+  {23*tstep}  {vdd}  {23*tstep+tedge}  0)
VFAB  fa_bin   0  pwl(0 0
+  {1*tstep}  0  {1*tstep+tedge}  {vdd}
+  {2*tstep}  {vdd}  {2*tstep+tedge}  0
+  {4*tstep}  0  {4*tstep+tedge}  {vdd}
+  {5*tstep}  {vdd}  {5*tstep+tedge}  0
+  {8*tstep}  0  {8*tstep+tedge}  {vdd}
+  {9*tstep}  {vdd}  {9*tstep+tedge}  0
+  {11*tstep}  0  {11*tstep+tedge}  {vdd}
+  {20*tstep}  {vdd}  {20*tstep+tedge}  0)
VFAC  fa_ciin  0  pwl(0 0
+  {7*tstep}  0  {7*tstep+tedge}  {vdd}
+  {14*tstep}  {vdd}  {14*tstep+tedge}  0
+  {16*tstep}  0  {16*tstep+tedge}  {vdd}
+  {17*tstep}  {vdd}  {17*tstep+tedge}  0
+  {19*tstep}  0  {19*tstep+tedge}  {vdd}
+  {21*tstep}  {vdd}  {21*tstep+tedge}  0
+  {22*tstep}  0  {22*tstep+tedge}  {vdd}
+  {24*tstep}  {vdd}  {24*tstep+tedge}  0)

* --------------------------------------------------------------------------
* Circuits
* --------------------------------------------------------------------------

.if (part == 0)

* su_xnx2_1
XDRVA    a       ain  vdrv  vss  sg13g2_buf_1
XDRVB    b       bin  vdrv  vss  sg13g2_buf_1
XDUT     x  xn  a  b  vxnx  vss  su_xnx2_1
CX       x       vss  2.1f
CXN      xn      vss  2.1f

* sg13g2_xor2_1
XDRVXA   xor_a   ain  vdrv  vss  sg13g2_buf_1
XDRVXB   xor_b   bin  vdrv  vss  sg13g2_buf_1
XXOR     xor_x   xor_a  xor_b  vxor  vss  sg13g2_xor2_1
CXOR     xor_x   vss  2.1f

* sg13g2_xnor2_1
XDRVNA   xnor_a  ain  vdrv  vss  sg13g2_buf_1
XDRVNB   xnor_b  bin  vdrv  vss  sg13g2_buf_1
XXNOR    xnor_y  xnor_a  xnor_b  vxnor  vss  sg13g2_xnor2_1
CXNOR    xnor_y  vss  2.1f

* su_fa_1
XDRVFA   fa_a   fa_ain   vdrv  vss  sg13g2_buf_1
XDRVFB   fa_b   fa_bin   vdrv  vss  sg13g2_buf_1
XDRVFC   fa_ci  fa_ciin  vdrv  vss  sg13g2_buf_1
XFA      fa_s  fa_co  fa_a  fa_b  fa_ci  vfa  vss  su_fa_1
CFAS     fa_s   vss  2.1f
CFACO    fa_co  vss  2.1f

* kit adder as Yosys maps a full adder onto the kit
XDRVAA   adder_a   fa_ain   vdrv  vss  sg13g2_buf_1
XDRVAB   adder_b   fa_bin   vdrv  vss  sg13g2_buf_1
XDRVAC   adder_ci  fa_ciin  vdrv  vss  sg13g2_buf_1
XADDP    adder_p   adder_a   adder_b   vadder  vss  sg13g2_xor2_1
XADDS    adder_s   adder_p   adder_ci  vadder  vss  sg13g2_xor2_1
XADDG    adder_g   adder_a   adder_b   vadder  vss  sg13g2_and2_1
XADDCO   adder_co  adder_p   adder_ci  adder_g  vadder  vss  sg13g2_a21o_1
CADDS    adder_s   vss  2.1f
CADDCO   adder_co  vss  2.1f

.else

* one supply for each latch
VLATBIT  vlatbit  0  {vdd}
VDLHQ    vdlhq    0  {vdd}

* latches: open, D up and down, closed, write 1, write 0, read port off
VLD    lat_din    0  pwl(0 {data*vdd}
+  {2*latch_step}  {data*vdd}  {2*latch_step+tedge}  {vdd}
+  {3*latch_step}  {vdd}  {3*latch_step+tedge}  0
+  {5*latch_step}  0  {5*latch_step+tedge}  {vdd}
+  {8*latch_step}  {vdd}  {8*latch_step+tedge}  0)
VLWE   lat_wein   0  pwl(0 0
+  {1*latch_step}  0  {1*latch_step+tedge}  {vdd}
+  {4*latch_step}  {vdd}  {4*latch_step+tedge}  0
+  {6*latch_step}  0  {6*latch_step+tedge}  {vdd}
+  {7*latch_step}  {vdd}  {7*latch_step+tedge}  0
+  {9*latch_step}  0  {9*latch_step+tedge}  {vdd}
+  {10*latch_step}  {vdd}  {10*latch_step+tedge}  0)
VLWEN  lat_wenin  0  pwl(0 {vdd}
+  {1*latch_step}  {vdd}  {1*latch_step+tedge}  0
+  {4*latch_step}  0  {4*latch_step+tedge}  {vdd}
+  {6*latch_step}  {vdd}  {6*latch_step+tedge}  0
+  {7*latch_step}  0  {7*latch_step+tedge}  {vdd}
+  {9*latch_step}  {vdd}  {9*latch_step+tedge}  0
+  {10*latch_step}  0  {10*latch_step+tedge}  {vdd})
VLRE   lat_rein   0  pwl(0 0
+  {1*latch_step}  0  {1*latch_step+tedge}  {vdd}
+  {11*latch_step}  {vdd}  {11*latch_step+tedge}  0)

* su_latbit_1, WE_N from a driver of its own as from the word-line driver
XDRVLD   lat_d     lat_din    vdrv  vss  sg13g2_buf_1
XDRVLW   lat_we    lat_wein   vdrv  vss  sg13g2_buf_1
XDRVLN   lat_we_n  lat_wenin  vdrv  vss  sg13g2_buf_1
XDRVLR   lat_re    lat_rein   vdrv  vss  sg13g2_buf_1
XLAT     lat_rbl  lat_d  lat_we  lat_we_n  lat_re  vlatbit  vss  su_latbit_1
CLAT     lat_rbl  vss  2.1f

* sg13g2_dlhq_1, GATE as WE
XDRVKD   dlhq_d     lat_din   vdrv  vss  sg13g2_buf_1
XDRVKG   dlhq_gate  lat_wein  vdrv  vss  sg13g2_buf_1
XDLHQ    dlhq_q  dlhq_d  dlhq_gate  vdlhq  vss  sg13g2_dlhq_1
CDLHQ    dlhq_q  vss  2.1f

* stored state of the leakage operating points
* Every driven node of the kit latch is set as well, because Newton must
* converge from the node sets at once. ngspice drops them when it falls back
* to gmin stepping, and each latch then settles in either state.
.nodeset v(xlat.qn)={(1-stored)*vdd} v(xlat.q)={stored*vdd}
.nodeset v(xdlhq.qint)={stored*vdd} v(xdlhq.qint_b)={(1-stored)*vdd}
.nodeset v(xdlhq.db)={(1-data)*vdd} v(xdlhq.gate_b)={vdd} v(xdlhq.gate_bb)=0

.endif

.control
* latches as a circuit of their own
* The latches are simulated apart, so that their devices do not ride through
* the 25 steps of the gates and adders.
alterparam part = 1

* leakage of each stored bit and D level, enables low
setplot const
let state = 0
let bit = 0
let level = 0
let leak_state_misses = 0
let latbit_leak_sum = 0
let dlhq_leak_sum = 0
foreach name q0_d0_pw q0_d1_pw q1_d0_pw q1_d1_pw
  let const.bit   = floor(const.state / 2)
  let const.level = const.state - 2 * const.bit
  alterparam stored = $&const.bit
  alterparam data = $&const.level
  reset
  op
  let latbit_leak  = -v(vlatbit) * i(VLATBIT) * 1e12
  let dlhq_leak    = -v(vdlhq) * i(VDLHQ) * 1e12
  let latbit_wrong = abs(v(xlat.q) - const.bit * v(vlatbit)) gt 0.5 * v(vlatbit)
  let dlhq_wrong   = abs(v(dlhq_q) - const.bit * v(vdlhq)) gt 0.5 * v(vdlhq)
  let const.leak_state_misses = const.leak_state_misses + latbit_wrong + dlhq_wrong
  let const.latbit_leak_sum   = const.latbit_leak_sum + latbit_leak
  let const.dlhq_leak_sum     = const.dlhq_leak_sum + dlhq_leak
  echo "latbit_leak_$name = $&latbit_leak"
  echo "dlhq_leak_$name = $&dlhq_leak"
  let const.state = const.state + 1
end
setplot const
let latbit_leak_pw    = latbit_leak_sum / 4
let dlhq_leak_pw      = dlhq_leak_sum / 4
let latbit_leak_ratio = latbit_leak_pw / dlhq_leak_pw
echo "leak_state_misses = $&leak_state_misses"
echo "latbit_leak_pw = $&latbit_leak_pw"
echo "dlhq_leak_pw = $&dlhq_leak_pw"
echo "latbit_leak_ratio = $&latbit_leak_ratio"

* latch sequence on the gates' grid
alterparam stored = 0
alterparam data = 0
reset
setplot const
let points       = 2000
let grid         = tstep / points
let latch_finish = 12 * latch_step
let latch_points = floor(0.5 + latch_step / grid)
tran $&grid $&latch_finish
linearize

compose seqd   values 0 0 1 0 0 1 1 1 0 0 0
compose seqout values 0 0 1 0 0 0 1 1 1 0 0
let supply = v(vlatbit)[0]
let half   = supply / 2

* each latch in turn, RBL and Q alike
let c = 0
while c lt 2
  if c eq 0
    let in_d  = v(lat_d)
    let out_q = v(lat_rbl)
  else
    let in_d  = v(dlhq_d)
    let out_q = v(dlhq_q)
  end

  * levels from the first open step to the last write
  let misses = 0
  let k = 1
  while k lt 11
    let last = (k + 1) * latch_points - 1
    let misses = misses + (abs(out_q[last] - seqout[k] * supply) gt 0.1 * supply)
    let k = k + 1
  end

  * 50 % crossings after D rises and falls through the open latch
  * Crossings are found as for the gates below.
  let worst = 0
  let k = 2
  while k lt 4
    let first = k * latch_points
    let final = first + latch_points - 1
    let old = seqd[k - 1]

    let wave = in_d[first, final]
    let above = wave gt half
    let count = floor(0.5 + latch_points * mean(above * old + (1 - above) * (1 - old)))
    let time_in = grid * (first + count - 1 + (half - wave[count - 1]) / (wave[count] - wave[count - 1]))

    let wave = out_q[first, final]
    let above = wave gt half
    let count = floor(0.5 + latch_points * mean(above * old + (1 - above) * (1 - old)))
    if count lt 1
      let count = 1
    end
    if count lt latch_points
      let time_out = grid * (first + count - 1)
      let rise = wave[count] - wave[count - 1]
      if rise ne 0
        let time_out = time_out + grid * (half - wave[count - 1]) / rise
      end
    else
      let time_out = grid * final
    end
    if (time_out - time_in) gt worst
      let worst = time_out - time_in
    end
    let k = k + 1
  end

  if c eq 0
    let latbit_errors = misses
    let latbit_delay  = worst
  else
    let dlhq_errors = misses
    let dlhq_delay  = worst
  end
  let c = c + 1
end

* each latch's supply alone over steps 5 to 10, which write a 1 and a 0
let first = 5 * latch_points
let last  = 11 * latch_points - 1
let span  = 6 * latch_step
let latbit_energy = -supply * mean(i(VLATBIT)[first, last]) * span / 2
let dlhq_energy   = -supply * mean(i(VDLHQ)[first, last]) * span / 2
let latbit_delay_ratio  = latbit_delay / dlhq_delay
let latbit_energy_ratio = latbit_energy / dlhq_energy

let latbit_delay_ps  = latbit_delay * 1e12
let dlhq_delay_ps    = dlhq_delay * 1e12
let latbit_energy_fj = latbit_energy * 1e15
let dlhq_energy_fj   = dlhq_energy * 1e15
echo "latbit_errors = $&latbit_errors"
echo "dlhq_errors = $&dlhq_errors"
echo "latbit_delay_ps = $&latbit_delay_ps"
echo "dlhq_delay_ps = $&dlhq_delay_ps"
echo "latbit_energy_fj = $&latbit_energy_fj"
echo "dlhq_energy_fj = $&dlhq_energy_fj"
echo "latbit_delay_ratio = $&latbit_delay_ratio"
echo "latbit_energy_ratio = $&latbit_energy_ratio"

* gates and adders
alterparam part = 0
reset
setplot const

save v(vxnx) v(a) v(b) v(x) v(xn) i(VXNX)
save v(xor_a) v(xor_b) v(xor_x) i(VXOR)
save v(xnor_a) v(xnor_b) v(xnor_y) i(VXNOR)
save v(vfa) v(fa_a) v(fa_b) v(fa_ci) v(fa_s) v(fa_co) i(VFA)
save v(adder_a) v(adder_b) v(adder_ci) v(adder_s) v(adder_co) i(VADDER)

* uniform grid of 2000 points per step, for sampling by index
let points = 2000
let grid   = tstep / points
let finish = 25 * tstep
tran $&grid $&finish
linearize

compose seqa values 0 0 0 1 0 1 0 1 0 1 1 1 0
compose seqb values 0 1 0 0 0 1 1 0 1 1 0 1 0
let supply = v(vxnx)[0]
let half   = supply / 2

* each cell in turn, with the outputs it has
* A single-output cell fills the other output's place with its own, which
* the flags keep out of every figure.
let c = 0
while c lt 3
  if c eq 0
    let in_a   = v(a)
    let in_b   = v(b)
    let out_x  = v(x)
    let out_xn = v(xn)
    let has_x  = 1
    let has_xn = 1
  end
  if c eq 1
    let in_a   = v(xor_a)
    let in_b   = v(xor_b)
    let out_x  = v(xor_x)
    let out_xn = v(xor_x)
    let has_x  = 1
    let has_xn = 0
  end
  if c eq 2
    let in_a   = v(xnor_a)
    let in_b   = v(xnor_b)
    let out_x  = v(xnor_y)
    let out_xn = v(xnor_y)
    let has_x  = 0
    let has_xn = 1
  end

  * levels at the end of each step
  let misses = 0
  let k = 0
  while k lt 13
    let last = (k + 1) * points - 1
    let want = seqa[k] + seqb[k] - 2 * seqa[k] * seqb[k]
    let miss_x  = abs(out_x[last] - want * supply) / supply
    let miss_xn = abs(out_xn[last] - (1 - want) * supply) / supply
    let misses = misses + has_x * (miss_x gt 0.1) + has_xn * (miss_xn gt 0.1)
    let k = k + 1
  end

  * 50 % crossings after each single-input transition
  * A crossing is found by counting the samples still on the old side, so
  * it holds for monotonic edges. An output that never crosses is timed at
  * the end of its step and is counted among the misses above.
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

      if has_x * ((time_x - time_in) gt worst)
        let worst = time_x - time_in
      end
      if has_xn * ((time_xn - time_in) gt worst)
        let worst = time_xn - time_in
      end
    end
    let k = k + 1
  end

  if c eq 0
    let xnx_errors = misses
    let xnx_delay  = worst
  end
  if c eq 1
    let xor_errors = misses
    let xor_delay  = worst
  end
  if c eq 2
    let xnor_errors = misses
    let xnor_delay  = worst
  end
  let c = c + 1
end

* each cell's supply alone, over the twelve transitions
let span        = 12 * tstep
let xnx_energy  = -supply * mean(i(VXNX)[points, 13 * points - 1]) * span
let xor_energy  = -supply * mean(i(VXOR)[points, 13 * points - 1]) * span
let xnor_energy = -supply * mean(i(VXNOR)[points, 13 * points - 1]) * span

* against the slower kit cell, and against the pair's energy
let kit_delay = xor_delay
if xnor_delay gt kit_delay
  let kit_delay = xnor_delay
end
let xnx_delay_ratio  = xnx_delay / kit_delay
let xnx_energy_ratio = xnx_energy / (xor_energy + xnor_energy)

* adder triples, as in fa_sweep
compose seqa values 0 0 0 1 1 1 0 0 0 0 1 1 0 1 1 0 0 0 1 1 1 1 1 0 0
compose seqb values 0 1 0 0 1 0 0 0 1 0 0 1 1 1 1 1 1 1 1 1 0 0 0 0 0
compose seqc values 0 0 0 0 0 0 0 1 1 1 1 1 1 1 0 0 1 0 0 1 1 0 1 1 0
let pairs = seqa * seqb + seqa * seqc + seqb * seqc
let seqs  = seqa + seqb + seqc - 2 * pairs + 4 * seqa * seqb * seqc
let seqco = pairs - 2 * seqa * seqb * seqc

* each adder in turn
let c = 0
while c lt 2
  if c eq 0
    let in_a   = v(fa_a)
    let in_b   = v(fa_b)
    let in_c   = v(fa_ci)
    let out_s  = v(fa_s)
    let out_co = v(fa_co)
  else
    let in_a   = v(adder_a)
    let in_b   = v(adder_b)
    let in_c   = v(adder_ci)
    let out_s  = v(adder_s)
    let out_co = v(adder_co)
  end

  * levels at the end of each step
  let misses = 0
  let k = 0
  while k lt 25
    let last = (k + 1) * points - 1
    let miss_s  = abs(out_s[last] - seqs[k] * supply) / supply
    let miss_co = abs(out_co[last] - seqco[k] * supply) / supply
    let misses = misses + (miss_s gt 0.1) + (miss_co gt 0.1)
    let k = k + 1
  end

  * 50 % crossings after each single-input transition
  * The sum switches at every step and the carry only where the majority
  * changes. Crossings are found as for the gate above.
  let worst = 0
  let k = 1
  while k lt 25
    let change_a = abs(seqa[k] - seqa[k - 1])
    let change_b = abs(seqb[k] - seqb[k - 1])
    let change_c = abs(seqc[k] - seqc[k - 1])
    if (change_a + change_b + change_c) eq 1
      let first = k * points
      let final = first + points - 1
      let old_in = change_a * seqa[k - 1] + change_b * seqb[k - 1] + change_c * seqc[k - 1]

      let wave = change_a * in_a[first, final] + change_b * in_b[first, final] + change_c * in_c[first, final]
      let above = wave gt half
      let count = floor(0.5 + points * mean(above * old_in + (1 - above) * (1 - old_in)))
      let time_in = grid * (first + count - 1 + (half - wave[count - 1]) / (wave[count] - wave[count - 1]))

      let o = 0
      while o lt 2
        if o eq 0
          let wave     = out_s[first, final]
          let old_out  = seqs[k - 1]
          let switches = 1
        else
          let wave     = out_co[first, final]
          let old_out  = seqco[k - 1]
          let switches = abs(seqco[k] - seqco[k - 1])
        end
        if switches eq 1
          let above = wave gt half
          let count = floor(0.5 + points * mean(above * old_out + (1 - above) * (1 - old_out)))
          if count lt 1
            let count = 1
          end
          if count lt points
            let time_out = grid * (first + count - 1)
            let rise = wave[count] - wave[count - 1]
            if rise ne 0
              let time_out = time_out + grid * (half - wave[count - 1]) / rise
            end
          else
            let time_out = grid * final
          end
          if (time_out - time_in) gt worst
            let worst = time_out - time_in
          end
        end
        let o = o + 1
      end
    end
    let k = k + 1
  end

  if c eq 0
    let fa_errors = misses
    let fa_delay  = worst
  else
    let adder_errors = misses
    let adder_delay  = worst
  end
  let c = c + 1
end

* each adder's supply alone, over its 24 transitions
let span         = 24 * tstep
let fa_energy    = -supply * mean(i(VFA)[points, 25 * points - 1]) * span
let adder_energy = -supply * mean(i(VADDER)[points, 25 * points - 1]) * span
let fa_delay_ratio  = fa_delay / adder_delay
let fa_energy_ratio = fa_energy / adder_energy

let xnx_delay_ps  = xnx_delay * 1e12
let xor_delay_ps  = xor_delay * 1e12
let xnor_delay_ps = xnor_delay * 1e12
let xnx_energy_fj  = xnx_energy * 1e15
let xor_energy_fj  = xor_energy * 1e15
let xnor_energy_fj = xnor_energy * 1e15
echo "xnx_errors = $&xnx_errors"
echo "xor_errors = $&xor_errors"
echo "xnor_errors = $&xnor_errors"
echo "xnx_delay_ps = $&xnx_delay_ps"
echo "xor_delay_ps = $&xor_delay_ps"
echo "xnor_delay_ps = $&xnor_delay_ps"
echo "xnx_energy_fj = $&xnx_energy_fj"
echo "xor_energy_fj = $&xor_energy_fj"
echo "xnor_energy_fj = $&xnor_energy_fj"
echo "xnx_delay_ratio = $&xnx_delay_ratio"
echo "xnx_energy_ratio = $&xnx_energy_ratio"

let fa_delay_ps     = fa_delay * 1e12
let adder_delay_ps  = adder_delay * 1e12
let fa_energy_fj    = fa_energy * 1e15
let adder_energy_fj = adder_energy * 1e15
echo "fa_errors = $&fa_errors"
echo "adder_errors = $&adder_errors"
echo "fa_delay_ps = $&fa_delay_ps"
echo "adder_delay_ps = $&adder_delay_ps"
echo "fa_energy_fj = $&fa_energy_fj"
echo "adder_energy_fj = $&adder_energy_fj"
echo "fa_delay_ratio = $&fa_delay_ratio"
echo "fa_energy_ratio = $&fa_energy_ratio"
.endc

.end
