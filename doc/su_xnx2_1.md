# su_xnx2_1 Design Notes

## 1 Design

su_xnx2_1 is the dual-output feedback XOR/XNOR gate of the low-power adder article ("Optimising power consumption and delay in full-adder design based on CMOS technology", section 3.2) with an input inverter pair on A and an output inverter on each core node. In the article's core (figure 9) the pass devices T1 to T4 steer A or its complement onto the core nodes under control of B, and the cross-coupled inverters T5 to T8 restore full swing. The inverter pair on A drives the pass devices, so that pin A drives gates only, and the output inverters drive X and XN, so that the core never sees the external load. The schematic is `cells/su_xnx2_1.cdl`, and the layout is drawn by `sumcell` from that schematic and the device order of its recipe.

The device widths and the reasons for them are given in section 5.1.

## 2 Layout

The layout engine (README, section 4) draws the cell from its schematic; the recipe gives only the pin order. Its search finds an order of eight gate columns with two diffusion breaks, from the left: MT1/MT4, MPA2/MNA2, MPA1/MNA1, MT3/MT2, a break, MT5/MT8, MPXN/MNXN, a break, MT7/MT6 and MPX/MNX. Every device is one finger. The cell is 15 sites (7.2 um by 3.78 um), one site under the area of sg13g2_xor2_1 and sg13g2_xnor2_1 together (row xnx_area, checked by `make area`). Three nets take a Metal2 hop. These figures are from `make views` of the commit that re-sized the cell, which keeps the order and width of the layout before it.

## 3 Sizing Study

### 3.1 Runs on the Extracted Layout

The widths were chosen from layouts that the layout engine drew and Magic extracted. The worst arc of the set before the study is A rising while B is low. Its path runs through five stages: an falls, ab rises, x_core rises through MT1 against MT6, xn_core falls through MT8 once x_core is high, and X rises. In that extracted run the stages took 42, 42, 125, 42 and 72 ps, so the study widened the inverter pair and the pass devices first and then tried the feedback and output devices.

Each row of the following table is one run of the study harness on the generator of commit ef8a436, made on 2026-12-21. The harness wrote the widths into a copy of the schematic, drew it with `sumcell build`, extracted it with `signoff extract`, and ran ngspice on copies of the decks that `signoff run signoff/sumcell.toml` wrote for xnx_sweep at typ_1p20V_25C, with the su_xnx2_1 subcircuit replaced by the extracted one. The harness and its decks are scratch files and are not committed.

- The worst delay and the energy are those of the xnx_sweep deck at 1.2 V, into 2.1 fF on each output. This deck drives the same input sequence as kit_compare, and for the set before the study it gives the same delay, 323.3 ps.
- The delay ratio is over sg13g2_xor2_1, the slower kit cell, at 92.3 ps in kit_compare.
- The energy is taken over the 12 steps of the sequence and is shown a step. The ratio is over sg13g2_xor2_1 plus sg13g2_xnor2_1, at 144.1 fJ in kit_compare, or 12.0 fJ a step.
- The skew errors are the deck's `errors` at 0.6 V for fs at -40 C, fs at 25 C, ss at -40 C and ss at 25 C, as in `make skew`.
- Every run gave 0 errors at 1.2 V and at 0.6 V at tt. Every run's highest low level on the core nodes (xnx_levels) was under 0.001 % of VDD at both corners, against the limit of 5 %.

