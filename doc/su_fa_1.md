# su_fa_1 Design Notes

## 1 Design

su_fa_1 is the transmission-gate full adder of the low-power adder article ("Optimising power consumption and delay in full-adder design based on CMOS technology", section 3, figure 10). Its core is the dual-output feedback core of su_xnx2_1 with the same input inverter pair on A. Inverters on the core nodes give p, the exclusive OR of A and B, and its complement pn. These steer the transmission gates M1 to M4, which select sn and con, the complements of S and CO, from the buffered inputs. An inverter on A gives the carry gates their own A (ai), an inverter pair on CI gives cn and cb, and an output inverter drives each of S and CO. The schematic is `cells/su_fa_1.cdl`, and the layout engine (README, section 4) draws the cell from it.

The article's adder holds 16 transistors, the eight of the core and two in each transmission gate, and takes the complements of its inputs as given. su_fa_1 adds the input inverters, the select inverters and the output inverters so that pins A, B and CI drive gates only and the gates never see the external load, and holds 34 transistors.

The device widths and the reasons for them are given in section 5.1. The select inverters were widened from 750/600 nm in the sizing study of section 3.

## 2 Layout

The layout engine draws the adder as one row of 17 gate columns with six diffusion breaks, from the left: MT5/MT8, a break, MT7/MT6, MPA2/MNA2, MT1/MT4, a break, MT3/MT2, MPA1/MNA1, MPA3/MNA3, a break, MPPN/MNPN, MPP/MNP, a break, the transmission gates M2P/M4N, M1P/M3N, M3P/M1N and M4P/M2N, a break, MPC2/MNC2, MPC1/MNC1, a break, MPS/MNS and MPCO/MNCO. The transmission gates pair the PMOS and NMOS devices that share a gate net. The cell is 38 sites (18.24 um by 3.78 um), over the 28 sites of its area row (fa_area): at its tightest the order routes with nets in conflict, and the gate sides widen where the nets meet until it routes. Nine nets take a Metal2 hop. These figures are from `make views` of the commit that re-sized the cell; the layout before it was 37 sites.

## 3 Sizing Study

The worst arc before the study was A rising with B and CI low, at 564.1 ps into 2.1 fF. In a run on the extracted cell, its path took 48 ps to an, 42 ps to ab, 167 ps to x_core, 65 ps to xn_core, 96 ps to p, 70 ps to sn and 76 ps to S. Most of the delay is in the core that su_xnx2_1 shares, so the study started from the core of su_xnx2_1's study and then widened the other stages. The carry path from CI to CO took 251 ps at worst (CI falling with A low and B high) and did not set the cell's worst delay.

Each row of the following table is one run of the study harness on the generator of commit ef8a436, made on 2026-12-21, as in section 3.1 of the su_xnx2_1 Design Notes. The harness wrote the widths into a copy of the schematic, drew it with `sumcell build`, extracted it with `signoff extract`, and ran ngspice on copies of the decks that `signoff run signoff/sumcell.toml` wrote for fa_sweep at typ_1p20V_25C, with the su_fa_1 subcircuit replaced by the extracted one. The harness and its decks are scratch files and are not committed.

- The worst delay and the energy are those of the fa_sweep deck at 1.2 V, into 2.1 fF on each output. This deck drives the same input sequence as kit_compare, and for the set before the study it gives the same delay, 564.1 ps.
- The delay ratio is over the kit adder (two sg13g2_xor2_1, sg13g2_and2_1 and sg13g2_a21o_1), at 232.4 ps in kit_compare.
- The energy is taken over the 24 steps of the sequence and is shown a step. The ratio is over the kit adder, at 519.4 fJ in kit_compare, or 21.6 fJ a step.
- The skew errors are the deck's `errors` at 0.6 V for fs at -40 C, fs at 25 C, ss at -40 C and ss at 25 C, as in `make skew`. Runs marked "not run" were stopped after their 1.2 V run to free the machine.
- Every run that was simulated gave 0 errors at 1.2 V, and every run whose 0.6 V deck at tt was simulated gave 0 errors there.

In the table, "core" stands for the widths that su_xnx2_1 chose: MPA2, MT1 and MT3 at 1000 nm, MNA1 and MNA2 at 900 nm, and MT2 and MT4 at 740 nm. "Core of y4" is the run y4 of that study: MPA2, MT1 and MT3 at 1000 nm, and MNA1, MNA2, MT2 and MT4 at 740 nm.

