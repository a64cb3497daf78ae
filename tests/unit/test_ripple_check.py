# ==========================================================================
# test_ripple_check.py  tests of the su_fa_1 carry chain check
# ==========================================================================

import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import ripple_check  # noqa: E402
from ripple_check import Chain, CrossError  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
FIXTURES = ROOT / "tests" / "fixtures"
LIBERTY = CASES / "ripple_check.lib"
LIBERTY_TEXT = LIBERTY.read_text()
REPORT = (FIXTURES / "ripple_sta_report.txt").read_text()

# chain delays of the stand-in Liberty, four stages of the A&!B arc
FIXTURE_RISE = 400e-12
FIXTURE_FALL = 280e-12

HEADER = """* run at tt, 1.2 V, 25 C
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.option seed=1
.temp 25
.param vdd=1.2
.include cells.spice
.param tstep = 10n
.include other.spice
.option klu
"""

NETLIST = """* su_fa_1, extracted by Magic
.subckt su_fa_1 A B CI CO S
+ VDD VSS
X0 an A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends su_fa_1
"""


def edit(text, old, new, count=1):
    assert old in text
    return text.replace(old, new, count)


def write_signoff(folder, header=HEADER):
    run = folder / "spec" / "xnx_sweep" / "typ_1p20V_25C_vdd_1.2"
    run.mkdir(parents=True)
    (run / "run.sp").write_text(header)
    return folder


def chains(rise, fall, step=0.25):
    return {edge: Chain(delay, tuple(delay * step * (bit + 1) for bit in range(4)))
            for edge, delay in (("rise", rise), ("fall", fall))}


def spice_output(rise=FIXTURE_RISE, fall=FIXTURE_FALL, slew=ripple_check.SLEW, high=1.2, low=0.0, skip=()):
    values = {"rise_slew": slew, "fall_slew": slew, "high_co3": high, "low_co3": low}
    for edge, delay in (("rise", rise), ("fall", fall)):
        for bit in range(4):
            values[f"{edge}_co{bit}"] = delay * (bit + 1) / 4
    return "".join(f"{name:<20}=  {value:.6e} targ=  1.0e-09 trig=  1.0e-09\n"
                   for name, value in values.items() if name not in skip)


def results(**options):
    names = ripple_check.measure_names(ripple_check.chain_measures(1.2))
    return ripple_check.printed(spice_output(**options), names, "run.sp")


# --------------------------------------------------------------------------
# Views
# --------------------------------------------------------------------------

def test_fixture_liberty_holds_the_arc():
    ripple_check.liberty_arc(LIBERTY)


@pytest.mark.parametrize("old, new, message", [
    ("cell (su_fa_1)", "cell (su_fa_2)", "no Liberty cell su_fa_1"),
    ('when : "A&!B"', 'when : "A&B"', "0 timing groups of CO from CI when A&!B"),
    ('when : "!A&B"', 'when : "A&!B"', "2 timing groups of CO from CI when A&!B"),
    ('related_pin : "CI";\n        sdf_cond : "(A == 1\'b1)', 'related_pin : "A";\n        sdf_cond : "(A == 1\'b1)',
     "0 timing groups"),
    ("timing_sense : positive_unate;", "timing_sense : negative_unate;", "negative_unate"),
    ("pin (CO)", "pin (C0)", "0 pins CO"),
    ('time_unit : "1ns"', 'time_unit : "1ps"', "time_unit"),
    ("nom_voltage : 1.2;", "nom_voltage : 1.08;", "nom_voltage"),
])
def test_bad_liberty_fails(tmp_path, old, new, message):
    (tmp_path / "cell.lib").write_text(edit(LIBERTY_TEXT, old, new))
    with pytest.raises(CrossError, match=message):
        ripple_check.liberty_arc(tmp_path / "cell.lib")


@pytest.mark.parametrize("text", [
    LIBERTY_TEXT[:3000], LIBERTY_TEXT.replace("timing_sense : positive_unate;", "timing_sense : positive_unate", 1),
    LIBERTY_TEXT + "}", "",
])
def test_garbled_liberty_fails(tmp_path, text):
    (tmp_path / "cell.lib").write_text(text)
    with pytest.raises(CrossError):
        ripple_check.liberty_arc(tmp_path / "cell.lib")


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(CrossError, match="cell.lib"):
        ripple_check.liberty_arc(tmp_path / "cell.lib")


