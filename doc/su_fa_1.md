# su_fa_1 Design Notes

## 1 Design

su_fa_1 is the transmission-gate full adder of the low-power adder article ("Optimising power consumption and delay in full-adder design based on CMOS technology", section 3, figure 10). Its core is the dual-output feedback core of su_xnx2_1 with the same input inverter pair on A. Inverters on the core nodes give p, the exclusive OR of A and B, and its complement pn. These steer the transmission gates M1 to M4, which select sn and con, the complements of S and CO, from the buffered inputs. An inverter on A gives the carry gates their own A (ai), an inverter pair on CI gives cn and cb, and an output inverter drives each of S and CO. The schematic is `cells/su_fa_1.cdl`, and the layout engine (README, section 4) draws the cell from it.

The device widths are listed in the following table. Every gate is 130 nm long.

| Devices                     | Function                          | PMOS (nm) | NMOS (nm) |
|-----------------------------|-----------------------------------|-----------|-----------|
| MPA1, MNA1                  | inverter A to an                  | 1120      | 900       |
| MPA2, MNA2                  | inverter an to ab                 | 1000      | 900       |
| MT1, MT3 / MT2, MT4         | pass devices T1 to T4             | 1000      | 740       |
| MT5, MT7 / MT6, MT8         | feedback pair T5 to T8            | 300       | 150       |
| MPP, MNP / MPPN, MNPN       | select inverters, p and pn        | 900       | 740       |
| MPA3, MNA3                  | carry inverter, A to ai           | 340       | 300       |
| MPC1, MNC1 / MPC2, MNC2     | CI inverter pair, cn and cb       | 340       | 300       |
| M1P to M4P / M1N to M4N     | transmission gates M1 to M4       | 340       | 300       |
| MPS, MNS / MPCO, MNCO       | output inverters                  | 520       | 400       |

The core and its input pair have the widths of su_xnx2_1 (su_xnx2_1 Design Notes, section 3), and the select inverters were widened from 750/600 nm. The other devices keep the widths that the row engine could route, because every other set of them that the study tried either did not route or was slower (section 3).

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
