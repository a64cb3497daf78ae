# ==========================================================================
# test_sta_check.py  tests of the OpenSTA delay check
# ==========================================================================

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import sta_check  # noqa: E402
from sta_check import Arc, CrossError, Timing  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
FIXTURES = ROOT / "tests" / "fixtures"
REPORT = (FIXTURES / "sta_report.txt").read_text()
BENCH = (ROOT / "benches" / "xnx_sweep.sp").read_text()
LOAD = 2.1e-15
WORST = Arc("A", 0, "X", "rise")


def edit(text, old, new, count=1):
    assert old in text
    return text.replace(old, new, count)


def block(text, arc):
    start = text.index(f"arc {arc.pin} {arc.side} {arc.output} {arc.edge}\n")
    end = text.index("arc ", start + 1)
    return start, end


def timings(values, rising=True, slew=20e-12):
    return {arc: Timing(value, rising, slew) for arc, value in values.items()}


# --------------------------------------------------------------------------
# Bench deck
# --------------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [
    ("20p", 20e-12), ("2.1f", 2.1e-15), ("2.1fF", 2.1e-15), ("1meg", 1e6), ("10n", 10e-9), ("1.5", 1.5),
    ("3e-12", 3e-12), (".5u", 0.5e-6),
])
def test_spice_number(text, value):
    assert sta_check.spice_number(text, "deck") == pytest.approx(value)


@pytest.mark.parametrize("text", ["{2*tedge}", "2..1p", "", "p20", "twenty"])
def test_garbled_spice_number_fails(text):
    with pytest.raises(CrossError, match="not a SPICE number"):
        sta_check.spice_number(text, "deck")


def test_bench_stimulus(tmp_path):
    (tmp_path / "run.sp").write_text(BENCH)
    edge, load = sta_check.deck_stimulus(tmp_path / "run.sp")
    assert edge == pytest.approx(20e-12)
    assert load == pytest.approx(LOAD)


def test_missing_deck_fails(tmp_path):
    with pytest.raises(CrossError, match="run.sp"):
        sta_check.deck_stimulus(tmp_path / "run.sp")


@pytest.mark.parametrize("old, new, message", [
    (".param tedge = 20p", ".param tedge = {2*tstep}", "not a SPICE number"),
    (".param tedge = 20p", "", "0 lines"),
    (".param tedge = 20p", ".param tedge = 20p\n.param tedge = 30p", "2 lines"),
    (".param tedge = 20p", ".param tedge = 0", "not positive"),
    ("CX     x   vss  2.1f", "", "0 lines 'CX"),
    ("CXN    xn  vss  2.1f", "", "0 lines 'CXN"),
    ("CX     x   vss  2.1f", "CX     x   vss  2.2f", "differ"),
    ("CXN    xn  vss  2.1f", "CXN    xn  vss  2.2f", "differ"),
    ("CX     x   vss  2.1f", "CX     x   vss  2,1f", "not a SPICE number"),
])
def test_bad_stimulus_fails(tmp_path, old, new, message):
    (tmp_path / "run.sp").write_text(edit(BENCH, old, new))
    with pytest.raises(CrossError, match=message):
        sta_check.deck_stimulus(tmp_path / "run.sp")


# --------------------------------------------------------------------------
# Bench re-run
# --------------------------------------------------------------------------

def measured(skip=()):
    results = {}
    for k, pin, rising, odd in sta_check.transitions():
        results[f"delay_x_{k}"] = 100 + k
        results[f"delay_xn_{k}"] = 200 + k
        results[f"slew_{k}"] = 20 + k
    return {name: value for name, value in results.items() if name not in skip}


def test_bench_arcs_cover_every_arc():
    delays = sta_check.bench_arcs(measured())
    assert sorted(delays) == sorted(sta_check.arcs())
    assert len(delays) == 16