def test_ports_in_netlist_order(tmp_path):
    (tmp_path / "cell.spice").write_text(NETLIST)
    assert ripple_check.subcircuit_ports(tmp_path / "cell.spice") == ["A", "B", "CI", "CO", "S", "VDD", "VSS"]


@pytest.mark.parametrize("text, message", [
    (NETLIST.replace("su_fa_1", "su_fa_2"), "0 definitions"),
    (NETLIST + NETLIST, "2 definitions"),
    (NETLIST.replace("+ VDD VSS", "+ VDD"), "ports of su_fa_1 are A B CI CO S VDD, expected"),
    (NETLIST.replace("A B CI", "A B C"), "expected S CO A B CI VDD VSS"),
    (NETLIST.replace("+ VDD VSS", "+ VDD VSS VSS"), "ports"),
])
def test_bad_netlist_fails(tmp_path, text, message):
    (tmp_path / "cell.spice").write_text(text)
    with pytest.raises(CrossError, match=message):
        ripple_check.subcircuit_ports(tmp_path / "cell.spice")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CrossError, match="cell.spice"):
        ripple_check.subcircuit_ports(tmp_path / "cell.spice")


def test_kit_header_takes_the_lines_before_the_cells(tmp_path):
    (tmp_path / "run.sp").write_text(HEADER)
    lines = ripple_check.kit_header(tmp_path / "run.sp")
    assert lines == HEADER.splitlines()[1:7]
    assert ".option klu" not in lines


@pytest.mark.parametrize("old, new, message", [
    ("cornerMOSlv.lib mos_tt", "cornerMOSlv.lib mos_ss", "cornerMOSlv.lib mos_tt"),
    (".temp 25", ".temp 125", "single line '.temp 25'"),
    (".temp 25", ".temp 25\n.temp 25", "single line '.temp 25'"),
    (".option seed=1\n", "", "no .option line"),
    (".include cells.spice", ".include cell.spice", "no line '.include cells.spice'"),
])
def test_bad_kit_header_fails(tmp_path, old, new, message):
    (tmp_path / "run.sp").write_text(edit(HEADER, old, new))
    with pytest.raises(CrossError, match=message):
        ripple_check.kit_header(tmp_path / "run.sp")


def test_missing_signoff_deck_fails(tmp_path):
    with pytest.raises(CrossError, match="run.sp"):
        ripple_check.kit_header(tmp_path / "run.sp")


# --------------------------------------------------------------------------
# Chain deck
# --------------------------------------------------------------------------

def test_deck_builds_the_chain_by_port_name():
    ports = ["A", "B", "CI", "CO", "S", "VDD", "VSS"]
    deck = ripple_check.chain_deck([".lib models.lib mos_tt", ".temp 25"], "/cells/su_fa_1.spice", ports)
    lines = deck.splitlines()
    assert lines[0].startswith("* ripple_check")
    assert lines[1:3] == [".lib models.lib mos_tt", ".temp 25"]
    assert '.include "/cells/su_fa_1.spice"' in lines
    assert "X0 vdd vss ci0 co0 s0 vdd vss su_fa_1" in lines
    assert "X3 vdd vss co2 co3 s3 vdd vss su_fa_1" in lines
    assert "CL co3 vss 2.34e-14" in lines
    assert "VCI ci0 0 pwl(0 0 1e-09 0 1.161e-09 {vdd} 1.1161e-08 {vdd} 1.1322e-08 0)" in lines
    assert lines[-1] == ".end"


def test_ramp_has_the_table_slew():
    assert ripple_check.ramp() == pytest.approx(0.161e-9)
    assert 0.6 * ripple_check.ramp(0.3294e-9) == pytest.approx(0.3294e-9)


def test_measures_time_every_stage():
    lines = ripple_check.chain_measures(1.2)
    assert lines[0] == ".tran 1e-12 2.1322e-08 0 2e-12"
    names = ripple_check.measure_names(lines)
    assert names == ["rise_slew", "rise_co0", "rise_co1", "rise_co2", "rise_co3",
                     "fall_slew", "fall_co0", "fall_co1", "fall_co2", "fall_co3", "high_co3", "low_co3"]
    slew = next(line for line in lines if " fall_slew " in line)
    assert "TRIG v(ci0) VAL=0.96 FALL=1 TD=1.1161e-08" in slew and "TARG v(ci0) VAL=0.24 FALL=1" in slew
    carry = next(line for line in lines if " rise_co3 " in line)
    assert "TRIG v(ci0) VAL=0.6 RISE=1 TD=1e-09" in carry and "TARG v(co3) VAL=0.6 RISE=1 TD=1e-09" in carry


