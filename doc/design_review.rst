======================
Design Review Findings
======================

1 Design
========

Two design reviews of SumCellTestChip Architecture found cases in which the
planned library, block or die would fail. Design Review of the Architecture
gives ten findings (DR-1 to DR-10) backed by ngspice runs on the kit's models,
and a second review found three more cases by reading the plan without
simulation. The project keeps this table so that every finding is listed with
its severity, its fix, the test or run that covers it and its status in this
repository. A status of built names the bench, fault or specification row that
covers the finding. A status of not built yet gives the key of the finding's
row in the pending list that CI prints.

2 Design Review of the Architecture
===================================

The first review examined the plan before any design work, and every fix in
the table below is now part of SumCellTestChip Architecture. The core nodes
that the plan calls x and xn are named x_core and xn_core in the schematic of
su_xnx2_1, because SPICE names are case-insensitive and the output pins are X
and XN.

The findings of the first review are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 7 8 25 25 17 18

   * - ID
     - Severity
     - Case
     - Fix
     - Covered by
     - Status
   * - DR-1
     - high
     - The first five cells need about 52 CPU minutes on the kit's 7 by 7
       grid, against a characterisation stage of 15 minutes.
     - Grids of 5 by 5 points with extra points at bends, in a 25 minute
       stage for all ten cells. The die's own signoff runs outside CI.
     - ``.ci/run`` printing each stage's minutes, measured again on two cores
       whenever cells are added.
     - Built for su_xnx2_1 and su_fa_1: 5 by 5 grids with points added at
       bends and the characterisation stage timed in ``.ci/run``. The two
       cells take 8.2 of the 25 minutes on two cores, so the ten cells may
       not fit (``plan:weakness:char_budget``). Die signoff not built yet
       (``plan:run:die_signoff``).
   * - DR-2
     - high
     - A VDD_CAM pad made from sg13g2_IOPadVdd joins the core VDD ring. The
       array's standby current is then lost in the core leakage.
     - VDD_CAM and an unloaded reference pad enter through
       sg13g2_IOPadAnalog. The reference measures the pad's own leakage.
     - Die LVS with VDD_CAM and VDD as distinct nets, and the pad leakage
       table of the die datasheet.
     - Not built yet (``plan:die:cam_standby``, ``plan:die:pad_frame``).
   * - DR-3
     - high
     - Five inverting su_xnx2_1 stages and a NAND2 enable make six inversions
       in the loop, and the ring settles instead of oscillating.
     - No gate sits in the loop. The first stage's B pin is the enable.
     - A die bench requiring both rings to toggle within a stated time after
       the enable rises.
     - Not built yet (``plan:die:ring_speed``, ``plan:bench:ring_toggle``).
   * - DR-4
     - high
     - With SLEEP_N low, gate current into SL and leakage into D bypass the
       footer. A row then reads 181 % of the cam_leak_bit limit at tt.
     - The periphery forces the standby state (SLEEP_N, PRE_N and WE low, D
       and SL high). The cam_leak benches print the core supply's share.
     - cam_leak, its independent second bench and the footer_on fault.
     - Not built yet (``plan:cell:su_cambit_1``, ``plan:cell:su_sleepn_4``,
       ``plan:cell:su_mlkeep_1``, ``plan:bench:cam_leak``,
       ``plan:bench:cam_leak_second``, ``plan:fault:footer_on``).
   * - DR-5
     - high
     - No SL value turns every pull-down off. A row precharged after a
       mismatch starts low and reports a miss on the next matching key.
     - Pull-downs return to a per-row ground MLG that su_mlkeep_1 opens while
       PRE_N is low. SL is set in precharge and evaluation starts when PRE_N
       rises.
     - cam_search at both corners with a key that mismatches every bit
       followed by a fully matching key.
     - Not built yet (``plan:bench:cam_search``).
   * - DR-6
     - high
     - The ML pull-down drain holds two contacts. Dropping one leaves ML
       connected and LVS still passes.
     - The ml_contact patch removes every contact from one bit's pull-down
       drain to ML, or the single Via1 to the ML trunk.
     - The ml_contact fault, which must fail lvs.
     - Not built yet (``plan:fault:ml_contact``).
   * - DR-7
     - high
     - Eight ML pins and su_mlkeep_1 on one net stop ORFS synthesis with
       conflicting drivers, and no routed database is made. RBL fails in the
       same way.
     - ML and RBL are inout three-state pins with their driver-off
       capacitance. Block synthesis runs early in CI.
     - Synthesis of the routed block and the routed check.
     - Not built yet (``plan:block:routed``).
   * - DR-8
     - medium
     - The X delay rises from 374 to 617 ps when the XN load goes from 2.1 to
       20 fF. Liberty indexes each output by its own load only.
     - Output inverters drive X and XN from the core nodes. The DC level rows
       probe x_core and xn_core.
     - The arcs check, and xnx_levels on the extracted cell.
     - Built. Fix in su_xnx2_1, probed by xnx_levels. The arcs check passes
       on the characterised Liberty of both corners, and it also simulates
       each output with the other output's load changed.
   * - DR-9
     - medium
     - An NMOS at L 0.26 um is stronger at 0.6 V than one at L 0.13 um.
       Feedback weakened by length latches wrong after input 00 to 01.
     - Feedback devices are weakened by width (NMOS 0.15 um, PMOS 0.30 um,
       all at L 0.13 um). xnx_function and fa_function bind from 0.6 to
       1.2 V at the typical corner.
     - xnx_function and fa_function, and the no_regeneration fault.
     - Built for su_xnx2_1 (row xnx_function with bench xnx_sweep, fault
       no_regeneration) and su_fa_1 (row fa_function with bench fa_sweep).
   * - DR-10
     - low
     - An outline area equal to the kit area (29.0304 um2 for su_xnx2_1)
       failed a limit rounded down to 29.03 um2.
     - The lock states 29.0304, 50.8032, 30.8448 and 45.36 um2 for 16, 28, 17
       and 25 sites.
     - The area rows xnx_area, fa_area, latbit_area and cambit_area.
     - Built for su_xnx2_1 (row xnx_area, whose figure signoff takes from
       the bounding box of every layer, so ``tests/area_check.py`` stands in
       under a ``tool:`` row ``sumcell:spec:xnx_area``). The other rows are
       not built yet
       (``sumcell:spec:fa_area``, ``sumcell:spec:latbit_area``,
       ``sumcell:spec:cambit_area``).