def test_bench_arcs_follow_the_sequence():
    # step 1 takes 00 to 01, so B rises with A low and X rises, XN falls
    delays = sta_check.bench_arcs(measured())
    assert delays[Arc("B", 0, "X", "rise")] == Timing(101, True, 21)
    assert delays[Arc("B", 0, "XN", "fall")] == Timing(201, True, 21)
    # step 12 takes 11 to 00 in one step and times nothing, step 11 takes 10 to 11
    assert delays[Arc("B", 1, "X", "fall")] == Timing(111, True, 31)
    # step 4 takes 10 to 00, so A falls with B low and X falls
    assert delays[Arc("A", 0, "X", "fall")] == Timing(104, False, 24)


@pytest.mark.parametrize("name", ["delay_x_1", "delay_xn_11", "slew_4"])
def test_bench_arcs_missing_result_fails(name):
    with pytest.raises(CrossError, match="no result"):
        sta_check.bench_arcs(measured(skip=(name,)))


def test_slew_measures_time_20_to_80_percent():
    lines = sta_check.slew_measures(1.2)
    assert len(lines) == 8
    first = next(line for line in lines if " slew_1 " in line)
    assert "TRIG v(b) VAL=0.24 RISE=1" in first and "TARG v(b) VAL=0.96 RISE=1" in first
    fourth = next(line for line in lines if " slew_4 " in line)
    assert "TRIG v(a) VAL=0.96 FALL=1" in fourth and "TARG v(a) VAL=0.24 FALL=1" in fourth


# --------------------------------------------------------------------------
# Timing run
# --------------------------------------------------------------------------

def test_script_times_every_arc():
    script = sta_check.sta_script(["kit.lib", "own.lib"], "top.v", 12e-12, LOAD)
    assert "set_input_transition 0.012 [get_ports {in_a in_b}]" in script
    assert "set_load 0.0021 [get_ports {x xn}]" in script
    assert script.count("report_checks -unconstrained") == 16
    assert script.count("set_case_analysis") == script.count("unset_case_analysis") * 2 == 8
    assert "wire_load" not in script
    assert script.index("read_liberty {kit.lib}") < script.index("read_verilog {top.v}")


def test_netlist_drives_the_cell_from_buffers():
    text = sta_check.netlist()
    assert "sg13g2_buf_1 driver_a (.X(a), .A(in_a));" in text
    assert "su_xnx2_1 dut (.X(x), .XN(xn), .A(a), .B(b));" in text


def test_report_parses_every_arc():
    delays = sta_check.sta_arcs(REPORT, LOAD)
    assert len(delays) == 16
    assert delays[WORST].delay == pytest.approx(330.471e-12)
    assert delays[WORST].rising is True
    assert delays[WORST].slew == pytest.approx(22.597e-12)
    assert delays[Arc("A", 0, "X", "fall")].delay == pytest.approx(167.171e-12)
    assert delays[Arc("B", 1, "XN", "fall")] == Timing(pytest.approx(200.225e-12), False,
                                                       pytest.approx(21.473e-12))


def test_report_worst_arc():
    delays = sta_check.sta_arcs(REPORT, LOAD)
    assert sta_check.worst(delays) == WORST
    assert sta_check.edge_gap(delays, WORST) == pytest.approx(330.471 / 167.171 - 1)


def garbled_worst(old, new):
    start, end = block(REPORT, WORST)
    return REPORT[:start] + edit(REPORT[start:end], old, new) + REPORT[end:]