def test_bench_chains():
    found = ripple_check.bench_chains(results())
    assert found["rise"].delay == pytest.approx(FIXTURE_RISE)
    assert found["fall"].arrivals == pytest.approx((70e-12, 140e-12, 210e-12, 280e-12))


@pytest.mark.parametrize("options, message", [
    ({"high": 1.2 * 0.949}, "after the rising edge"),
    ({"low": 1.2 * 0.051}, "at the end"),
    ({"slew": ripple_check.SLEW * 1.0101}, "rise slew"),
    ({"slew": ripple_check.SLEW * 0.9899}, "rise slew"),
])
def test_bad_bench_run_fails(options, message):
    with pytest.raises(CrossError, match=message):
        ripple_check.bench_chains(results(**options))


@pytest.mark.parametrize("options", [
    {"high": 1.2 * 0.951}, {"low": 1.2 * 0.049}, {"slew": ripple_check.SLEW * 1.0099},
    {"slew": ripple_check.SLEW * 0.9901},
])
def test_bench_run_within_limits(options):
    ripple_check.bench_chains(results(**options))


def test_arrivals_out_of_order_fail():
    values = results()
    values["fall_co2"] = values["fall_co1"]
    with pytest.raises(CrossError, match="fall arrivals"):
        ripple_check.bench_chains(values)


@pytest.mark.parametrize("output", [
    spice_output(skip=("rise_co3",)),
    spice_output(skip=("low_co3",)),
    spice_output().replace("rise_co2            =  ", "rise_co2            =  failed "),
    spice_output().replace("fall_slew", "fall slew"),
    "",
])
def test_missing_or_garbled_bench_result_fails(output):
    with pytest.raises(CrossError):
        names = ripple_check.measure_names(ripple_check.chain_measures(1.2))
        ripple_check.bench_chains(ripple_check.printed(output, names, "run.sp"))


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    (tmp_path / "cell.spice").write_text(NETLIST)
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(CrossError, match="ngspice is not on the PATH"):
        ripple_check.run_bench([".temp 25"], tmp_path / "cell.spice", tmp_path / "scratch")


# --------------------------------------------------------------------------
# Timing run
# --------------------------------------------------------------------------

def test_netlist_chains_the_carries():
    text = ripple_check.netlist()
    assert "su_fa_1 bit0 (.S(s0), .CO(co0), .A(a0), .B(b0), .CI(ci0));" in text
    assert "su_fa_1 bit3 (.S(s3), .CO(co3), .A(a3), .B(b3), .CI(co2));" in text
    assert "output co3;" in text and "wire co2;" in text and "wire co3;" not in text


def test_script_holds_a_and_b():
    script = ripple_check.sta_script("cell.lib", "top.v")
    assert "set_case_analysis 1 [get_ports {a0 a1 a2 a3}]" in script
    assert "set_case_analysis 0 [get_ports {b0 b1 b2 b3}]" in script
    assert "set_input_transition 0.0966 [get_ports ci0]" in script
    assert "set_load 0.0234 [get_ports co3]" in script
    assert "-rise_from [get_ports ci0] -to [get_ports co3]" in script
    assert "-fall_from [get_ports ci0] -to [get_ports co3]" in script
    assert "wire_load" not in script
    assert script.index("read_liberty {cell.lib}") < script.index("read_verilog {top.v}")
    assert script.index("set_case_analysis") < script.index("report_checks")


def test_report_parses_both_edges():
    found = ripple_check.sta_chains(REPORT)
    assert found["rise"].delay == pytest.approx(FIXTURE_RISE)
    assert found["fall"].delay == pytest.approx(FIXTURE_FALL)
    assert found["rise"].arrivals == pytest.approx((100e-12, 200e-12, 300e-12, 400e-12))


def block(text, edge):
    start = text.index(f"edge {edge}\n")
    end = text.index("\nedge ", start + 1) if edge == "rise" else text.index("\ndone\n")
    return start, end


def garbled_fall(old, new):
    start, end = block(REPORT, "fall")
    return REPORT[:start] + edit(REPORT[start:end], old, new) + REPORT[end:]