Besides the rows above, xnx_sweep prints the delay, power and PDP of the
reproduction study over the same supply range (SumCellTestChip Architecture,
section 7).

3 Second Review
===============

The second review read SumCellTestChip Architecture alone and ran no
simulation. Its cases concern the scan chain of the routed block and ring_speed
on the die (SumCellTestChip Architecture, sections 6 and 8) and the views of ML
(section 3.3). The fix column gives the fix that the review suggests. The
ring_restart fix returns the enable gate to the loop that DR-3 removed, and
keeps the loop oscillating with an even chain of inverters.

The cases of the second review are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 11 8 25 25 17 14

   * - ID
     - Severity
     - Case
     - Fix
     - Covered by
     - Status
   * - scan_update
     - high
     - Each shifted bit passes over row select, enable, D, SLEEP_N, SL and
       PRE_N of the latch array and CAM row. A shift can overwrite a word,
       drop the CAM data or raise PRE_N while SL still moves.
     - An update register between the chain and these inputs, and a separate
       word-line enable pulsed only while it is stable. PRE_N rises one update
       after SL.
     - A block bench that loads the next vector and shows the stored data
       unchanged.
     - Not built yet (``review:scan_update``).
   * - ring_restart
     - high
     - EN falling mid-lap turns the first stage from inverting to passing and
       launches a second edge that can circulate for many laps. A restart
       before it dies adds a third edge and about three times the frequency.
     - An even chain of su_xnx2_1 inverters with B high, closed by a kit
       NAND2 with EN as in carry_ring. EN stays low for at least one lap
       before a restart.
     - A die bench that drops EN mid-lap, requires a quiet loop within a
       stated time and then checks the restarted frequency.
     - Not built yet (``review:ring_restart``).
   * - ml_view
     - medium
     - The Liberty and Verilog views pull ML low on any mismatch and ignore
       MLG. Timing analysis therefore misses the path from PRE_N to MATCH.
     - ML is three-state unless the bit mismatches and MLG is low. The PRE_N
       to MATCH fall with one mismatching bit on a full row's load is
       characterised and published as an arc.
     - The characterised arc, and a cam_search case that captures MATCH before
       evaluation.
     - Not built yet (``review:ml_view``).

