# su_xnx2_1 Design Notes

## 1 Design

su_xnx2_1 is the dual-output feedback XOR/XNOR gate of the low-power adder article ("Optimising power consumption and delay in full-adder design based on CMOS technology", section 3.2) with an input inverter pair on A and an output inverter on each core node. The schematic is `cells/su_xnx2_1.cdl`, and the layout is drawn by `sumcell` from that schematic and the device order of its recipe.

The device widths are listed in the following table. Every gate is 130 nm long.

| Devices              | Function                      | PMOS (nm) | NMOS (nm) |
|----------------------|-------------------------------|-----------|-----------|
| MPA1, MNA1           | inverter A to an              | 1120      | 500       |
| MPA2, MNA2           | inverter an to ab             | 520       | 500       |
| MT1, MT3 / MT2, MT4  | pass devices T1 to T4         | 750       | 500       |
| MT5, MT7 / MT6, MT8  | feedback pair T5 to T8        | 300       | 150       |
| MPX, MNX / MPXN, MNXN | output inverters             | 750       | 600       |

The feedback pair is weak by width only, so that the pass devices overturn it at every supply down to 0.6 V. MPA1 is as wide as the kit's drive-1 PMOS because it must pull an up against MT6 through MT2 at the fs corner (section 3).

## 2 Layout

The layout engine (README, section 4) draws the cell from its schematic; the recipe gives only the pin order. Its search finds an order of eight gate columns with two diffusion breaks, from the left: MT1/MT4, MPA2/MNA2, MPA1/MNA1, MT3/MT2, a break, MT5/MT8, MPXN/MNXN, a break, MT7/MT6 and MPX/MNX. Every device is one finger. The cell is 15 sites (7.2 um by 3.78 um), one site under the area of sg13g2_xor2_1 and sg13g2_xnor2_1 together (row xnx_area, checked by `make area`). Three nets take a Metal2 hop. These figures are from `make views` of the commit that replaced the row engine.

## 3 Sizing Study

The widths were chosen in two steps. Schematic runs compared candidate sets, and runs on the extracted layout checked the sets that fit in 16 sites.

The schematic runs are listed in the following table. Each run is ngspice on the xnx_sweep deck that `signoff run signoff/sumcell.toml` writes for typ_1p20V_25C, with the su_xnx2_1 subcircuit replaced by its schematic and the model section and temperature changed. The decks were run for this study and are not kept. Skew errors are the deck's `errors` at 0.6 V for fs at -40 C, fs at 25 C, ss at -40 C and ss at 25 C. Energy is the deck's average power times its 10 ns step, one input event a step, leakage included.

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

The runs on the extracted layout are listed in the following table. Each layout was built by `sumcell` from the widths shown, and each row is one run of `signoff run signoff/sumcell.toml` (spec) and `make skew` on it. Every layout passed drc, lvs, abutment, lef and pex.

| Layout | Widths changed from set 1 (nm) | Sites | Skew errors | Delay at 1.2 V (ps) | Power at 1.2 V (uW) | Energy a step (fJ) |
|-----|-----|-----|-----|-----|-----|-----|
| base    | none                         | 14 | 4 / 2 / 13 / 4 | 361.2 | 2.001 | 20.0 |
| chosen  | MPA1 1120                    | 16 | 3 / 0 / 12 / 5 | 340.7 | 2.052 | 20.5 |
| other   | MPA1 900, MT2 400, MT4 400   | 16 | 4 / 0 / 13 / 6 | 341.8 | 2.076 | 20.8 |

The layouts of sets 3 to 7 were not run. With the row engine of that time they were wider than 16 sites or refused, because MPA2 sat under the B poly and its folded fingers took more than two extra sites. The layout engine that replaced it has not been run on them.

## 4 Skewed Corners

The skewed corners lie outside the specification, which sweeps supply at the typical corner only. The chosen widths clear fs at 25 C and leave three cases missing on the extracted cell. `make skew` fails when fs at 25 C misses, so that a resize cannot lose it again, and reports the other three.

The misses have the following causes, taken from waveforms of an extracted layout with MPA1 at 1120 nm and of the schematic runs.

- fs at -40 C fails where the core flips while B is low (input 00 to 10, and 11 to 10). Only the PMOS pass devices MT1 and MT3 conduct then, and at slow PMOS and -40 C they pass the low level too slowly against the fast feedback NMOS, so xn_core is still at 52 % of the supply after 10 ns. Wider pass PMOS devices would help, but they do not fit in 16 sites with this generator.
- ss at -40 C is a speed limit of the four stages from A (input inverter, second inverter, pass device against the feedback, output inverter). A run of set 3 in schematic with 20 ns steps gives no error and a worst delay of 11.9 ns, against the 10 ns step of the deck.
- ss at 25 C passes in schematic (set 5 at 7.0 ns) and fails on the extracted cell. The parasitics add 31 % to the delay at tt and 1.2 V (361.2 ps for the base layout against 276.7 ps for set 1 in schematic).