| Run | Widths changed from the set before the study (nm) | Sites | Worst delay (ps) | Delay ratio | Energy a step (fJ) | Energy ratio | Skew errors |
|-----|-----|-----|-----|-----|-----|-----|-----|
| base   | none                                                             | 37 | 564.1 | 2.428 | 39.8 | 1.839 | 17 / 3 / 25 / 26 |
| f1     | core of y4                                                       | 38 | 419.4 | 1.805 | 37.3 | 1.726 | 18 / 0 / 26 / 29 |
| f2     | core of y4; CI pair 740/500, transmission gates 520/400, MPA3/MNA3 520/400, outputs 750/500 | - | did not route | | | | |
| f3     | CI pair 740/500, transmission gates 520/400, MPA3/MNA3 520/400, outputs 750/500 | - | did not route | | | | |
| f4     | core of y4; outputs 750/500                                      | 38 | 463.3 | 1.994 | 40.6 | 1.877 | not run |
| f5     | core of y4; transmission gates 520/400                           | 38 | 426.2 | 1.834 | 38.7 | 1.789 | not run |
| f6     | core of y4; CI pair 740/500                                      | - | did not route | | | | |
| f8     | core; MPP and MPPN 900                                           | 38 | 410.0 | 1.764 | 37.7 | 1.740 | 18 / 0 / 25 / 28 |
| f9     | core                                                             | 38 | 409.8 | 1.764 | 37.3 | 1.725 | 18 / 0 / 26 / 29 |
| f10    | core; CI pair 520/400                                            | 38 | 430.9 | 1.854 | 39.9 | 1.845 | 17 / 0 / 27 / 27 |
| f11    | core; MPCO/MNCO 750/500                                          | 36 | 418.1 | 1.799 | 37.6 | 1.739 | 17 / 0 / 29 / 29 |
| g1     | core; select inverters 600/450                                   | - | did not route | | | | |
| chosen | core; select inverters 900/740                                   | 38 | 406.9 | 1.751 | 38.1 | 1.758 | 18 / 0 / 26 / 29 |
| g3     | core; MT5 and MT7 150                                            | 38 | 415.1 | 1.786 | 36.7 | 1.696 | 17 / 0 / 25 / 29 |
| g4     | core; transmission gate PMOS 440                                 | 38 | 416.8 | 1.794 | 37.8 | 1.747 | 14 / 0 / 28 / 31 |

Run f7 was not made; g2 is the chosen set. A run that did not route was refused by `sumcell build`, which named the nets that met and reached 12 sites past the tightest width (`signoff/pending`, row plan:weakness:fa_routes).

The chosen set has the least worst delay of the runs. `make signoff` of the commit that re-sized the cell gives fa_kit_delay 1.75 and fa_kit_energy 1.76 at typ_1p20V_25C, and 1.82 and 1.75 at slow_1p08V_125C, against 2.43, 1.84, 2.50 and 1.82 before. In the chosen run the worst arcs are A falling with B and CI high (407 ps to S), A falling with B low and CI high (405 ps to CO) and A rising with B and CI low (404 ps to S), all through the core. The carry path from CI to CO takes 288 ps at worst (CI falling with A low and B high), with cn rising 92 ps after CI and the transmission gate and output inverter after it. f10 widens the CI pair and brings that path down to 215 ps, but its layout slows the core arcs to 431 ps. A set for the ripple adder and the carry ring of the plan would weigh the carry path over the worst arc; that choice is left to the issue that builds them.

No set meets the area row: su_fa_1 is 36 to 38 sites in every run that routed, against 28 (section 2).

## 4 Skewed Corners

The skewed corners lie outside the specification, which sweeps supply at the typical corner only. The chosen set clears fs at 25 C, which missed with 3 errors before the study, and `make skew` gates it. fs at -40 C, ss at -40 C and ss at 25 C miss with 18, 26 and 29 errors, against 17, 25 and 26 before the study, and `make skew` reports them. No run of the study cleared any of them. As in su_xnx2_1, the core's five stages from A are the slowest path, and the adder adds the select inverter, a transmission gate and the output inverter to it.

## 5 Figures

<!-- Written by sumcell notes (make datasheet) up to the closing line. Do not edit by hand. -->

This section is written by `sumcell notes su_fa_1` from the schematic `cells/su_fa_1.cdl`, the Liberty files `lib/sumcell_typ_1p20V_25C.lib` (1.2 V, 25 C) and `lib/sumcell_slow_1p08V_125C.lib` (1.08 V, 125 C) that `make char` writes from ngspice on the extracted cell, and the bench results of the last `signoff run signoff/sumcell.toml` in `build/signoff/sumcell/spec`. Its text on the sizes and the article's figures is kept in `doc/datasheets/su_fa_1.notes`.

### 5.1 Sizes

The device widths of the schematic are listed in the following table. Every gate is 130 nm long.