| Run | Widths changed from the set before the study (nm) | Sites | Worst delay (ps) | Delay ratio | Energy a step (fJ) | Energy ratio | Skew errors |
|-----|-----|-----|-----|-----|-----|-----|-----|
| base | none | 15 | 323.3 | 3.502 | 19.6 | 1.631 | 1 / 0 / 12 / 3 |
| x1 | MPA2 MT1 MT3 1120 | 17 | 273.6 | 2.964 | 20.6 | 1.713 | 0 / 0 / 11 / 5 |
| x2 | MNA1 MNA2 MT2 MT4 740, MPA2 MT1 MT3 1120 | 17 | 240.4 | 2.604 | 21.0 | 1.746 | 0 / 0 / 11 / 1 |
| x3 | MNA1 MNA2 MT2 MT4 MNX MNXN 740, MPA2 MT1 MT3 MPX MPXN 1120 | 16 | 267.1 | 2.894 | 24.1 | 2.006 | 0 / 0 / 11 / 4 |
| x4 | MNA1 MNA2 MT2 MT4 MNX MNXN 740, MPA2 MT1 MT3 MPX MPXN 1120, MT5 MT7 150 | 16 | 275.4 | 2.983 | 23.5 | 1.954 | 0 / 0 / 9 / 5 |
| x5 | MPA2 MT1 MT3 1120, MT5 MT7 150 | 17 | 278.0 | 3.012 | 19.9 | 1.656 | 0 / 0 / 11 / 4 |
| x6 | MT5 MT7 150 | 15 | 306.8 | 3.324 | 18.8 | 1.565 | 1 / 0 / 12 / 5 |
| x7 | MPA2 MT1 MT3 MPX MPXN 1120, MT5 MT7 150, MNX MNXN 740 | 16 | 316.2 | 3.426 | 23.1 | 1.925 | 0 / 0 / 13 / 5 |
| y1 | MNA1 MNA2 MT2 MT4 740, MPA2 MT1 MT3 1120, MT6 MT8 220 | 17 | 244.1 | 2.644 | 21.1 | 1.760 | 0 / 0 / 11 / 1 |
| y2 | MNA1 MNA2 MT2 MT4 740, MPA2 MT1 MT3 1120, MT6 MT8 300 | 16 | 271.8 | 2.944 | 23.6 | 1.961 | 0 / 0 / 11 / 2 |
| y3 | MNA1 MNA2 MT2 MT4 740, MPA2 MT1 MT3 1120, MT5 MT7 150, MT6 MT8 220 | 17 | 250.7 | 2.716 | 20.5 | 1.710 | 0 / 0 / 9 / 4 |
| y4 | MNA1 MNA2 MT2 MT4 740, MPA2 MT1 MT3 1000 | 15 | 238.8 | 2.588 | 20.4 | 1.698 | 0 / 0 / 10 / 0 |
| y5 | MNA1 MNA2 MT2 MT4 740, MPA2 MT1 MT3 1120, MPX MPXN 900 | 17 | 243.9 | 2.642 | 21.3 | 1.772 | 0 / 0 / 10 / 1 |
| y6 | MNA1 MNA2 MT2 MT4 600, MPA2 MT1 MT3 1120 | 17 | 255.4 | 2.767 | 20.7 | 1.721 | 0 / 0 / 12 / 2 |
| y8 | MNA1 MNA2 MT2 MT4 740, MPA2 MT1 MT3 1120, MPX MPXN 600, MNX MNXN 450 | 16 | 251.1 | 2.720 | 20.9 | 1.745 | 0 / 0 / 11 / 1 |
| z1 | MNA1 MNA2 MT2 MT4 740, MPA2 MT1 MT3 1000, MT5 MT7 150 | 15 | 238.1 | 2.579 | 19.8 | 1.648 | 0 / 0 / 8 / 3 |
| z2 | MNA1 MNA2 MT2 MT4 740, MPA2 MT1 MT3 1000, MPX MPXN 900 | 15 | 236.4 | 2.561 | 20.7 | 1.724 | 0 / 0 / 10 / 1 |
| z4 | MNA1 MNA2 MT2 MT4 740, MPA2 1120, MT1 MT3 1000 | 16 | 236.9 | 2.566 | 20.4 | 1.703 | 0 / 0 / 11 / 0 |
| z5 | MNA1 MNA2 MT2 MT4 740, MPA2 MT1 MT3 900 | 15 | 250.4 | 2.713 | 20.2 | 1.686 | 0 / 0 / 10 / 0 |
| z6 | MNA1 MNA2 740, MPA2 MT1 MT3 1000 | 15 | 242.0 | 2.622 | 20.1 | 1.671 | 0 / 0 / 10 / 1 |
| z7 | MPA1 900, MNA1 MNA2 MT2 MT4 740, MPA2 MT1 MT3 1000 | 16 | 285.8 | 3.096 | 23.2 | 1.934 | 1 / 0 / 11 / 5 |
| z8 | MNA1 MNA2 MT2 MT4 MNX MNXN 740, MPA2 MT1 MT3 MPX MPXN 1000 | 15 | 241.1 | 2.612 | 21.3 | 1.776 | 0 / 0 / 10 / 1 |
| z9 | MNA1 MNA2 900, MPA2 MT1 MT3 1000, MT2 MT4 740 | 15 | 233.0 | 2.525 | 20.6 | 1.715 | 0 / 0 / 10 / 0 |
| w1 | MNA1 MNA2 MT2 MT4 740, MPA2 MT1 MT3 1000, MT8 300 | 17 | 264.9 | 2.870 | 22.6 | 1.885 | 0 / 0 / 11 / 1 |
| w2 | MNA1 MNA2 MT2 MT4 740, MPA2 MT1 MT3 1000, MT8 220 | 15 | 242.2 | 2.624 | 20.5 | 1.704 | 0 / 0 / 11 / 1 |
| w3 | MNA1 MNA2 MT2 MT4 740, MPA2 MT1 MT3 1000, MT5 MT7 150, MT8 300 | 15 | 241.4 | 2.616 | 20.1 | 1.676 | 0 / 0 / 8 / 3 |
| w4 | MNA1 MNA2 MT2 MT4 740, MPA2 MT1 MT3 1000, MT5 MT7 150, MPX MPXN 900 | 15 | 241.9 | 2.620 | 20.1 | 1.674 | 0 / 0 / 8 / 3 |
| w5 | MNA1 MNA2 MT2 MT4 740, MPA2 MT1 MT3 1000, MPX 900 | 15 | 235.0 | 2.546 | 20.5 | 1.711 | 0 / 0 / 10 / 1 |
| w6 | MNA1 MT2 MT4 740, MPA2 MT1 MT3 1000 | 15 | 255.2 | 2.765 | 20.2 | 1.684 | 0 / 0 / 10 / 1 |
| chosen | MNA1 MNA2 MPX MPXN 900, MPA2 MT1 MT3 1000, MT2 MT4 740 | 15 | 230.6 | 2.498 | 20.9 | 1.741 | 0 / 0 / 10 / 0 |
| v2 | MNA1 MNA2 900, MPA2 MT1 MT3 1000, MT2 MT4 740, MT5 MT7 150 | 15 | 231.6 | 2.509 | 20.0 | 1.666 | 0 / 0 / 9 / 2 |
| v3 | MNA1 MNA2 MT2 MT4 900, MPA2 MT1 MT3 1000 | 17 | 252.9 | 2.740 | 22.0 | 1.829 | 0 / 0 / 10 / 1 |
| v4 | MNA1 900, MPA2 MT1 MT3 1000, MNA2 MT2 MT4 740 | 15 | 233.0 | 2.525 | 20.4 | 1.700 | 0 / 0 / 10 / 1 |