@pytest.mark.parametrize("text, message", [
    (garbled_worst("0.330471    0.383271", "0.33o471    0.383271"), "unparsed line"),
    (garbled_worst("^ dut/X (su_xnx2_1)", "v dut/X (su_xnx2_1)"), "output edge v"),
    (garbled_worst("0.002100    0.052530", "0.002400    0.052530"), "no wire load"),
    (garbled_worst("0.330471    0.383271", "0.330471    0.393271"), "do not add up"),
    (garbled_worst("Endpoint: x (output port)", "Endpoint: xn (output port)"), "path from"),
    (garbled_worst("dut/A (su_xnx2_1)", "dut/B (su_xnx2_1)"), "rows for su_xnx2_1 pin dut/A"),
    (garbled_worst("dut/X (su_xnx2_1)", "dut/X (sg13g2_buf_1)"), "rows for su_xnx2_1 pin dut/X"),
    (edit(REPORT, "arc B 1 XN fall", "arc B 1 XN rise"), "reported twice"),
    (edit(REPORT, "\ndone\n", "\n"), "ends before"),
    (edit(REPORT, "arc A 1 X fall", "arc A 1 X drop"), "no report for A->X fall"),
    ("Error: cannot read file kit.lib.\n" + REPORT, "cannot read"),
    ("Warning: su_xnx2_1.lib line 3, unknown attribute.\n" + REPORT, "unknown attribute"),
    ("", "ends before"),
])
def test_garbled_report_fails(text, message):
    with pytest.raises(CrossError, match=message):
        sta_check.sta_arcs(text, LOAD)


def test_report_without_path_fails():
    start, end = block(REPORT, WORST)
    text = REPORT[:start] + "arc A 0 X rise\nNo paths found.\n\n" + REPORT[end:]
    with pytest.raises(CrossError, match="no path found"):
        sta_check.sta_arcs(text, LOAD)


def test_report_missing_arc_fails():
    start, end = block(REPORT, WORST)
    with pytest.raises(CrossError, match="no report for A->X rise"):
        sta_check.sta_arcs(REPORT[:start] + REPORT[end:], LOAD)


def test_report_other_load_fails():
    with pytest.raises(CrossError, match="expected 0.0022 pF"):
        sta_check.sta_arcs(REPORT, 2.2e-15)


def test_missing_sta_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CrossError, match="sta is not on the PATH"):
        sta_check.run_sta([sta_check.LIBERTY], 12e-12, LOAD, tmp_path)


def test_missing_kit_liberty_fails(tmp_path):
    kit = sta_check.PDK_ROOT / "nokit" / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
    with pytest.raises(CrossError, match="no such Liberty file"):
        sta_check.run_sta([kit, sta_check.LIBERTY], 12e-12, LOAD, tmp_path)


def test_garbled_liberty_fails(tmp_path):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(sta_check.LIBERTY.read_text()[:4000])
    with pytest.raises(CrossError, match="sta exit status"):
        sta_check.run_sta([garbled], 12e-12, LOAD, tmp_path / "sta")


# --------------------------------------------------------------------------
# Comparison
# --------------------------------------------------------------------------

LIMIT = 1 + sta_check.TOLERANCE


@pytest.mark.parametrize("bench, sta, agree", [
    (100e-12, 100e-12 * LIMIT * 0.9999, True),
    (100e-12, 100e-12 * LIMIT * 1.0001, False),
    (100e-12, 100e-12 / LIMIT * 1.0001, True),
    (100e-12, 100e-12 / LIMIT * 0.9999, False),
    (100e-12, 200e-12, False),
    (100e-12, 50e-12, False),
    (330.471e-12, 167.171e-12, False),
])
def test_compare_in_both_orders(bench, sta, agree, capsys):
    assert sta_check.compare("delay", bench, sta) is agree
    assert sta_check.compare("delay", sta, bench) is agree
    lines = capsys.readouterr().out.splitlines()
    assert all(line.endswith("ok" if agree else "MISMATCH") for line in lines)
    assert f"ratio {sta / bench:6.4f}" in lines[0]


@pytest.mark.parametrize("bench, sta", [(0, 100e-12), (100e-12, -1e-12), (float("nan"), 100e-12)])
def test_non_positive_delay_fails(bench, sta):
    with pytest.raises(CrossError, match="not a positive number"):
        sta_check.compare("delay", bench, sta)


