* latbit_read  read disturb of su_latbit_1 against a precharged RBL

* ==========================================================================
* latbit_read.sp  eight reads of each stored bit of su_latbit_1
* ==========================================================================

* read cycle, its precharge and read windows, the edge of the sources and
* the start of the cycle that writes the 1
.param cycle     = 4n
.param precharge = 1.5n
.param release   = 0.5n
.param read      = 1.5n
.param reads     = 8
.param tedge     = 20p
.param write_one = {(reads+1)*cycle}
.csparam cycle     = {cycle}
.csparam precharge = {precharge}
.csparam release   = {release}
.csparam read      = {read}
.csparam reads     = {reads}

* --------------------------------------------------------------------------
* Sources
* --------------------------------------------------------------------------

VDD    vdd    0  {vdd}
VDRV   vdrv   0  {vdd}
VSS    vss    0  0

* write 0 in the first cycle, write 1 in the cycle after the reads of the 0
VD     din    0  pwl(0 0  {write_one}  0  {write_one+tedge}  {vdd})
VWE    wein   0  pwl(0 {vdd}
+  {cycle/2}  {vdd}  {cycle/2+tedge}  0
+  {write_one+cycle/4}  0  {write_one+cycle/4+tedge}  {vdd}
+  {write_one+3*cycle/4}  {vdd}  {write_one+3*cycle/4+tedge}  0)
VWEN   wenin  0  pwl(0 0
+  {cycle/2}  0  {cycle/2+tedge}  {vdd}
+  {write_one+cycle/4}  {vdd}  {write_one+cycle/4+tedge}  0
+  {write_one+3*cycle/4}  0  {write_one+3*cycle/4+tedge}  {vdd})

* RE and the precharge switch, a train of pulses for each stored bit
VREZERO  re_mid   0       pulse(0 {vdd} {cycle+precharge+release} {tedge} {tedge} {read} {cycle} {reads})
VREONE   rein     re_mid  pulse(0 {vdd} {write_one+cycle+precharge+release} {tedge} {tedge} {read} {cycle} {reads})
VPRZERO  pre_mid  0       pulse(0 {vdd} {cycle} {tedge} {tedge} {precharge} {cycle} {reads})
VPRONE   pre      pre_mid pulse(0 {vdd} {write_one+cycle} {tedge} {tedge} {precharge} {cycle} {reads})

* precharge level, the rail opposite the stored bit
VLEVEL level  0  pwl(0 {vdd}  {write_one}  {vdd}  {write_one+tedge}  0)

* --------------------------------------------------------------------------
* Circuit
* --------------------------------------------------------------------------

XDRVD    d     din    vdrv  vss  sg13g2_buf_1
XDRVW    we    wein   vdrv  vss  sg13g2_buf_1
XDRVN    we_n  wenin  vdrv  vss  sg13g2_buf_1
XDRVR    re    rein   vdrv  vss  sg13g2_buf_1
XDUT     rbl  d  we  we_n  re  vdd  vss  su_latbit_1
CRBL     rbl   vss    20f

* precharge of RBL, open before RE rises
SPRE     rbl   level  pre  0  precharge_switch
.model precharge_switch sw vt={vdd/2} vh=0 ron=100 roff=1e12

.control
save v(vdd) v(d) v(we) v(re) v(pre) v(rbl) v(xdut.qn) v(xdut.q)
let finish = (2 * reads + 2) * cycle
tran 5p $&finish

let supply = v(vdd)[0]
let half   = supply / 2

* read phases, from the first precharge to the end of the last read
let zero_phase = (time ge cycle) * (time lt (reads + 1) * cycle)
let one_phase  = (time ge (reads + 2) * cycle) * (time lt finish)

* worst excursion of qn and q from their rails toward the other side
let qn_zero = vecmax(zero_phase * (supply - v(xdut.qn)))
let q_zero  = vecmax(zero_phase * v(xdut.q))
let qn_one  = vecmax(one_phase * v(xdut.qn))
let q_one   = vecmax(one_phase * (supply - v(xdut.q)))
let zero_worst = qn_zero
if q_zero gt zero_worst
  let zero_worst = q_zero
end
let one_worst = qn_one
if q_one gt one_worst
  let one_worst = q_one
end
let disturb_worst = zero_worst
if one_worst gt disturb_worst
  let disturb_worst = one_worst
end

* each read: precharged level as RE rises, RBL as RE falls, storage at the
* end of its cycle
* Each level is the worst over the 50 ps before its instant, because the
* time points do not fall on the instant itself.
let flips           = 0
let precharge_high  = supply
let precharge_low   = 0
let rbl_low         = 0
let rbl_high        = supply
let n = 0
while n lt 2 * reads
  let bit   = floor(n / reads)
  let start = (1 + n + bit) * cycle
  let rise  = start + precharge + release
  let fall  = rise + read
  let close = start + cycle
  let before_rise  = (time ge rise - 50p) * (time lt rise)
  let before_fall  = (time ge fall - 50p) * (time lt fall)
  let before_close = (time ge close - 50p) * (time lt close)
  let outside_rise = 1 - before_rise
  let outside_fall = 1 - before_fall
  if bit eq 0
    let sample = vecmin(before_rise * v(rbl) + outside_rise * supply)
    if sample lt precharge_high
      let precharge_high = sample
    end
    let sample = vecmax(before_fall * v(rbl))
    if sample gt rbl_low
      let rbl_low = sample
    end
    let wrong = vecmax(before_close * (half - v(xdut.qn))) + vecmax(before_close * (v(xdut.q) - half))
  else
    let sample = vecmax(before_rise * v(rbl))
    if sample gt precharge_low
      let precharge_low = sample
    end
    let sample = vecmin(before_fall * v(rbl) + outside_fall * supply)
    if sample lt rbl_high
      let rbl_high = sample
    end
    let wrong = vecmax(before_close * (v(xdut.qn) - half)) + vecmax(before_close * (half - v(xdut.q)))
  end
  let flips = flips + (wrong gt 0)
  let n = n + 1
end

let precharge_miss = supply - precharge_high
if precharge_low gt precharge_miss
  let precharge_miss = precharge_low
end
let rbl_miss = rbl_low
if (supply - rbl_high) gt rbl_miss
  let rbl_miss = supply - rbl_high
end

let read_flips                = flips
let read_disturb_pct          = 100 * disturb_worst / supply
let read_disturb_zero_pct     = 100 * zero_worst / supply
let read_disturb_one_pct      = 100 * one_worst / supply
let read_rbl_low_pct          = 100 * rbl_low / supply
let read_rbl_high_pct         = 100 * rbl_high / supply
let read_rbl_miss_pct         = 100 * rbl_miss / supply
let read_precharge_high_pct   = 100 * precharge_high / supply
let read_precharge_low_pct    = 100 * precharge_low / supply
let read_precharge_miss_pct   = 100 * precharge_miss / supply
echo "read_flips = $&read_flips"
echo "read_disturb_pct = $&read_disturb_pct"
echo "read_disturb_zero_pct = $&read_disturb_zero_pct"
echo "read_disturb_one_pct = $&read_disturb_one_pct"
echo "read_rbl_low_pct = $&read_rbl_low_pct"
echo "read_rbl_high_pct = $&read_rbl_high_pct"
echo "read_rbl_miss_pct = $&read_rbl_miss_pct"
echo "read_precharge_high_pct = $&read_precharge_high_pct"
echo "read_precharge_low_pct = $&read_precharge_low_pct"
echo "read_precharge_miss_pct = $&read_precharge_miss_pct"
.endc

.end
