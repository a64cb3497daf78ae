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

When WE falls, the write gate turns off and the feedback turns on. MNW and MPG share WE, and MPW and MNG share WE_N, so each side of the feedback turns on as the matching side of the write gate turns off, and dn still equals qn at that moment. D must therefore be stable for the setup time before the falling edge of WE and for the hold time after it. The Liberty files give both as setup_falling and hold_falling checks of D, and the least high pulse of WE as a min_pulse_width check. WE_N must be the complement of WE, and both come from the word-line driver of the row.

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
<!-- End of the part written by sumcell notes. -->
