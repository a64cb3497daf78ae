# SumCellTestChip

SumCellTestChip is a small standard-cell library and test die for IHP SG13G2. Its cells are the dual-output feedback XOR/XNOR gate and the transmission-gate full adder of the low-power adder article ("Optimising power consumption and delay in full-adder design based on CMOS technology", sections 3 and 4), re-sized to sg13_lv devices at L 0.13 um and 1.2 V, together with latch-array and CAM bits built on the same XOR/XNOR, a footer sleep switch and the CAM periphery.

Every cell starts from a hand-written CDL schematic in `cells/`. The generator `sumcell` (C++17, standard library only) reads the schematic and the rule table `rules/sg13g2_rules.tsv`, which `rules/write_rules.py` writes from the kit's DRC deck, and draws the cell in the frame of sg13g2_stdcell. A cell's recipe gives only the order of its pins. The generator folds each device into fingers, finds the order of the gate columns by search and routes the nets on a grid of Metal1 and Metal2 (section 4), so that a resize is an edit of the schematic and a rebuild. A width that cannot be drawn is refused with a message that names the device, and a cell that does not route is refused with the nets that did not route. It writes GDSII, a canonical polygon dump and the LEF abstract. The cells abut the kit's own cells and are judged by the kit's DRC and LVS through `signoff`.

## 1 Status

The generator, the rule table, the characteriser, su_xnx2_1, su_fa_1 and the latch-array bit su_latbit_1 are built, each with its Liberty at both library corners, its Verilog model and its one-page datasheet. The cells are drawn in one row by the layout engine of section 4 below: su_xnx2_1 in 15 sites, su_latbit_1 in 16 sites and su_fa_1 in 38 sites, over the 28 sites of its area row, which stays open in the pending list. The routed block of section 5 places and routes su_xnx2_1, su_fa_1 and a four-word array of su_latbit_1 with a scan chain and an update register of kit flip-flops, and the CAM row waits for its cells. The other cells and the die are not built yet. Every item that is not built or not met is a row of `signoff/pending`, which CI prints. The design and sizing of each cell, with the study that chose its widths and its errors at the skewed corners, are described in the su_xnx2_1 Design Notes, the su_fa_1 Design Notes and the su_latbit_1 Design Notes.

## 2 Tools

The project needs the following tools on the machine. `.ci/run` installs g++, make and the tools of the print check from Debian's packages when it runs as root, and the others must be installed beforehand.

| Tool       | Use                                                        |
|------------|------------------------------------------------------------|
| signoff    | the sign-off: DRC, LVS, abutment, extraction, Liberty and arcs against ngspice, benches, faults |
| KLayout    | the kit's DRC deck, read-back of the GDS (Python module `klayout`) |
| Magic, Netgen | extraction and LVS inside `signoff`                      |
| ngspice    | benches and characterisation, with the kit's models (`PDK=ihp-sg13g2`) |
| OpenSTA (`sta`) | delay from the Liberty, compared with the bench         |
| OpenROAD-flow-scripts | the routed block, with OpenROAD and Yosys, in `$FLOW_HOME` (default `/opt/orfs/flow`) |
| Icarus Verilog | the block's scan testbench                              |
| g++ 12, make | the generator                                            |
| pandoc, Chromium, pdfinfo | the A4 print check of the datasheets (Debian packages pandoc, chromium, poppler-utils and fonts-liberation) |

The IHP SG13G2 kit must be installed under `$PDK_ROOT` (default `/opt/pdk`). Only a last line SIGNOFF PASS from `signoff run signoff/sumcell.toml` is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

Python packages from PyPI (gdstk and pytest, pinned in `requirements.txt`) are installed by `make venv` into `build/venv`, a virtual environment made from `$PYTHON_EXE` with its site packages, so that the kit's `klayout` module stays visible. `make test` runs this step when the environment is missing.

## 3 Use

The two set-up commands are listed in the following table.

