# su_latbit_1 Design Notes

## 1 Design

su_latbit_1 is the bit cell of the latch array. It stores one bit, written through a transmission gate while WE is high, and drives that bit onto the read bit line RBL through a three-state stage while RE is high. The schematic is `cells/su_latbit_1.cdl`, and the layout engine (README, section 4) draws the cell from it. The cell holds 16 transistors in five stages, listed in the following table.

| Stage | Devices | Nets |
|-------|---------|------|
| Input inverter | MPD, MND | D to dn |
| Write gate | MNW on WE, MPW on WE_N | dn to qn |
| Storage loop | MPS, MNS forward, MPF with MPG and MNG with MNF back | qn to q and back to qn |
| Read enable inverter | MPE, MNE | RE to re_n |
| Three-state read stage | MPR1 and MPR2 in series, MNR1 and MNR2 in series | qn to RBL |

The ports are listed in the following table.

| Port | Direction | Role |
|------|-----------|------|
| D    | input     | data to be written |
| WE   | input     | write enable, the latch is transparent while it is high |
| WE_N | input     | complement of WE, from the same word-line driver |
| RE   | input     | read enable, one wire for each word of the array |
| RBL  | inout     | read bit line, shared by the bits of a column |
| VDD, VSS | supply | rails |

The input inverter makes pin D drive gates only, as every input of the library does, and gives the write gate a driven source. The storage node qn drives only gates, those of the storage inverter and of the read stage, so the read port has no path into it.

## 2 Operation

While WE is high and WE_N low, MNW and MPW conduct and qn takes dn, the inverse of D. MPG has WE on its gate and MNG has WE_N, so both are off and the feedback from q to qn is cut. The write gate therefore meets no opposing device, and the storage inverter gives q, which equals D.

When WE falls, the write gate turns off and the feedback turns on. MNW and MPG share WE, and MPW and MNG share WE_N, so each side of the feedback turns on as the matching side of the write gate turns off, and dn still equals qn at that moment. D must therefore be stable for the setup time before the falling edge of WE and for the hold time after it. The Liberty files give both as setup_falling and hold_falling checks of D, and the least high pulse of WE as a min_pulse_width check. WE_N must be the complement of WE, and both come from the word-line driver of the row. The setup, hold and pulse-width figures hold while WE_N switches with WE. A WE_N that lags WE, such as the one from the sg13g2_inv_1 on WE in the routed block, keeps MPW on after WE falls, and a D that falls at the hold figure then overwrites a stored 1. D must then be held until WE_N has risen, as the routed block's update register holds it through the whole write.

While RE is high, MNR2 on RE and MPR2 on re_n conduct, and the read stage drives RBL to the inverse of qn, which is the stored bit. While RE is low, both enable devices are off and RBL floats, so that another bit of the column may drive it. At most one word of a column may have RE high at a time. With WE and RE both high, RBL follows D through the latch (the D to RBL arc of the Liberty files).

## 3 Choices

### 3.1 Read Enable

The read port takes RE alone and makes its own complement re_n with MPE and MNE, instead of taking RE and RE_N as pins. The array then needs one read wire for each word, and the read port has no complementary pair whose skew could turn the PMOS and NMOS enable devices on at different times. The cost is two transistors in every bit.

### 3.2 Storage Loop

The storage loop is clocked: its feedback inverter from q back to qn is cut while WE is high. A ratioed storage pair, with a plain feedback inverter made weak at the kit's least widths (0.15 um NMOS), was tried first. In a first ngspice transient of that schematic at typ_1p20V_25C, made before the schematic of commit 6344cec, the transmission gate did not overturn the pair when it wrote qn high, and qn reached only 0.39 V of 1.2 V. The deck of that run is not in the repository. With the feedback cut while WE is high, the write meets no opposing device at any corner or width, so the write gate no longer has to win a ratio. The cost is two transistors (MPG and MNG) and one more gate load on each of WE and WE_N. sg13g2_dlhq_1 of the kit holds its state through a clocked feedback as well (MP5 with MP6 and MN5 with MN6 in its schematic).

### 3.3 Write Gate and Storage Loop

Because nothing fights the write, the width of the write gate sets the write time alone. It drives qn, whose load is the gates of MPS, MNS, MPR1 and MNR1 and the drains of MPG and MNG. Both devices of the write gate are needed, so that qn reaches either rail without the threshold drop of a single pass device. The feedback devices are stacked two high and are narrower than the storage inverter, because while WE is low they only hold qn against the leakage of the write gate. The widths are listed in section 5.1.

### 3.4 Read Stage