4 Third Review, the Layout Engine
=================================

The third review read the layout engine of SumCellTestChip Architecture,
section 4, against the kit's rule values, three kit cells and the ORFS platform
files. Its fixes are built into the layout engine (``src/place.cpp``,
``src/route.cpp`` and ``src/engine.cpp``), which draws su_xnx2_1 and su_fa_1
in place of the row engine that it replaced.
DR-19 and DR-20 were found while su_fa_1 was routed on the engine, after the
review.

The findings of the third review are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 7 8 25 25 17 18

   * - ID
     - Severity
     - Case
     - Fix
     - Covered by
     - Status
   * - DR-14
     - high
     - Cell Metal2 on a track beside a rail comes within 0.10 um of the Via1
       pad of the block's power grid.
     - Metal2 tracks of the grid keep the rule table's band (Mn_e from the
       rail, 0.46 um from the cell edge).
     - ``tracks_and_metal2_band_come_from_the_rule_table`` and
       ``engine_draws_an_inverter_the_same_way_twice_and_keeps_metal2_off_the_rails``.
     - Built; the routed block is not built (``plan:block:routed``).
   * - DR-15
     - high
     - A bare Via1 landing free of OBS has no room for the router's Metal2
       pad, and a fixed landing meets the platform's tracks in one site
       position of seven.
     - Pins are Metal1 spans that hold two Via1 landings in every placement
       and flip, with cell Metal2 kept off the router's pad along the pin.
     - ``pin_needs_two_landings_in_every_placement`` at 1105 nm, with its
       arithmetic in the test.
     - Built; not yet checked in a routed block (``plan:block:routed``).
   * - DR-16
     - high
     - At the kit's widths no Metal1 track fits beside the rails or between
       full contact straps.
     - One contact per terminal is required; the router places it on any
       track inside the finger and runs Metal1 over the rest of the
       diffusion.
     - The engine's inverter and NAND3 tests, and su_xnx2_1 with every PMOS
       at 1.12 um and every NMOS at 0.74 um in the resize sweep of the
       commit that replaced the row engine.
     - Built.
   * - DR-17
     - high
     - A device under 0.30 um gets no contact.
     - A dogbone pad of Activ on the row's first track, with the gate moved to
       Gat_d from the pad.
     - ``fold_draws_the_least_width_and_refuses_a_finger_under_it``, and
       su_xnx2_1 with every device at 0.15 um in the resize sweep.
     - Built.
   * - DR-18
     - medium
     - With the order fixed before routing, an added site cannot cure a cut
       crossed by more nets than it has tracks.
     - A failed order widens its gate sides by one Metal1 step where its
       nets met, up to 12 sites over its tightest width, and then the next
       ranked order takes over.
     - ``engine_routes_the_second_order_where_the_first_fails``.
     - Partly built: the failing cut's track supply is not given to the
       search as a bound (``plan:engine:retry_bound``).
   * - DR-19
     - high
     - Gate and diffusion columns one Metal1 pitch apart (0.34 um) make
       su_fa_1 32 sites before any routing room, over its 28-site row.
     - Columns start at the contact rule (0.255 um), and a side widens to
       the Metal1 pitch only where the route needs it. Shapes of one net
       closer than the spacing rule are joined by the edge that covers the
       gap, or kept apart as a notch.
     - ``router_closes_a_gap_by_the_edge_that_covers_it_and_refuses_a_notch``.
     - Built; su_fa_1 still needs 38 sites after the re-size (``spec:fa_area``).
   * - DR-20
     - medium
     - A net that routes past its own contact not yet joined leaves a notch
       there, and the contact can no longer be joined.
     - While a terminal with one contact is not joined, what would come
       too near that contact is closed to its net.
     - ``router_keeps_a_net_from_shutting_out_its_own_contact``.
     - Built.

5 Findings on the Built Cells
=============================

The following table lists a case found by simulation of a cell after it was
built.

.. list-table::
   :header-rows: 1
   :widths: 7 8 25 25 17 18

   * - ID
     - Severity
     - Case
     - Fix
     - Covered by
     - Status
   * - DR-21
     - medium
     - A WE_N that lags WE keeps MPW on, so D falling at the hold figure
       overwrites a stored 1.
     - The design notes and datasheet state that the figures hold while WE_N
       switches with WE.
     - ``latch_page`` (datasheet)
     - Built.