The chosen set has the least worst delay of the runs in 16 sites. It is drawn in 15 sites, in the same order as the set before it. `make signoff` of the commit that re-sized the cell gives xnx_kit_delay 2.50 and xnx_kit_energy 1.74 at typ_1p20V_25C, and 2.57 and 1.71 at slow_1p08V_125C, against 3.50, 1.63, 3.57 and 1.59 before.

The gains stop at about 2.5 times the kit's delay, against the 2 that the issue for this re-size expected. The following observations come from the runs above.

- The five stages of the worst arc stay in every set. sg13g2_xor2_1 has two stages.
- Wider output inverters load the core nodes, whose fall through the 150 nm feedback NMOS sets the slope into them. Output devices of 1120/740 nm (x3, x7) were 27 and 38 ps slower than the same sets with 750/600 nm (x2, x5), while output PMOS devices of 900 nm gained 2 ps (z2 over y4, the chosen set over z9).
- A wider feedback NMOS (y2, w1) fights the pass devices harder than it helps xn_core fall. Narrower feedback PMOS devices (x6, z1, v2) save energy but cost ss at 25 C.
- The layout adds a spread of its own. Some sets that the engine drew in 17 sites (v3, w1) or 16 sites (z7) were 20 to 50 ps slower than the nearest set in 15 sites (z9, w2, y4).