The read stage stands just under the kit's drive-1 output widths (1.12 um PMOS and 0.74 um NMOS, as in sg13g2_inv_1 and the Q stage of sg13g2_dlhq_1), at 1.0 um PMOS and 0.7 um NMOS for each device of its two stacks. The enable devices MPR2 and MNR2 stand next to RBL, so that RBL with the driver off sees only their drains. At the kit's widths the engine drew the cell in 16 sites as well, but in the routed block (`make block`) the detailed router found no access point for WE on two of the sixteen bits (DRT-0073), because the cell's own Metal2 ran on both sides of the WE pin. At 1.0 um and 0.7 um the pins are drawn differently and the block routes with no violation. The engine does not yet keep an escape free for each pin, which is the pending row `plan:engine:pin_escape`. Wider read devices do not fit the 17 sites of spec row latbit_area. In copies of the schematic drawn by `sumcell build` with the layout engine of commit a16d5f4, the cell took 19 sites with MPR1 and MPR2 at 1.4 um and 22 sites with all four read devices at 1.4 um. The copies are scratch files and are not committed.

## 4 Layout

`sumcell build su_latbit_1` with the layout engine of commit a16d5f4 draws the cell in 16 sites (7.68 um by 3.78 um, 29.0304 um2), one site under the 17 sites (30.8448 um2) of spec row latbit_area.

## 5 Figures

<!-- Written by sumcell notes (make datasheet) up to the closing line. Do not edit by hand. -->

This section is written by `sumcell notes su_latbit_1` from the schematic `cells/su_latbit_1.cdl`, the Liberty files `lib/sumcell_typ_1p20V_25C.lib` (1.2 V, 25 C) and `lib/sumcell_slow_1p08V_125C.lib` (1.08 V, 125 C) that `make char` writes from ngspice on the extracted cell, and the bench logs of the last `signoff run signoff/sumcell.toml` in `build/signoff/sumcell/spec`. Its text on the sizes is kept in `doc/datasheets/su_latbit_1.notes`.

### 5.1 Sizes

The device widths of the schematic are listed in the following table. Every gate is 130 nm long.

| Devices | Role | PMOS width (nm) | NMOS width (nm) |
|---|---|---|---|
| MPD, MND | input inverter, D to dn | 560 | 420 |
| MNW, MPW | write gate, dn to qn | 500 | 500 |
| MPS, MNS | storage inverter, qn to q | 560 | 420 |
| MPF, MPG, MNG, MNF | clocked feedback inverter, q to qn | 420 | 300 |
| MPE, MNE | read enable inverter, RE to re_n | 420 | 300 |
| MPR1, MPR2, MNR2, MNR1 | three-state read stage, qn to RBL | 1000 | 700 |

The write gate meets no fight, because the clocked feedback is cut while WE is high, so its width sets the write time alone (section 3.2). The feedback devices are stacked and narrower than the storage inverter, because while WE is low they only hold qn against the leakage of the write gate. The read stage stands just under the kit's drive-1 output widths on each side of its stack, where the block's router reaches every pin, and wider read devices did not fit in the 17 sites of the area row (section 3.4).

### 5.2 Delay and Transition

The delay of each arc at its slower output edge is listed in the following table at three points: the least input slew and load that every table holds, the point of the Verilog specify delays and the greatest slew and load. Delays run from 50 % of the input to 50 % of the output and transitions from 20 % to 80 %. D to RBL runs while WE and RE are high, and WE to RBL is the rising edge of WE that writes the opposite bit. RE to RBL driven starts from the floating pin, and RE to RBL floating ends where the driver's current has fallen to a tenth. A point between the entries of a table is read by linear interpolation in slew and load. The last column is the greatest transition of the three arcs that drive RBL.

| Corner | Input slew (ns) | Load (pF) | D to RBL (ns) | WE to RBL (ns) | RE to RBL driven (ns) | RE to RBL floating (ns) | Greatest transition (ns) |
|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | 0.0186 | 0.001 | 0.1657 fall | 0.1363 fall | 0.05366 rise | 0.03949 fall | 0.06279 |
| typ_1p20V_25C | 0.0966 | 0.0234 | 0.3217 fall | 0.2943 rise | 0.2305 rise | 0.06501 fall | 0.2405 |
| typ_1p20V_25C | 2.5074 | 0.3 | 2.553 rise | 2.412 rise | 2.318 fall | 0.2404 fall | 2.714 |
| slow_1p08V_125C | 0.0186 | 0.001 | 0.2667 fall | 0.2193 fall | 0.08519 rise | 0.05889 fall | 0.1042 |
| slow_1p08V_125C | 0.0966 | 0.0234 | 0.5019 fall | 0.4511 fall | 0.3489 rise | 0.09415 fall | 0.374 |
| slow_1p08V_125C | 2.5074 | 0.3 | 3.937 rise | 3.758 rise | 3.53 rise | 0.3468 fall | 4.212 |

### 5.3 Setup, Hold and Pulse Width

The setup and hold times of D against the falling edge of WE, for each edge of D, and the least high pulse of WE are listed in the following table. Each is given at the least slews of its table, where the Verilog model takes it, and as the greatest value of the table with the slews at which it lies.