| Devices | Role | PMOS width (nm) | NMOS width (nm) |
|---|---|---|---|
| MPA1, MNA1 | input inverter, A to an | 1120 | 900 |
| MPA2, MNA2 | input inverter, an to ab | 1000 | 900 |
| MT1, MT2, MT3, MT4 | pass devices T1 to T4 | 1000 | 740 |
| MT5, MT6, MT7, MT8 | feedback pair T5 to T8 | 300 | 150 |
| MPP, MNP, MPPN, MNPN | select inverters, p and pn | 900 | 740 |
| MPA3, MNA3 | carry inverter, A to ai | 340 | 300 |
| MPC1, MNC1, MPC2, MNC2 | CI inverter pair, CI to cn to cb | 340 | 300 |
| M1P, M1N, M2P, M2N | transmission gates M1 and M2, to sn | 340 | 300 |
| M3P, M3N, M4P, M4N | transmission gates M3 and M4, to con | 340 | 300 |
| MPS, MNS, MPCO, MNCO | output inverters | 520 | 400 |

The core T1 to T8 and its input pair keep the sizes of su_xnx2_1, whose design notes give the reasoning for them. The select inverters were widened in the sizing study, which chose the set with the least worst delay among the extracted layouts that routed (section 3). The other devices keep the widths that the row engine could route: every other set of them that the study tried either did not route or was slower. The layout engine draws the adder as one row of 17 gate columns in the order that its search ranks first, with six diffusion breaks. The transmission gates pair the PMOS and NMOS devices that share a gate net, M2P with M4N, M1P with M3N, M3P with M1N and M4P with M2N, so that each column has one straight gate. The cell is 38 sites, over the 28 of its area row: at its tightest the row routes with nets in conflict, and the gate sides widen where the nets meet until it routes.

### 5.2 Delay and Transition

The worst arc at three points of the Liberty tables is listed in the following table. Delays run from 50 % of the input to 50 % of the output and transitions from 20 % to 80 %. The Verilog specify delays are read at 0.0966 ns and 0.0234 pF, and the other two points are the ends of the Liberty index. The last column is the greatest transition of any arc.

| Corner | Input slew (ns) | Load (pF) | Worst arc | Delay (ns) | Its transition (ns) | Greatest transition (ns) |
|---|---|---|---|---|---|---|
| typ_1p20V_25C | 0.0186 | 0.001 | A to CO fall, B low, CI high | 0.3866 | 0.04976 | 0.07634 |
| typ_1p20V_25C | 0.0966 | 0.0234 | A to CO fall, B low, CI high | 0.5682 | 0.1743 | 0.2535 |
| typ_1p20V_25C | 2.5074 | 0.3 | B to S rise, A high, CI low | 3.242 | 2.554 | 2.554 |
| slow_1p08V_125C | 0.0186 | 0.001 | A to S fall, B high, CI high | 0.6383 | 0.08224 | 0.2084 |
| slow_1p08V_125C | 0.0966 | 0.0234 | A to S rise, B low, CI low | 0.9052 | 0.3477 | 0.4296 |
| slow_1p08V_125C | 2.5074 | 0.3 | B to S rise, A high, CI low | 4.555 | 3.977 | 3.978 |

### 5.3 Internal Energy and Leakage

The internal energy of one input edge, summed over the outputs that switch with it, is listed in the following table at 0.0966 ns and 0.0234 pF. As in every Liberty internal_power table, the energy that charges the load is not included.

| Corner | Greatest (fJ) | Input edge | Mean over input edges (fJ) |
|---|---|---|---|
| typ_1p20V_25C | 65.24 | A fall, B high, CI high | 36.62 over 24 |
| slow_1p08V_125C | 50.78 | A fall, B high, CI high | 29.02 over 24 |

The leakage power by input state is listed in the following table. The mean is the Liberty cell_leakage_power.

| Input state | typ_1p20V_25C (pW) | slow_1p08V_125C (pW) |
|---|---|---|
| A low, B low, CI low | 462.9 | 2520 |
| A low, B low, CI high | 466.1 | 2594 |
| A low, B high, CI low | 511 | 2803 |
| A low, B high, CI high | 535.4 | 2967 |
| A high, B low, CI low | 483.3 | 2732 |
| A high, B low, CI high | 459 | 2638 |
| A high, B high, CI low | 552.6 | 3105 |
| A high, B high, CI high | 507.1 | 2921 |
| Mean | 497.2 | 2785 |

### 5.4 Supply Sweep

