* fa_sweep  su_fa_1 and the paper adder over supply

* ==========================================================================
* fa_sweep.sp  function, delay and power of su_fa_1 and paper adder
* ==========================================================================

* step length and edge of the ideal sources
.param tstep = 10n
.param tedge = 20p
.csparam tstep = {tstep}

* --------------------------------------------------------------------------
* Paper adder
* --------------------------------------------------------------------------

* The full adder of "Optimising power consumption and delay in full-adder
* design based on CMOS technology", section 3.2: the eight-transistor core
* and the transmission gates M1 to M4, which drive the load directly. The
* sizes of its Table 6 (PMOS 0.54 um, NMOS 0.27 um, L 0.18 um, feedback
* devices at twice that length) are scaled by 0.13/0.18. signoff drops a
* deck's own definition of a library or kit cell, so this name is neither.
.subckt paper_fa SN CO A AN B CI CN VDD VSS

* pass devices, T1 to T4
XT1   X   B   A    VDD  sg13_lv_pmos  w=0.39u   l=0.13u  ng=1  m=1
XT2   X   B   AN   VSS  sg13_lv_nmos  w=0.195u  l=0.13u  ng=1  m=1
XT3   XN  B   AN   VDD  sg13_lv_pmos  w=0.39u   l=0.13u  ng=1  m=1
XT4   XN  B   A    VSS  sg13_lv_nmos  w=0.195u  l=0.13u  ng=1  m=1

* feedback pair, T5 with T8 from X to XN, T7 with T6 back
XT5   XN  X   VDD  VDD  sg13_lv_pmos  w=0.39u   l=0.26u  ng=1  m=1
XT8   XN  X   VSS  VSS  sg13_lv_nmos  w=0.195u  l=0.26u  ng=1  m=1
XT7   X   XN  VDD  VDD  sg13_lv_pmos  w=0.39u   l=0.26u  ng=1  m=1
XT6   X   XN  VSS  VSS  sg13_lv_nmos  w=0.195u  l=0.26u  ng=1  m=1

* The article's sum mux passes CI' while the XOR is 0 and CI while it is 1,
* so its sum node carries the complement of the sum. It is named SN here
* and judged against !S.
XM1P  SN  X   CN   VDD  sg13_lv_pmos  w=0.39u   l=0.13u  ng=1  m=1
XM1N  SN  XN  CN   VSS  sg13_lv_nmos  w=0.195u  l=0.13u  ng=1  m=1
XM2P  SN  XN  CI   VDD  sg13_lv_pmos  w=0.39u   l=0.13u  ng=1  m=1
XM2N  SN  X   CI   VSS  sg13_lv_nmos  w=0.195u  l=0.13u  ng=1  m=1

* carry mux, M3 passes CI while the XOR is 1 and M4 passes B while it is 0
XM3P  CO  XN  CI   VDD  sg13_lv_pmos  w=0.39u   l=0.13u  ng=1  m=1
XM3N  CO  X   CI   VSS  sg13_lv_nmos  w=0.195u  l=0.13u  ng=1  m=1
XM4P  CO  X   B    VDD  sg13_lv_pmos  w=0.39u   l=0.13u  ng=1  m=1
XM4N  CO  XN  B    VSS  sg13_lv_nmos  w=0.195u  l=0.13u  ng=1  m=1
.ends paper_fa

* --------------------------------------------------------------------------
* Sources
* --------------------------------------------------------------------------

* cell and paper adder supplies, drivers on their own supplies
VDD    vdd    0  {vdd}
VDDP   vddp   0  {vdd}
VDRV   vdrv   0  {vdd}
VDRVP  vdrvp  0  {vdd}
VSS    vss    0  0