def test_tolerance_separates_the_worst_arc_edges():
    delays = sta_check.sta_arcs(REPORT, LOAD)
    assert sta_check.edge_gap(delays, WORST) > sta_check.TOLERANCE


@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_greatest(order):
    values = {Arc("A", 0, "X", "rise"): 330e-12, Arc("B", 1, "XN", "fall"): 340e-12, Arc("A", 1, "X", "fall"): 200e-12}
    delays = timings(dict(list(values.items())[::order]))
    assert sta_check.worst(delays) == Arc("B", 1, "XN", "fall")


def test_worst_of_nothing_fails():
    with pytest.raises(CrossError, match="no delays"):
        sta_check.worst({})


@pytest.mark.parametrize("rise, fall", [(330e-12, 167e-12), (167e-12, 330e-12)])
def test_edge_gap_in_both_orders(rise, fall):
    delays = timings({WORST: rise, sta_check.opposite(WORST): fall})
    assert sta_check.edge_gap(delays, WORST) == pytest.approx(330 / 167 - 1)
    assert sta_check.edge_gap(delays, sta_check.opposite(WORST)) == pytest.approx(330 / 167 - 1)


def full(value, worst_arc=None, worst_value=None, rising=True):
    delays = {arc: Timing(value, rising if arc == worst_arc else True, 20e-12) for arc in sta_check.arcs()}
    if worst_arc:
        delays[worst_arc] = Timing(worst_value, rising, 20e-12)
    return delays


def test_check_passes_agreeing_delays():
    bench = full(100e-12, WORST, 340e-12)
    sta = full(100e-12, WORST, 330e-12)
    assert sta_check.check(340e-12, bench, sta)


@pytest.mark.parametrize("reported, bench, sta", [
    # STA worst a factor of 2 low
    (340e-12, full(100e-12, WORST, 340e-12), full(100e-12, WORST, 170e-12)),
    # bench worst on an arc that STA finds fast, STA worst elsewhere
    (340e-12, full(100e-12, WORST, 340e-12), full(100e-12, Arc("B", 1, "XN", "fall"), 335e-12)),
    # the re-run misses the reported figure
    (400e-12, full(100e-12, WORST, 340e-12), full(100e-12, WORST, 340e-12)),
    # STA credits the worst arc to the other input edge
    (340e-12, full(100e-12, WORST, 340e-12), full(100e-12, WORST, 340e-12, rising=False)),
])
def test_check_fails_on_mismatch(reported, bench, sta):
    assert not sta_check.check(reported, bench, sta)


def test_fixture_check():
    bench = {arc: Timing(sta_check.FIXTURE_DELAYS[arc.output, arc.edge] * 1.01, True, 20e-12)
             for arc in sta_check.arcs()}
    assert sta_check.check_fixture(bench)
    swapped = dict(bench)
    swapped[WORST] = bench[sta_check.opposite(WORST)]
    assert not sta_check.check_fixture(swapped)


# --------------------------------------------------------------------------
# Whole check
# --------------------------------------------------------------------------

def test_missing_signoff_run_fails(tmp_path, capsys):
    assert sta_check.main(["--signoff", str(tmp_path / "signoff"), "--scratch", str(tmp_path / "scratch")]) == 2
    assert "sta_check:" in capsys.readouterr().err


def test_missing_figure_fails(tmp_path, capsys):
    signoff = tmp_path / "signoff"
    (signoff / "spec").mkdir(parents=True)
    (signoff / "report.json").write_text('{"figures": {"spec.xnx_sweep_delay": 340.7}}')
    (signoff / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n"
                                                 "xnx_sweep_delay,typ_1p20V_25C vdd=0.6,340.7,ps,layout\n")
    assert sta_check.main(["--signoff", str(signoff), "--scratch", str(tmp_path / "scratch")]) == 2
    assert "no value of xnx_sweep.delay_ps" in capsys.readouterr().err