### 3.2 Schematic Runs Before the Layout Engine

An earlier study, made while the row engine drew the cell, compared candidate sets in schematic. Its runs are listed in the following table. Each run is ngspice on the xnx_sweep deck that `signoff run signoff/sumcell.toml` writes for typ_1p20V_25C, with the su_xnx2_1 subcircuit replaced by its schematic and the model section and temperature changed. The decks were run for this study and are not kept. Skew errors are the deck's `errors` at 0.6 V for fs at -40 C, fs at 25 C, ss at -40 C and ss at 25 C. Energy is the deck's average power times its 10 ns step, one input event a step, leakage included.

| Set | MPA1/MNA1, MPA2/MNA2, pass P/N, feedback P/N, output P/N (nm) | Skew errors | Delay at 1.2 V (ps) | Power at 1.2 V (uW) | Energy a step (fJ) |
|-----|-----|-----|-----|-----|-----|
| 1 | 520/500, 520/500, 750/500, 300/150, 750/600     | 2 / 2 / 10 / 0 | 276.7 | 1.546 | 15.5 |
| 2 | 750/500, 520/500, 750/500, 300/150, 750/600     | 0 / 0 / 10 / 0 | 245.1 | 1.517 | 15.2 |
| 3 | 750/500, 750/500, 750/500, 300/150, 750/600     | 0 / 0 / 10 / 0 | 226.2 | 1.542 | 15.4 |
| 4 | 1120/740, 1120/740, 1120/740, 300/150, 1120/740 | 0 / 0 / 8 / 0  | 209.2 | 1.898 | 19.0 |
| 5 | 900/500, 750/500, 750/500, 300/150, 900/600     | 0 / 0 / 10 / 0 | 224.8 | 1.587 | 15.9 |
| 6 | 900/600, 900/600, 900/500, 300/150, 1000/700    | 0 / 0 / 10 / 0 | 222.5 | 1.712 | 17.1 |
| 7 | 900/500, 900/500, 750/500, 300/220, 900/600     | 0 / 0 / 11 / 0 | 226.5 | 1.635 | 16.3 |

Every set gives 0 errors at tt from 0.6 to 1.2 V. In the schematic, MPA1 must be at least 750 nm for fs at -40 C, and 725 nm already fails. No set passes ss at -40 C. About thirty further sets (feedback PMOS up to 450 nm, feedback NMOS up to 300 nm, pass devices and output inverters from 400 to 1120 nm) gave 8 to 12 errors there. The same deck with sg13g2_xor2_1 and sg13g2_xnor2_1 in place of the cell passes every skewed case and gives 105.7 ps and 1.290 uW at 1.2 V.

The layouts of that study, which the row engine drew, were replaced by the runs of section 3.1.

## 4 Skewed Corners

The skewed corners lie outside the specification, which sweeps supply at the typical corner only. The chosen set clears fs at -40 C, fs at 25 C and ss at 25 C on the extracted cell. Before the study, fs at -40 C missed with 1 error and ss at 25 C with 3. `make skew` gates these three cases, so that a later resize cannot lose them, and it reports ss at -40 C.

ss at -40 C misses with 10 errors. It is a speed limit of the five stages from A, not a logic fault. No run of the study cleared it, and in the schematic study no set cleared it either. A run of set 3 of section 3.2 in schematic with 20 ns steps gave no error and a worst delay of 11.9 ns, against the 10 ns step of the deck.

## 5 Figures

<!-- Written by sumcell notes (make datasheet) up to the closing line. Do not edit by hand. -->

This section is written by `sumcell notes su_xnx2_1` from the schematic `cells/su_xnx2_1.cdl`, the Liberty files `lib/sumcell_typ_1p20V_25C.lib` (1.2 V, 25 C) and `lib/sumcell_slow_1p08V_125C.lib` (1.08 V, 125 C) that `make char` writes from ngspice on the extracted cell, and the bench results of the last `signoff run signoff/sumcell.toml` in `build/signoff/sumcell/spec`. Its text on the sizes and the article's figures is kept in `doc/datasheets/su_xnx2_1.notes`.