| Command     | Result                                                                 |
|-------------|------------------------------------------------------------------------|
| `make`      | builds `sumcell`, writes `build/gds`, `build/dump` and `build/lef` for every cell, extracts the cells with `signoff extract`, characterises them into `build/lib` and `build/verilog`, and places and routes the block into `build/block` |
| `make test` | unit tests, GDS read-back, the block's synthesis and scan testbench, `signoff run signoff/sumcell.toml`, the second simulations of its bench and Liberty figures, the datasheet comparison and print check, and the skewed-corner probe |

The characteriser (`make char`) simulates the netlists that `signoff extract` writes to `build/extracted`, with the kit's corner models and the options and input ramp of the sign-off's arcs check. Each job is one cell, corner, input and side state, run as one single-threaded ngspice process in its own folder under `build/char`. The worker pool takes its size from the cores that the process may run on. The output functions are listed in `cells/functions.tsv`. A latch cell gives its output the function IQ and adds rows for the latch's enable and data, the enable's complementary pin and the output's three-state condition. Its views are then written by the latch tasks of `src/latch.cpp`: the enable's rising edge and the read enable against the output, the read disable (the time from RE at 50 % until the driver's current has fallen to a tenth, with the output held at the opposite rail), setup and hold against the enable's falling edge and the least enable pulse by bisection to 1 ps (at most 1 % push-out of the output's delay and no excursion past 10 % of the supply), the output's capacitance with the driver off and the leakage of every state, each stored bit written first. The disable delay and the driver-off capacitance, which the sign-off does not simulate, are simulated a second time by `tests/tristate_check.py`.

After a change to a schematic, a recipe or the characteriser, `make update-views` copies the rebuilt LEF, Liberty and Verilog into `lef/`, `lib/` and `verilog/`, where the sign-off compares them with the ones just built. The rule table is regenerated with `python3 rules/write_rules.py -o rules/sg13g2_rules.tsv`.

Each cell has a one-page datasheet in `doc/datasheets`, with its truth table, pins, area, the figures at one input slew and load for each corner, a picture of the layout and a plot of the worst delay against load. `make datasheet` writes the page and the plot (SVG) with `sumcell datasheet` from the committed Liberty and LEF, the schematic and a hand-written notes file beside the page, and draws the picture from the GDS with `doc/draw_cell.py`.

`make datasheet` also writes the last section of each cell's design notes (`doc/su_xnx2_1.md`, `doc/su_fa_1.md`) with `sumcell notes`, between two marker lines, from the same inputs and the bench results of the last `signoff run`: the sizes and their reasons, the delay, energy and leakage tables, the supply sweep beside the article's figures and the kit comparison.

A latch cell with a three-state output gets a function table in place of the truth table, and its page gives the delays to the output, setup, hold, the least enable pulse, energy and leakage at the same point, each read between table entries where a table lacks the point. Its design notes take the kit comparison and the read bench from the bench logs of the last `signoff run` and say so where a bench has left no figures. su_latbit_1 has its notes file and design notes, and its page waits for its Liberty files and its place in the datasheet targets.

`make test` writes the pages, plots and design notes again into `build/datasheets` and compares them with the committed ones, and `tests/page_check.sh` prints each new page through pandoc (with `doc/datasheets/print.css`) and headless Chromium and requires one A4 sheet. The picture is drawn again but not compared.

The die's own sign-off (`make die-signoff`) does not fit in the CI budget and runs outside CI. The die is not built yet.

## 4 How a Cell is Drawn

`sumcell build` draws every cell from its CDL and the rule table alone. The cell's recipe in `src/cells.cpp` fixes only the pin order of the LEF. The engine works in the following steps.

1. **Fingers** (`src/place.cpp`). Each device is split into the fewest fingers that its row's band holds, never fewer than the CDL's ng times m. A finger under rule Act_a, or a device that needs more than 16 fingers, is refused with the device named.
2. **Columns and order** (`src/place.cpp`). A PMOS and an NMOS finger on one gate net share a column under one straight GatPoly. A search bounded by a count of visited orders ranks the column orders by diffusion breaks, then by the most signal nets across a cut, then by net span and gate poly. The three best orders are kept.
3. **Grid** (`src/engine.cpp`). Seven Metal1 tracks run along the cell, and the Metal2 tracks keep out of a band beside each rail for the block's power grid. A gate and the diffusion beside it start as close as the contact rule allows (0.255 um). Every terminal needs one contact, on any track inside its finger; a gate's poly contact stands where it clears every Activ.
4. **Routing** (`src/route.cpp`). The nets are routed by negotiated congestion: every round rips up and routes each net again, and shared grid points cost more in each round. Metal1 and the contacts cost least, so Metal2 is taken only where Metal1 cannot carry a net. All cell Metal2 is OBS in the LEF. Shapes of one net that come near each other without touching are joined by the edge that covers the gap, or are kept apart.
5. **Widening**. Where an order does not route, its gate sides widen by one step (to one Metal1 pitch) at the places where the nets met, and it is routed again. Past 12 sites over its tightest width the next order takes over. A refusal names the nets that did not route and where they met.
6. **Pins and checks**. A pin is a Metal1 span long enough for two Via1 landings of the block router in every placement and flip. Before the cell is written, any gap of one net under the spacing rule and any piece under the least area refuse it, so no broken cell is written.

The picture below shows su_fa_1 as committed, drawn by KLayout from the GDS with the kit's layer colours (`$PYTHON_EXE doc/draw_cell.py build/gds/su_fa_1.gds doc/datasheets/su_fa_1.png`, run by `make datasheet`). The PMOS row is at the top and the NMOS row at the bottom, with the poly contacts between them.

![su_fa_1 drawn by the layout engine](doc/datasheets/su_fa_1.png)

## 5 Routed Block

The routed block `su_block` shows that the cells place, route and pass the kit's DRC and LVS beside the kit's own cells. `sumcell block` writes its structural Verilog to `build/netlist/su_block.v`: a four-bit ripple adder of su_fa_1, a su_xnx2_1 comparator on each operand bit, a latch array of four words by four bits of su_latbit_1, and a scan chain of 37 sg13g2_sdfrbp_1 that loads the operands and the array's next access and captures every output. The chain order from `scan_in` is listed in the following table.

| Flip-flops           | D input              | Content                                   |
|----------------------|----------------------|-------------------------------------------|
| op_a0 to op_a3       | own Q                | operand A                                 |
| op_b0 to op_b3       | own Q                | operand B                                 |
| op_ci                | own Q                | carry into the adder                      |
| op_data0 to op_data3 | own Q                | data of the next write                    |
| op_waddr0, op_waddr1 | own Q                | word of the next write                    |
| op_raddr0, op_raddr1 | own Q                | word that drives the read columns         |
| cap_s0 to cap_s3     | S of each su_fa_1    | sum                                       |
| cap_c1 to cap_c4     | CO of each su_fa_1   | carries, cap_c4 the adder's carry out     |
| cap_x0 to cap_x3     | X of each su_xnx2_1  | A xor B of each bit                       |
| cap_xn0 to cap_xn3   | XN of each su_xnx2_1 | A xnor B of each bit                      |
| cap_rbl0 to cap_rbl3 | RBL of each column   | the word read, cap_rbl3 drives `scan_out` |

The operand flip-flops hold their value while `scan_en` is low, so one clock with `scan_en` low captures the outputs of the operands just shifted in. The block's ports are listed in the following table.

| Port           | Direction | Function                                                      |
|----------------|-----------|---------------------------------------------------------------|
| `clk`          | input     | clock of the chain and the update register                    |
| `rst_n`        | input     | clears every flip-flop while low                              |
| `scan_en`      | input     | shifts the chain while high, captures while low               |
| `scan_in`      | input     | serial input of the chain                                     |
| `update`       | input     | loads the update register from the chain at the next clock    |
| `write_enable` | input     | word-line enable of the addressed word, pulsed between clocks |
| `scan_out`     | output    | serial output of the chain                                    |

The array's inputs come from an update register of eight sg13g2_sdfrbp_1 outside the chain (update_data0 to update_raddr1), which loads the chain's data and address bits at a clock with `update` high and holds them through every other shift and capture, so shifting never reaches the array. Each word has its own WE, driven by an sg13g2_and3_1 of `write_enable` and the held write address, and its own WE_N from an sg13g2_inv_1 on WE. `write_enable` is pulsed while the clock rests low after the update clock, so the update register is stable for the whole write. The four bits of a column share one RBL net, and the held read address drives RE of exactly one word through an sg13g2_and2_1 for each word, so every column is driven by one word at all times and never by two. Four bits a word let four distinct words set every column both high and low while the array stays small.

`make block` runs OpenROAD-flow-scripts on `block/config.mk` in a fresh `build/block` and copies 6_final.odb, 6_final.gds and 6_final.v to the top of that folder, where the routed check of the sign-off reads them. The design uses the ihp-sg13g2 platform with the library's LEF, typical Liberty and GDS added, a 120 um core inside a 160 um die for the platform's power ring, fill cells without decap cells, and tracks at 0.48 um by 0.42 um on Metal1 to Metal5, set half a pitch in from the site and row edges (`block/make_tracks.tcl`). The clock period of the SDC is 10 ns. OpenROAD counts only the first driver of a net, so before the floorplan `block/keep_columns.tcl` marks each net with a bidirectional pin dont_touch, because the flow's removal of dead logic would otherwise delete three of the four words of every column.

In `make block` of commit 959f01b, the flow placed 110 instances besides 2,703 fill cells: the 45 flip-flops of the chain and the update register, the 24 library cells (16 of them su_latbit_1), the gates of the array's decode and WE_N, port and timing-repair buffers, and the clock tree. Their area is 4,330.97 um2 in a core of 14,061.6 um2 (31 rows of 3.78 um by 120 um), a utilisation of 30.8 %. The detailed router ended with no violation after five iterations (117, 41, 38, 5 and 0 violations), and the sign-off's routed check of the same commit passed DRC and LVS. The flow's own timing report, with the typical Liberty of both libraries, gives a worst setup slack of 7.24 ns. The sign-off does not judge the block's timing.

`tests/block_sim.sh` runs the testbench `tests/block_tb.v` in Icarus Verilog on a netlist with the library's Verilog models and the kit's. It first shifts a pattern through the whole chain, then writes the four words with distinct data through the update register and the write pulse, reads each back through RBL, writes their complements and reads them again. It checks that an update without the pulse writes nothing, scans in all 512 combinations of A, B and the carry in, captures, and compares every sum, carry and comparator output with the arithmetic and RBL with the word read. Last, it reads every word again after these shifts. A wrong bit, an X, a netlist that is missing or does not compile, or a missing kit model fails it. `make block` runs it on the routed netlist, and `make test` also synthesises the block alone (`make block-synth`) and runs it on the synthesised netlist.

## 6 Repository

The layout of the repository is listed in the following table.

| Path              | Content                                                  |
|-------------------|----------------------------------------------------------|
| `src/`            | C++ sources of `sumcell`                                 |
| `cells/`          | CDL schematics                                           |
| `rules/`          | rule-table writer and the generated table                |
| `lef/`, `lib/`, `verilog/` | committed views, rebuilt and compared by the sign-off |
| `benches/`        | ngspice decks run by `signoff`                           |
| `block/`          | OpenROAD-flow-scripts design of the routed block         |
| `signoff/`        | configuration, locked limits, pending list               |
| `tests/`          | unit tests, read-back test, own checks, own inputs (`cases`), captured tool outputs (`fixtures`), fault patches (`faults`) |
| `doc/`            | design notes, datasheets, design review table            |