* input triples A B CI from 000, one input changing at each later step
* 000 010 000 100 110 100 000 001 011 001 101 111 011
* 111 110 010 011 010 110 111 101 100 101 001 000
* The walk makes each of the 24 single-input transitions exactly once.
VA  ain   0  pwl(0 0
+  {3*tstep}  0  {3*tstep+tedge}  {vdd}
+  {6*tstep}  {vdd}  {6*tstep+tedge}  0
+  {10*tstep}  0  {10*tstep+tedge}  {vdd}
+  {12*tstep}  {vdd}  {12*tstep+tedge}  0
+  {13*tstep}  0  {13*tstep+tedge}  {vdd}
+  {15*tstep}  {vdd}  {15*tstep+tedge}  0
+  {18*tstep}  0  {18*tstep+tedge}  {vdd}
+  {23*tstep}  {vdd}  {23*tstep+tedge}  0)
VB  bin   0  pwl(0 0
+  {1*tstep}  0  {1*tstep+tedge}  {vdd}
+  {2*tstep}  {vdd}  {2*tstep+tedge}  0
+  {4*tstep}  0  {4*tstep+tedge}  {vdd}
+  {5*tstep}  {vdd}  {5*tstep+tedge}  0
+  {8*tstep}  0  {8*tstep+tedge}  {vdd}
+  {9*tstep}  {vdd}  {9*tstep+tedge}  0
+  {11*tstep}  0  {11*tstep+tedge}  {vdd}
+  {20*tstep}  {vdd}  {20*tstep+tedge}  0)
VC  ciin  0  pwl(0 0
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

* drivers, cell and the paper's load
XDRVA  a   ain   vdrv  vss  sg13g2_buf_1
XDRVB  b   bin   vdrv  vss  sg13g2_buf_1
XDRVC  ci  ciin  vdrv  vss  sg13g2_buf_1
XDUT   s  co  a  b  ci  vdd  vss  su_fa_1
CS     s   vss  2.1f
CCO    co  vss  2.1f

* paper adder with its own drivers and the same load
* A' and CI' come from static CMOS inverters, as the article generates A',
* so each lags its input by one inverter delay.
XPDRVA  pa   ain   vdrvp  vss  sg13g2_buf_1
XPDRVB  pb   bin   vdrvp  vss  sg13g2_buf_1
XPDRVC  pc   ciin  vdrvp  vss  sg13g2_buf_1
XPINVA  pan  pa    vdrvp  vss  sg13g2_inv_1
XPINVC  pcn  pc    vdrvp  vss  sg13g2_inv_1
XPAPER  psn  pco  pa  pan  pb  pc  pcn  vddp  vss  paper_fa
CPSN    psn  vss  2.1f
CPCO    pco  vss  2.1f

.control
save v(vdd) v(a) v(b) v(ci) v(s) v(co) i(VDD)
save v(xdut.x_core) v(xdut.xn_core) v(xdut.sn) v(xdut.con)
save v(pa) v(pb) v(pc) v(psn) v(pco) i(VDDP)

* uniform grid of 2000 points per step, for sampling by index
let points = 2000
let grid   = tstep / points
let finish = 25 * tstep
tran $&grid $&finish
linearize

compose seqa values 0 0 0 1 1 1 0 0 0 0 1 1 0 1 1 0 0 0 1 1 1 1 1 0 0
compose seqb values 0 1 0 0 1 0 0 0 1 0 0 1 1 1 1 1 1 1 1 1 0 0 0 0 0
compose seqc values 0 0 0 0 0 0 0 1 1 1 1 1 1 1 0 0 1 0 0 1 1 0 1 1 0
let pairs = seqa * seqb + seqa * seqc + seqb * seqc
let seqs  = seqa + seqb + seqc - 2 * pairs + 4 * seqa * seqb * seqc
let seqco = pairs - 2 * seqa * seqb * seqc
let seqp  = seqa + seqb - 2 * seqa * seqb
let supply = v(vdd)[0]
let half   = supply / 2
let errors       = 0
let core_errors  = 0
let paper_errors = 0
let level_pct    = 0

* levels at the end of each step
* The core probes are x_core (A ^ B), xn_core, sn (!S) and con (!CO).
let k = 0
while k lt 25
  let last = (k + 1) * points - 1
  let miss_s     = abs(v(s)[last] - seqs[k] * supply) / supply
  let miss_co    = abs(v(co)[last] - seqco[k] * supply) / supply
  let miss_core  = abs(v(xdut.x_core)[last] - seqp[k] * supply) / supply
  let miss_coren = abs(v(xdut.xn_core)[last] - (1 - seqp[k]) * supply) / supply
  let miss_sn    = abs(v(xdut.sn)[last] - (1 - seqs[k]) * supply) / supply
  let miss_con   = abs(v(xdut.con)[last] - (1 - seqco[k]) * supply) / supply
  let miss_psn   = abs(v(psn)[last] - (1 - seqs[k]) * supply) / supply
  let miss_pco   = abs(v(pco)[last] - seqco[k] * supply) / supply
  let errors       = errors + (miss_s gt 0.1) + (miss_co gt 0.1)
  let core_errors  = core_errors + (miss_core gt 0.1) + (miss_coren gt 0.1)
  let core_errors  = core_errors + (miss_sn gt 0.1) + (miss_con gt 0.1)
  let paper_errors = paper_errors + (miss_psn gt 0.1) + (miss_pco gt 0.1)
  if miss_s gt level_pct / 100
    let level_pct = 100 * miss_s
  end
  if miss_co gt level_pct / 100
    let level_pct = 100 * miss_co
  end
  let k = k + 1
end

* 50 % crossings after each single-input transition, cell then paper adder
* The sum switches at every step and the carry only where the majority
* changes. A crossing is found by counting the samples still on the old
* side, so it holds for monotonic edges. An output that never crosses is
* timed at the end of its step and is counted among the errors above.
let c = 0
while c lt 2
  if c eq 0
    let in_a    = v(a)
    let in_b    = v(b)
    let in_c    = v(ci)
    let out_s   = v(s)
    let out_co  = v(co)
    let flip_s  = 0
  else
    let in_a    = v(pa)
    let in_b    = v(pb)
    let in_c    = v(pc)
    let out_s   = v(psn)
    let out_co  = v(pco)
    let flip_s  = 1
  end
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
          let old_out  = abs(flip_s - seqs[k - 1])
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
    let delay = worst
  else
    let paper_delay = worst
  end
  let c = c + 1
end

* each supply alone, over the 24 transitions
let power       = -supply * mean(i(VDD)[points, 25 * points - 1])
let paper_power = -supply * mean(i(VDDP)[points, 25 * points - 1])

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