@pytest.mark.parametrize("text, message", [
    (garbled_fall("0.070000    0.140000", "0.07o000    0.140000"), "unparsed line"),
    (garbled_fall("v bit2/CO (su_fa_1)", "^ bit2/CO (su_fa_1)"), "edge \\^ at bit2/CO"),
    (garbled_fall("0.023400", "0.023500"), "expected 0.0234 pF"),
    (garbled_fall("0.096600    0.000000    0.000000 v ci0", "0.096700    0.000000    0.000000 v ci0"),
     "slew 0.096700 ns at ci0"),
    (garbled_fall("0.070000    0.210000", "0.070000    0.211000"), "do not add up"),
    (garbled_fall("Endpoint: co3 (output port)", "Endpoint: s3 (output port)"), "path from"),
    (garbled_fall("bit3/CO (su_fa_1)", "bit3/S (su_fa_1)"), "path through .* bit3/S"),
    (garbled_fall("bit1/CI (su_fa_1)", "bit1/CI (su_fa_2)"), "expected the carry chain"),
    (edit(REPORT, "edge fall", "edge rise"), "reported twice"),
    (edit(REPORT, "\ndone\n", "\n"), "ends before"),
    (edit(REPORT, "edge fall", "edge drop"), "no report for ci0 fall"),
    ("Error: cell.lib line 3, syntax error\n" + REPORT, "syntax error"),
    ("Warning: top.v line 9, module su_fa_1 not found.\n" + REPORT, "not found"),
    ("", "ends before"),
])
def test_garbled_report_fails(text, message):
    with pytest.raises(CrossError, match=message):
        ripple_check.sta_chains(text)


def test_report_without_path_fails():
    start, end = block(REPORT, "rise")
    text = REPORT[:start] + "edge rise\nNo paths found." + REPORT[end:]
    with pytest.raises(CrossError, match="no path found"):
        ripple_check.sta_chains(text)


def test_report_other_load_fails():
    with pytest.raises(CrossError, match="expected 0.03 pF"):
        ripple_check.sta_chains(REPORT, load=0.03e-12)


def test_sta_takes_the_held_arc(tmp_path):
    # The !A&B arc of the stand-in is twice as slow, so the sum shows which arc was used.
    found = ripple_check.run_sta(LIBERTY, tmp_path)
    assert found["rise"].delay == pytest.approx(FIXTURE_RISE)
    assert found["fall"].delay == pytest.approx(FIXTURE_FALL)


def test_missing_sta_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(CrossError, match="sta is not on the PATH"):
        ripple_check.run_sta(LIBERTY, tmp_path)


def test_sta_without_liberty_fails(tmp_path):
    with pytest.raises(CrossError, match="no such Liberty file"):
        ripple_check.run_sta(tmp_path / "cell.lib", tmp_path)


def test_sta_on_the_library_without_su_fa_1_fails(tmp_path):
    (tmp_path / "cell.lib").write_text(edit(LIBERTY_TEXT, "cell (su_fa_1)", "cell (su_xnx2_1)"))
    with pytest.raises(CrossError, match="no Liberty cell su_fa_1"):
        ripple_check.run_sta(tmp_path / "cell.lib", tmp_path / "sta")


# --------------------------------------------------------------------------
# Comparison
# --------------------------------------------------------------------------

LIMIT = 1 + ripple_check.TOLERANCE


@pytest.mark.parametrize("factor, agree", [
    (LIMIT * 0.9999, True), (LIMIT * 1.0001, False), (1 / LIMIT * 1.0001, True), (1 / LIMIT * 0.9999, False),
    (2.0, False), (0.5, False),
])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_check_tolerance_in_both_orders(factor, agree, edge, capsys):
    bench = chains(FIXTURE_RISE, FIXTURE_FALL)
    other = dict(bench)
    other[edge] = Chain(bench[edge].delay * factor, tuple(value * factor for value in bench[edge].arrivals))
    assert ripple_check.check(bench, other) is agree
    assert ripple_check.check(other, bench) is agree
    lines = [line for line in capsys.readouterr().out.splitlines() if line.startswith(f"ci0 {edge}")]
    assert len(lines) == 2 and all(line.endswith("ok" if agree else "MISMATCH") for line in lines)


def test_check_fails_on_swapped_edges():
    bench = chains(FIXTURE_RISE, FIXTURE_FALL)
    assert not ripple_check.check(bench, chains(FIXTURE_FALL, FIXTURE_RISE))