### 5.1 Sizes

The device widths of the schematic are listed in the following table. Every gate is 130 nm long.

| Devices | Role | PMOS width (nm) | NMOS width (nm) |
|---|---|---|---|
| MPA1, MNA1 | input inverter, A to an | 1120 | 900 |
| MPA2, MNA2 | input inverter, an to ab | 1000 | 900 |
| MT1, MT2, MT3, MT4 | pass devices T1 to T4 | 1000 | 740 |
| MT5, MT6, MT7, MT8 | feedback pair T5 to T8 | 300 | 150 |
| MPX, MNX, MPXN, MNXN | output inverters | 900 | 600 |

The feedback pair is made weak by width only, with MT6 and MT8 at the least Activ width and MT5 and MT7 at the width of one contact, so that the pass devices overturn it at every supply of the sweep. The article weakens these devices by doubling their length instead, but in the kit's models a longer sg13_lv device is hardly weaker at the nominal supply and stronger at the low end of the sweep, where a gate sized that way latches in a wrong state. MPA1 is as wide as the kit's drive-1 PMOS, because it must pull an up against MT6 through MT2 at the fs corner. The other widths are those with the least worst delay among the extracted layouts of the sizing study that fit the area of sg13g2_xor2_1 and sg13g2_xnor2_1 together (section 3). Wider output inverters and a wider feedback NMOS were slower there, because they load the core nodes or fight the pass devices.

At DC the highest low level of the core nodes is 0.000136793 % of VDD (at slow_1p08V_125C) and their lowest high level is 99.9997 % of VDD (at slow_1p08V_125C), the worst over the corners of the bench (`signoff run signoff/sumcell.toml`, spec rows xnx_dc_low and xnx_dc_high).

### 5.2 Delay and Transition

The worst arc at three points of the Liberty tables is listed in the following table. Delays run from 50 % of the input to 50 % of the output and transitions from 20 % to 80 %. The Verilog specify delays are read at 0.0966 ns and 0.0234 pF, and the other two points are the ends of the Liberty index. The last column is the greatest transition of any arc.

| Corner | Input slew (ns) | Load (pF) | Worst arc | Delay (ns) | Its transition (ns) | Greatest transition (ns) |
|---|---|---|---|---|---|---|
| typ_1p20V_25C | 0.0186 | 0.001 | A to XN fall, B high | 0.213 | 0.04043 | 0.04346 |
| typ_1p20V_25C | 0.0966 | 0.0234 | A to XN fall, B high | 0.3389 | 0.1176 | 0.1349 |
| typ_1p20V_25C | 2.5074 | 0.3 | B to X rise, A high | 2.297 | 1.495 | 1.499 |
| slow_1p08V_125C | 0.0186 | 0.001 | A to X rise, B low | 0.3503 | 0.06595 | 0.06734 |
| slow_1p08V_125C | 0.0966 | 0.0234 | A to XN fall, B high | 0.5277 | 0.1936 | 0.2101 |
| slow_1p08V_125C | 2.5074 | 0.3 | B to X rise, A high | 3.048 | 2.31 | 2.317 |

### 5.3 Internal Energy and Leakage

The internal energy of one input edge, summed over the outputs that switch with it, is listed in the following table at 0.0966 ns and 0.0234 pF. As in every Liberty internal_power table, the energy that charges the load is not included.

| Corner | Greatest (fJ) | Input edge | Mean over input edges (fJ) |
|---|---|---|---|
| typ_1p20V_25C | 33.63 | A fall, B high | 24.77 over 8 |
| slow_1p08V_125C | 26.2 | A fall, B high | 19.26 over 8 |

The leakage power by input state is listed in the following table. The mean is the Liberty cell_leakage_power.

| Corner | A low, B low (pW) | A low, B high (pW) | A high, B low (pW) | A high, B high (pW) | Mean (pW) |
|---|---|---|---|---|---|
| typ_1p20V_25C | 295 | 364.3 | 297.6 | 366.9 | 331 |
| slow_1p08V_125C | 1685 | 2058 | 1734 | 2107 | 1896 |

