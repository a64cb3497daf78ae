# SumCellTestChip

SumCellTestChip is a small standard-cell library and test die for IHP SG13G2. Its cells are the dual-output feedback XOR/XNOR gate and the transmission-gate full adder of the low-power adder article ("Optimising power consumption and delay in full-adder design based on CMOS technology", sections 3 and 4), re-sized to sg13_lv devices at L 0.13 um and 1.2 V, together with latch-array and CAM bits built on the same XOR/XNOR, a footer sleep switch and the CAM periphery.

Every cell starts from a hand-written CDL schematic in `cells/`. The generator `sumcell` (C++17, standard library only) reads the schematic and the rule table `rules/sg13g2_rules.tsv`, which `rules/write_rules.py` writes from the kit's DRC deck, and draws the cell in the frame of sg13g2_stdcell. A cell's recipe gives only the order of its devices. The generator folds each device into the fingers that its row leaves room for, shares diffusion between neighbours and routes the nets in a channel of Metal1 tracks between the rows, so that a resize is an edit of the schematic and a rebuild. A recipe may name up to two nets that run in Metal2 over the rows instead, and may draw a cell as several rows side by side joined in Metal2, as su_fa_1 does. A width that cannot be drawn is refused with a message that names the device. It writes GDSII, a canonical polygon dump and the LEF abstract. The cells abut the kit's own cells and are judged by the kit's DRC and LVS through `signoff`.

## 1 Status

The generator, the rule table, the characteriser, su_xnx2_1 and su_fa_1 are built, each with its Liberty at both library corners, its Verilog model and its datasheet. su_fa_1 is 43 sites wide, over the 28 sites of its area row, which stays open in the pending list. The other cells, the routed block and the die are not built yet. Every item that is not built or not met is a row of `signoff/pending`, which CI prints. Some widths that the kit allows are still refused by the generator; they are listed there too. The design and sizing of su_xnx2_1 are described in the su_xnx2_1 Design Notes.

The grid engine of the architecture's section 4 (gate columns placed by search in `src/place.cpp`, a negotiated-congestion router on poly, Metal1 and Metal2 in `src/route.cpp`, and the drawing in `src/engine.cpp`) is built and unit-tested, but `sumcell build` still draws both cells with the row engine (`src/row.cpp`), because the grid engine does not yet route su_fa_1 in one row. The pending row `plan:engine:grid` gives the state.

## 2 Tools

The project needs the following tools on the machine. They are not installed by the project.

| Tool       | Use                                                        |
|------------|------------------------------------------------------------|
| signoff    | the sign-off: DRC, LVS, abutment, extraction, Liberty and arcs against ngspice, benches, faults |
| KLayout    | the kit's DRC deck, read-back of the GDS (Python module `klayout`) |
| Magic, Netgen | extraction and LVS inside `signoff`                      |
| ngspice    | benches and characterisation, with the kit's models (`PDK=ihp-sg13g2`) |
| OpenSTA (`sta`) | delay from the Liberty, compared with the bench         |
| g++ 12, make | the generator                                            |

The IHP SG13G2 kit must be installed under `$PDK_ROOT` (default `/opt/pdk`). Only a last line SIGNOFF PASS from `signoff run signoff/sumcell.toml` is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

Python packages from PyPI (gdstk and pytest, pinned in `requirements.txt`) are installed by `make venv` into `build/venv`, a virtual environment made from `$PYTHON_EXE` with its site packages, so that the kit's `klayout` module stays visible. `make test` runs this step when the environment is missing.

## 3 Use

The two set-up commands are listed in the following table.

| Command     | Result                                                                 |
|-------------|------------------------------------------------------------------------|
| `make`      | builds `sumcell`, writes `build/gds`, `build/dump` and `build/lef` for every cell, extracts the cells with `signoff extract` and characterises them into `build/lib` and `build/verilog` |
| `make test` | unit tests, GDS read-back, `signoff run signoff/sumcell.toml`, the second simulations of its bench and Liberty figures, the datasheet comparison and the skewed-corner probe |

The characteriser (`make char`) simulates the netlists that `signoff extract` writes to `build/extracted`, with the kit's corner models and the options and input ramp of the sign-off's arcs check. Each job is one cell, corner, input and side state, run as one single-threaded ngspice process in its own folder under `build/char`. The worker pool takes its size from the cores that the process may run on. The output functions are listed in `cells/functions.tsv`.

After a change to a schematic, a recipe or the characteriser, `make update-views` copies the rebuilt LEF, Liberty and Verilog into `lef/`, `lib/` and `verilog/`, where the sign-off compares them with the ones just built. The rule table is regenerated with `python3 rules/write_rules.py -o rules/sg13g2_rules.tsv`.

The datasheets in `doc/datasheets` are written by `make datasheet` from the committed Liberty, the schematic, a hand-written notes file beside each datasheet and the bench results of the last `signoff run`. `make test` writes them again into `build/datasheets` and compares them with the committed ones.

The die's own sign-off (`make die-signoff`) does not fit in the CI budget and runs outside CI. The die is not built yet.

## 4 Repository

The layout of the repository is listed in the following table.

| Path              | Content                                                  |
|-------------------|----------------------------------------------------------|
| `src/`            | C++ sources of `sumcell`                                 |
| `cells/`          | CDL schematics                                           |
| `rules/`          | rule-table writer and the generated table                |
| `lef/`, `lib/`, `verilog/` | committed views, rebuilt and compared by the sign-off |
| `benches/`        | ngspice decks run by `signoff`                           |
| `signoff/`        | configuration, locked limits, pending list               |
| `tests/`          | unit tests, read-back test, own checks, own inputs (`cases`), captured tool outputs (`fixtures`), fault patches (`faults`) |
| `doc/`            | design notes, datasheets, design review table            |