| Corner | Check | At the least slews (ns) | Greatest (ns) | WE slew, D slew (ns) |
|---|---|---|---|---|
| typ_1p20V_25C | Setup, D rise | 0.1196 | 2.4 | 2.5074, 2.5074 |
| typ_1p20V_25C | Setup, D fall | 0.1548 | 2.449 | 2.5074, 2.5074 |
| typ_1p20V_25C | Hold, D rise | -0.08931 | -0.08931 | 0.0186, 0.0186 |
| typ_1p20V_25C | Hold, D fall | -0.1124 | -0.1124 | 0.0186, 0.0186 |
| typ_1p20V_25C | WE high pulse | 0.1259 | 0.9756 | 2.5074 |
| slow_1p08V_125C | Setup, D rise | 0.1954 | 2.624 | 2.5074, 2.5074 |
| slow_1p08V_125C | Setup, D fall | 0.2435 | 2.68 | 2.5074, 2.5074 |
| slow_1p08V_125C | Hold, D rise | -0.1429 | -0.1429 | 0.0186, 0.0186 |
| slow_1p08V_125C | Hold, D fall | -0.177 | -0.177 | 0.0186, 0.0186 |
| slow_1p08V_125C | WE high pulse | 0.1991 | 1.398 | 2.5074 |

### 5.4 Internal Energy and Leakage

The internal energy of each input edge that moves RBL is listed in the following table at 0.0966 ns and 0.0234 pF. D moves RBL while WE and RE are high, WE rising writes the opposite bit, and RE drives RBL from the floating pin. As in every Liberty internal_power table, the energy that charges the load is not included.

| Corner | D rise (fJ) | D fall (fJ) | WE rise, RBL rise (fJ) | WE rise, RBL fall (fJ) | RE rise, RBL rise (fJ) | RE rise, RBL fall (fJ) | Mean (fJ) |
|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | 12.06 | 15.21 | 11.81 | 11.02 | 2.077 | 0.6651 | 8.806 |
| slow_1p08V_125C | 9.774 | 12.31 | 9.265 | 8.851 | 1.657 | 0.6837 | 7.089 |

The leakage power by state is listed in the following table. The mean is the Liberty cell_leakage_power.

| State | typ_1p20V_25C (pW) | slow_1p08V_125C (pW) |
|---|---|---|
| D low, RE low, WE low | 130.3 | 586.4 |
| D low, RBL low, RE high, WE low | 192.9 | 1063 |
| D low, RBL high, RE high, WE low | 185 | 905.4 |
| D high, RE low, WE low | 154.7 | 811.1 |
| D high, RBL low, RE high, WE low | 256.2 | 1513 |
| D high, RBL high, RE high, WE low | 170.4 | 905.3 |
| D low, RE low, WE high | 118.4 | 453.6 |
| D low, RE high, WE high | 189.8 | 1040 |
| D high, RE low, WE high | 118.2 | 561.8 |
| D high, RE high, WE high | 164.1 | 771.5 |
| Mean | 168 | 861 |

### 5.5 Kit Comparison

The kit_compare bench compares su_latbit_1 with sg13g2_dlhq_1 at each corner. Each ratio divides the figure of su_latbit_1 by that of sg13g2_dlhq_1. The figures are listed in the following table.

| Corner | su_latbit_1 delay (ps) | sg13g2_dlhq_1 delay (ps) | Delay ratio | su_latbit_1 energy (fJ) | sg13g2_dlhq_1 energy (fJ) | Energy ratio | su_latbit_1 leakage (pW) | sg13g2_dlhq_1 leakage (pW) | Leakage ratio |
|---|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | 173.5 | 182.6 | 0.95 | 16.48 | 39.71 | 0.415 | 133.6 | 322.7 | 0.414 |
| slow_1p08V_125C | 284.6 | 293.8 | 0.969 | 13.38 | 32.1 | 0.417 | 697.1 | 1660 | 0.42 |

Both cells reached their output levels in every run of the bench. The figures come from the latbit_ and dlhq_ lines of `build/signoff/sumcell/spec/kit_compare/CORNER/run.log` of the last `signoff run signoff/sumcell.toml`.

### 5.6 Read Disturb

The latbit_read bench reads the stored bit of su_latbit_1 at each corner. Its read_flips figure counts the reads after which the stored bit had changed, and read_disturb_pct is the greatest excursion of the storage node during a read. The figures are listed in the following table.

| Corner | Flips | Disturb (% of VDD) |
|---|---|---|
| typ_1p20V_25C | 0 | 5.954 |
| slow_1p08V_125C | 0 | 6.629 |

The figures come from `build/signoff/sumcell/spec/latbit_read/CORNER/run.log` of the last `signoff run signoff/sumcell.toml`.

<!-- End of the part written by sumcell notes. -->