### 5.4 Supply Sweep

At typ_1p20V_25C the xnx_sweep bench drives su_xnx2_1 and the article's eight-transistor core from sg13g2_buf_1 drivers, loads each output with the article's 2.1 fF (section 4) and makes every input transition of the truth table. The core keeps the article's Table 4 sizes scaled to the kit's gate length, with its feedback devices at twice that length. Delay is the worst over every input transition, power the average of each circuit's own supply over the sequence, PDP their product and errors the outputs that end a step away from their rail. The figures are listed in the following table.

| Supply (V) | Delay (ps) | Power (uW) | PDP (fJ) | Errors | Core delay (ps) | Core power (uW) | Core PDP (fJ) | Core errors |
|---|---|---|---|---|---|---|---|---|
| 0.6 | 3207 | 0.4977 | 1.596 | 0 | 3641 | 0.1603 | 0.5837 | 0 |
| 0.7 | 1428 | 0.6844 | 0.9772 | 0 | 1272 | 0.1667 | 0.212 | 0 |
| 0.8 | 805.3 | 0.9019 | 0.7263 | 0 | 664.7 | 0.1982 | 0.1317 | 0 |
| 0.9 | 524.1 | 1.15 | 0.6028 | 0 | 421.1 | 0.2409 | 0.1014 | 0 |
| 1.0 | 374.6 | 1.43 | 0.5356 | 0 | 299.7 | 0.2929 | 0.08779 | 0 |
| 1.1 | 285.6 | 1.743 | 0.4977 | 0 | 230.4 | 0.354 | 0.08158 | 0 |
| 1.2 | 230.6 | 2.091 | 0.4821 | 0 | 187 | 0.4243 | 0.07936 | 0 |

The figures of su_xnx2_1 come from `signoff run signoff/sumcell.toml`, spec rows xnx_sweep_delay, xnx_sweep_power, xnx_sweep_pdp and xnx_function at points typ_1p20V_25C vdd=0.6 to typ_1p20V_25C vdd=1.2, and those of the core from the paper_* lines of `build/signoff/sumcell/spec/xnx_sweep/POINT/run.log` of the same run.

The following figures are taken from the article's Table 5 (section 4), for its 180 nm process and its 2.1 fF load.

| Output | Supply (V) | Delay (ps) | Power (uW) | PDP (fJ) |
|---|---|---|---|---|
| EX-OR | 1.8 | 232.62 | 2.82 | 0.6561 |
| EX-NOR | 1.8 | 199.86 | 2.82 | 0.5637 |

Table 5 holds the gate at 1.8 V only, above the sweep of this cell, and the article's own supply sweep (Table 7) is of its full adder. Its power is the average over the article's input sequence from 0 to 120 ns, and its delay is the greatest over every input combination, as in the bench above.

### 5.5 Kit Comparison

The kit_compare bench runs the same sequence on su_xnx2_1, sg13g2_xor2_1 and sg13g2_xnor2_1, each from its own drivers as in the sweep and with the same load on every output. The delay ratio divides the worst delay of su_xnx2_1 by that of the slower kit cell, and the energy ratio divides its energy over the sequence by the sum of the kit cells' energies. The figures are listed in the following table.

| Corner | su_xnx2_1 delay (ps) | sg13g2_xor2_1 delay (ps) | sg13g2_xnor2_1 delay (ps) | Delay ratio | su_xnx2_1 energy (fJ) | sg13g2_xor2_1 energy (fJ) | sg13g2_xnor2_1 energy (fJ) | Energy ratio |
|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | 230.6 | 92.3 | 82.85 | 2.5 | 250.9 | 72.65 | 71.44 | 1.74 |
| slow_1p08V_125C | 383.3 | 149.3 | 135.9 | 2.57 | 200.7 | 59.27 | 58.14 | 1.71 |

Every cell reached its output levels in every run of the bench. The ratios come from `signoff run signoff/sumcell.toml`, spec rows xnx_kit_delay and xnx_kit_energy at each corner, and the delays and energies from `build/signoff/sumcell/spec/kit_compare/CORNER/run.log` of the same run.

<!-- End of the part written by sumcell notes. -->