At typ_1p20V_25C the fa_sweep bench drives su_fa_1 and the article's 16-transistor adder from sg13g2_buf_1 drivers, loads each output with the article's 2.1 fF (section 4) and makes every input transition of the truth table. The article adder is the core T1 to T8 and the transmission gates M1 to M4 at the article's Table 6 sizes scaled to the kit's gate length, with its feedback devices at twice that length. It takes the complements of A and CI from sg13g2_inv_1 inverters, as the article makes the complement of A with a static CMOS inverter, and its transmission gates drive the load directly. Its sum node carries the complement of the sum, as in the article, and is judged against that complement. Delay is the worst over every input transition, power the average of each circuit's own supply over the sequence, PDP their product and errors the outputs that end a step away from their rail. The figures are listed in the following table.

| Supply (V) | Delay (ps) | Power (uW) | PDP (fJ) | Errors | Article adder delay (ps) | Article adder power (uW) | Article adder PDP (fJ) | Article adder errors |
|---|---|---|---|---|---|---|---|---|
| 0.6 | 5841 | 0.9237 | 5.395 | 0 | 2943 | 0.08923 | 0.2626 | 0 |
| 0.7 | 2577 | 1.266 | 3.262 | 0 | 1240 | 0.1037 | 0.1287 | 0 |
| 0.8 | 1444 | 1.662 | 2.401 | 0 | 708.7 | 0.1276 | 0.09046 | 0 |
| 0.9 | 936 | 2.112 | 1.977 | 0 | 474.1 | 0.1578 | 0.07481 | 0 |
| 1.0 | 667.6 | 2.617 | 1.747 | 0 | 348.9 | 0.1936 | 0.06756 | 0 |
| 1.1 | 508.8 | 3.18 | 1.618 | 0 | 273.6 | 0.2351 | 0.06432 | 0 |
| 1.2 | 406.9 | 3.805 | 1.548 | 0 | 224.1 | 0.2824 | 0.0633 | 0 |

The figures of su_fa_1 come from `signoff run signoff/sumcell.toml`, spec rows fa_sweep_delay, fa_sweep_power, fa_sweep_pdp and fa_function at points typ_1p20V_25C vdd=0.6 to typ_1p20V_25C vdd=1.2, and those of the article adder from the paper_* lines of `build/signoff/sumcell/spec/fa_sweep/POINT/run.log` of the same run.

The article's Table 7 (section 4) gives the figures of the article's 16-transistor adder over supply, for its 180 nm process and its 2.1 fF load. Its rows at the supplies of the sweep are set beside the figures of su_fa_1 in the following table.

| Supply (V) | su_fa_1 delay (ps) | Table 7 delay (ps) | su_fa_1 power (uW) | Table 7 power (uW) | su_fa_1 PDP (fJ) | Table 7 PDP (fJ) |
|---|---|---|---|---|---|---|
| 0.6 | 5841 | 11854 | 0.9237 | 0.23 | 5.395 | 2.77 |
| 1.2 | 406.9 | 734.69 | 3.805 | 1.09 | 1.548 | 0.8 |

Its other rows lie outside the sweep and are listed in the following table.

| Supply (V) | Delay (ps) | Power (uW) | PDP (fJ) |
|---|---|---|---|
| 1.8 | 374.64 | 2.73 | 1.023 |
| 2.4 | 271.93 | 5.12 | 1.39 |
| 3.3 | 211.87 | 10.23 | 2.167 |

The article averages its power over its input sequence from 0 to 80 ns, and like the bench above it takes the delay as the greatest over every input combination. Its figures are of a 180 nm process and are given for reference only.

### 5.5 Kit Comparison

The kit_compare bench runs the same sequence on su_fa_1 and the kit adder, each from its own drivers as in the sweep and with the same load on every output. The kit adder is built of two sg13g2_xor2_1, one sg13g2_and2_1 and one sg13g2_a21o_1 on a supply of its own. The delay ratio divides the worst delay of su_fa_1 by that of the kit adder, and the energy ratio divides its energy over the sequence by that of the kit adder. The figures are listed in the following table.

| Corner | su_fa_1 delay (ps) | kit adder delay (ps) | Delay ratio | su_fa_1 energy (fJ) | kit adder energy (fJ) | Energy ratio |
|---|---|---|---|---|---|---|
| typ_1p20V_25C | 406.9 | 232.4 | 1.75 | 913.3 | 519.4 | 1.76 |
| slow_1p08V_125C | 676.7 | 372.3 | 1.82 | 733.9 | 419.9 | 1.75 |

Every circuit reached its output levels in every run of the bench. The ratios come from `signoff run signoff/sumcell.toml`, spec rows fa_kit_delay and fa_kit_energy at each corner, and the delays and energies from `build/signoff/sumcell/spec/kit_compare/CORNER/run.log` of the same run.

<!-- End of the part written by sumcell notes. -->