def test_check_prints_stages_and_ratio(capsys):
    assert ripple_check.check(chains(400e-12, 280e-12), chains(404e-12, 280e-12))
    out = capsys.readouterr().out
    assert re.search(r"^rise  co3\s+400\.00\s+404\.00\s+1\.0100$", out, re.M)
    assert "ngspice   400.00 ps  sta   404.00 ps  ratio 1.0100" in out
    assert "44.3 % apart" in out and "swapped edge would pass" not in out


@pytest.mark.parametrize("rise, fall", [(400e-12, 280e-12), (280e-12, 400e-12)])
def test_edge_gap_in_both_orders(rise, fall):
    assert ripple_check.edge_gap(chains(rise, fall)) == pytest.approx(400 / 280 - 1)


def test_close_edges_are_flagged(capsys):
    ripple_check.check(chains(400e-12, 410e-12), chains(400e-12, 410e-12))
    assert "2.5 % apart, tolerance 5 %, so a swapped edge would pass" in capsys.readouterr().out


@pytest.mark.parametrize("rise, fall", [(0, 280e-12), (400e-12, -1e-12), (float("nan"), 280e-12)])
def test_non_positive_delay_fails(rise, fall):
    with pytest.raises(CrossError):
        ripple_check.check(chains(rise, fall), chains(400e-12, 280e-12))


# --------------------------------------------------------------------------
# Whole check
# --------------------------------------------------------------------------

def arguments(tmp_path, liberty=LIBERTY):
    (tmp_path / "cell.spice").write_text(NETLIST)
    return ["--liberty", str(liberty), "--netlist", str(tmp_path / "cell.spice"),
            "--signoff", str(write_signoff(tmp_path / "signoff")), "--scratch", str(tmp_path / "scratch")]


def stand_in(monkeypatch, **options):
    def run(folder):
        assert (folder / "run.sp").is_file()
        return spice_output(**options)
    monkeypatch.setattr(ripple_check, "ngspice", run)


@pytest.mark.parametrize("options, status, verdict", [
    ({}, 0, "PASS"),
    ({"rise": FIXTURE_RISE * 1.04}, 0, "PASS"),
    ({"rise": FIXTURE_RISE * 1.06}, 1, "FAIL"),
    ({"fall": FIXTURE_FALL * 2}, 1, "FAIL"),
    ({"rise": FIXTURE_FALL, "fall": FIXTURE_RISE}, 1, "FAIL"),
])
def test_main_with_stand_in_runs(tmp_path, monkeypatch, capsys, options, status, verdict):
    stand_in(monkeypatch, **options)
    assert ripple_check.main(arguments(tmp_path)) == status
    out = capsys.readouterr().out
    assert out.splitlines()[-1] == f"ripple_check: {verdict}"
    assert "ci0 rise to co3" in out and "ci0 fall to co3" in out
    deck = (tmp_path / "scratch" / "ngspice" / "run.sp").read_text()
    assert ".lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt" in deck
    assert "X0 vdd vss ci0 co0 s0 vdd vss su_fa_1" in deck


@pytest.mark.parametrize("missing, message", [
    ("--liberty", "no such Liberty file"),
    ("--netlist", "no such netlist"),
    ("--signoff", "run.sp"),
])
def test_main_missing_input_fails(tmp_path, monkeypatch, capsys, missing, message):
    stand_in(monkeypatch)
    argv = arguments(tmp_path)
    argv[argv.index(missing) + 1] = str(tmp_path / "absent")
    assert ripple_check.main(argv) == 2
    captured = capsys.readouterr()
    assert message in captured.err
    assert captured.out.splitlines()[-1] == "ripple_check: FAIL"


def test_main_other_supply_deck_fails(tmp_path, monkeypatch, capsys):
    stand_in(monkeypatch)
    argv = arguments(tmp_path)
    deck = tmp_path / "signoff" / "spec" / "xnx_sweep" / "typ_1p20V_25C_vdd_1.2" / "run.sp"
    deck.write_text(edit(HEADER, ".param vdd=1.2", ".param vdd=1.1"))
    assert ripple_check.main(argv) == 2
    assert "no .param vdd=1.2" in capsys.readouterr().err


def test_main_liberty_without_su_fa_1_fails(tmp_path, monkeypatch, capsys):
    stand_in(monkeypatch)
    assert ripple_check.main(arguments(tmp_path, ROOT / "tests" / "cases" / "energy_check.lib")) == 2
    assert "no Liberty cell su_fa_1" in capsys.readouterr().err
