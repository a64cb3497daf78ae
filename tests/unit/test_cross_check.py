# ==========================================================================
# test_cross_check.py  tests of the bench figure cross-check
# ==========================================================================

import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import cross_check  # noqa: E402
from cross_check import CrossError  # noqa: E402

VALUES = """row,where,value,unit,netlist
xnx_sweep_delay,typ_1p20V_25C vdd=0.6,4698.79,ps,layout
xnx_sweep_delay,typ_1p20V_25C vdd=1.2,355.394,ps,layout
"""


def write_signoff(folder, report, values=VALUES):
    (folder / "spec").mkdir(parents=True)
    (folder / "report.json").write_text(report if isinstance(report, str) else json.dumps(report))
    (folder / "spec" / "values.csv").write_text(values)
    return folder


# --------------------------------------------------------------------------
# Comparison
# --------------------------------------------------------------------------

@pytest.mark.parametrize("bench, cross, relative, absolute, agree", [
    (100, 102.99, 0.03, None, True),
    (100, 103.01, 0.03, None, False),
    (100, 97.09, 0.03, None, True),
    (100, 97.08, 0.03, None, False),
    (1, 1.00499, 0.005, None, True),
    (1, 1.00501, 0.005, None, False),
    (100, 100.0099, None, 0.01, True),
    (100, 100.0101, None, 0.01, False),
    (0, 0.0099, None, 0.01, True),
    (0, 0.0101, None, 0.01, False),
    (0, 0, None, 0, True),
    (0, 1, None, 0, False),
])
def test_compare_in_both_orders(bench, cross, relative, absolute, agree, capsys):
    assert cross_check.compare("figure", bench, cross, relative, absolute) is agree
    assert cross_check.compare("figure", cross, bench, relative, absolute) is agree
    lines = capsys.readouterr().out.splitlines()
    assert all(line.endswith("ok" if agree else "MISMATCH") for line in lines)


# --------------------------------------------------------------------------
# Reported figures
# --------------------------------------------------------------------------

def test_report_figure(tmp_path):
    (tmp_path / "report.json").write_text(json.dumps({"figures": {"spec.xnx_sweep_delay": 4698.79}}))
    assert cross_check.report_figure(tmp_path / "report.json", "xnx_sweep_delay") == 4698.79


def test_missing_report_fails(tmp_path):
    with pytest.raises(CrossError, match="report.json"):
        cross_check.report_figure(tmp_path / "report.json", "xnx_sweep_delay")


def test_report_without_figure_fails(tmp_path):
    (tmp_path / "report.json").write_text(json.dumps({"figures": {"spec.xnx_sweep_power": 0.46}}))
    with pytest.raises(CrossError, match="no figure spec.xnx_sweep_delay"):
        cross_check.report_figure(tmp_path / "report.json", "xnx_sweep_delay")


@pytest.mark.parametrize("value", ["4698.7x", "", None, True, "nan"])
def test_garbled_report_number_fails(tmp_path, value):
    (tmp_path / "report.json").write_text(json.dumps({"figures": {"spec.xnx_sweep_delay": value}}))
    with pytest.raises(CrossError, match="number"):
        cross_check.report_figure(tmp_path / "report.json", "xnx_sweep_delay")


def test_garbled_report_fails(tmp_path):
    (tmp_path / "report.json").write_text('{"figures": {"spec.xnx_sweep_delay": 4698.79')
    with pytest.raises(CrossError, match="unreadable"):
        cross_check.report_figure(tmp_path / "report.json", "xnx_sweep_delay")


def test_bench_figure_at_one_point(tmp_path):
    signoff = write_signoff(tmp_path, {"figures": {"spec.xnx_sweep_delay": 4698.79}})
    assert cross_check.bench_figure(signoff, "xnx_sweep.delay_ps", "typ_1p20V_25C vdd=1.2") == 355.394


def test_bench_figure_missing_point_fails(tmp_path):
    signoff = write_signoff(tmp_path, {"figures": {"spec.xnx_sweep_delay": 4698.79}})
    with pytest.raises(CrossError, match="no value"):
        cross_check.bench_figure(signoff, "xnx_sweep.delay_ps", "typ_1p20V_25C vdd=0.8")


def test_bench_figure_garbled_table_number_fails(tmp_path):
    signoff = write_signoff(tmp_path, {"figures": {"spec.xnx_sweep_delay": 4698.79}},
                            VALUES.replace("355.394", "355.3.94"))
    with pytest.raises(CrossError, match="not a number"):
        cross_check.bench_figure(signoff, "xnx_sweep.delay_ps", "typ_1p20V_25C vdd=1.2")


def test_bench_figure_report_outside_table_fails(tmp_path):
    signoff = write_signoff(tmp_path, {"figures": {"spec.xnx_sweep_delay": 4000}})
    with pytest.raises(CrossError, match="none of the table"):
        cross_check.bench_figure(signoff, "xnx_sweep.delay_ps", "typ_1p20V_25C vdd=1.2")


def test_unknown_figure_fails(tmp_path):
    signoff = write_signoff(tmp_path, {"figures": {}})
    with pytest.raises(CrossError, match="no spec row"):
        cross_check.bench_figure(signoff, "xnx_sweep.slew_ps", "typ_1p20V_25C vdd=1.2")


# --------------------------------------------------------------------------
# Simulator output
# --------------------------------------------------------------------------

def test_printed_results():
    output = "delay_x_1           =  3.553940e-10 targ=  1.03e-08 trig=  1.00e-08\nlow_pct = 23\n"
    assert cross_check.printed(output, ["delay_x_1", "low_pct"], "run.sp") == {"delay_x_1": 3.55394e-10,
                                                                                "low_pct": 23}


def test_failed_measure_fails():
    output = " .meas tran delay_x_1 trig v(b) val=0.6 rise=1 targ v(x) val=0.6 rise=1 failed!\n"
    with pytest.raises(CrossError, match="no result for delay_x_1"):
        cross_check.printed(output, ["delay_x_1"], "run.sp")


def test_garbled_result_fails():
    with pytest.raises(CrossError, match="not a number"):
        cross_check.printed("low_pct = 2.3e\n", ["low_pct"], "run.sp")


def test_operating_point_table():
    output = ("Index   v(x00.x_core)   v(x00.xn_core)\n"
              "--------------------------------------\n"
              "0\t1.044002e-07\t1.200000e+00\t\n")
    assert cross_check.operating_point(output, "run.sp") == {"v(x00.x_core)": 1.044002e-07,
                                                             "v(x00.xn_core)": 1.2}


def test_garbled_operating_point_fails():
    output = "Index   v(x00.x_core)   v(x00.xn_core)\n-----\n0\t1.044002e-07\n"
    with pytest.raises(CrossError, match="unparsed"):
        cross_check.operating_point(output, "run.sp")


# --------------------------------------------------------------------------
# Hand calculations
# --------------------------------------------------------------------------

def test_transitions_cover_every_arc():
    arcs = {(source, rising, odd) for _, source, rising, odd in cross_check.transitions()}
    assert len(arcs) == len(list(cross_check.transitions())) == 8


def test_core_levels_take_worst_pair():
    levels = {"v(vdd)": 1.2}
    for name, (x, xn) in {"x00": (0.02, 0.97), "x01": (0.71, 0.23), "x10": (0.88, 0.09), "x11": (0.15, 0.64)}.items():
        levels[f"v({name}.x_core)"] = 1.2 * x
        levels[f"v({name}.xn_core)"] = 1.2 * xn
    result = cross_check.core_levels(levels, ("x00", "x01", "x10", "x11"))
    assert result == pytest.approx(cross_check.LEVELS_FIXTURE)


def test_end_levels_count_misses():
    vdd = 1.2
    levels = {}
    for k, pair in enumerate(cross_check.PAIRS):
        odd = pair.count("1") == 1
        levels.update({f"end_a_{k}": int(pair[0]) * vdd, f"end_b_{k}": int(pair[1]) * vdd,
                       f"end_x_{k}": odd * vdd, f"end_xn_{k}": (not odd) * vdd})
    assert cross_check.sweep_misses(levels, vdd) == 0
    stuck = dict(levels, **{f"end_x_{k}": 0.0 for k in range(len(cross_check.PAIRS))})
    assert cross_check.sweep_misses(stuck, vdd) == cross_check.STUCK_ERRORS == 6
    with pytest.raises(CrossError, match="input a"):
        cross_check.sweep_misses(dict(levels, end_a_3=0.0), vdd)


# --------------------------------------------------------------------------
# Run logs
# --------------------------------------------------------------------------

LOG = """Circuit: * run at tt, 1.2 v, 25 c
xor_a                              8.18673e-08
paper_errors = 0
paper_delay_ps = 187.049
"""


def test_logged_figures(tmp_path):
    (tmp_path / "run.log").write_text(LOG)
    assert cross_check.logged_figures(tmp_path, ["paper_errors", "paper_delay_ps"]) == {"paper_errors": 0,
                                                                                         "paper_delay_ps": 187.049}


def test_missing_log_fails(tmp_path):
    with pytest.raises(CrossError, match="run.log"):
        cross_check.logged_figures(tmp_path, ["paper_delay_ps"])


def test_log_without_figure_fails(tmp_path):
    (tmp_path / "run.log").write_text(LOG)
    with pytest.raises(CrossError, match="no result for paper_power_uw"):
        cross_check.logged_figures(tmp_path, ["paper_delay_ps", "paper_power_uw"])


def test_garbled_log_figure_fails(tmp_path):
    (tmp_path / "run.log").write_text(LOG.replace("187.049", "187.0.49"))
    with pytest.raises(CrossError, match="not a number"):
        cross_check.logged_figures(tmp_path, ["paper_delay_ps"])


def test_figure_logged_twice_fails(tmp_path):
    (tmp_path / "run.log").write_text(LOG + "paper_delay_ps = 201.3\n")
    with pytest.raises(CrossError, match="more than once"):
        cross_check.logged_figures(tmp_path, ["paper_delay_ps"])


# --------------------------------------------------------------------------
# Measures
# --------------------------------------------------------------------------

def test_sweep_measures_cover_both_outputs():
    lines = cross_check.sweep_measures(1.2)
    names = cross_check.measure_names(lines)
    assert lines[0].startswith(".tran")
    assert len(names) == len(set(names)) == 4 * len(cross_check.PAIRS) + 2 * 8 + 1
    assert "power" in names and "delay_xn_1" in names
    assert "par('-v(vdd)*i(VDD)')" in lines[-1]


@pytest.mark.parametrize("cell, role, absent", [("xor", "x", "xn"), ("xnor", "xn", "x")])
def test_single_output_measures(cell, role, absent):
    nodes, supply, source = cross_check.KIT_CIRCUITS[cell]
    lines = cross_check.circuit_measures(1.2, cross_check.KIT_CIRCUITS[cell], f"{cell}_")
    names = cross_check.measure_names(lines)
    assert len([name for name in names if name.startswith(f"{cell}_delay_{role}_")]) == 8
    assert not [name for name in names if name.startswith(f"{cell}_delay_{absent}_")]
    assert not [name for name in names if name.startswith(f"{cell}_end_{absent}_")]
    delays = [line for line in lines if f" {cell}_delay_" in line]
    assert all(f"TARG v({nodes[role]})" in line for line in delays)
    assert all(f"TRIG v({nodes['a']})" in line or f"TRIG v({nodes['b']})" in line for line in delays)
    assert f"par('-v({supply})*i({source})')" in lines[-1]


def test_measures_time_the_output_edge():
    lines = cross_check.circuit_measures(1.2, cross_check.KIT_CIRCUITS["xor"], "xor_")
    first = next(line for line in lines if " xor_delay_x_1 " in line)
    assert "TRIG v(xor_b) VAL=0.6 RISE=1" in first and "TARG v(xor_x) VAL=0.6 RISE=1" in first
    lines = cross_check.circuit_measures(1.2, cross_check.KIT_CIRCUITS["xnor"], "xnor_")
    first = next(line for line in lines if " xnor_delay_xn_1 " in line)
    assert "TRIG v(xnor_b) VAL=0.6 RISE=1" in first and "TARG v(xnor_y) VAL=0.6 FALL=1" in first


# --------------------------------------------------------------------------
# Kit comparison
# --------------------------------------------------------------------------

@pytest.mark.parametrize("xor, xnor", [(100e-12, 80e-12), (80e-12, 100e-12)])
def test_kit_delay_ratio_takes_slower_kit_cell(xor, xnor):
    energies = {"xnx": 3.0, "xor": 1.0, "xnor": 2.0}
    delay_ratio, energy_ratio = cross_check.kit_ratios({"xnx": 300e-12, "xor": xor, "xnor": xnor}, energies)
    assert delay_ratio == pytest.approx(3.0)
    assert energy_ratio == pytest.approx(1.0)


def test_faster_kit_cell_is_a_mismatch():
    slower, _ = cross_check.kit_ratios({"xnx": 300.0, "xor": 100.0, "xnor": 90.0}, {"xnx": 1, "xor": 1, "xnor": 1})
    assert not cross_check.compare("ratio", 300.0 / 90.0, slower, relative=0.03)
    assert not cross_check.compare("ratio", 2 * slower, slower, relative=0.03)


@pytest.mark.parametrize("delays, energies", [
    ({"xnx": 3.0, "xor": 0.0, "xnor": 0.0}, {"xnx": 3.0, "xor": 1.0, "xnor": 2.0}),
    ({"xnx": 3.0, "xor": 1.0, "xnor": -2.0}, {"xnx": 3.0, "xor": -1.0, "xnor": 1.0}),
])
def test_non_positive_kit_figures_fail(delays, energies):
    with pytest.raises(CrossError, match="not positive"):
        cross_check.kit_ratios(delays, energies)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_delay_takes_greatest_of_its_own(order):
    results = dict(list({"xor_delay_x_1": 1e-10, "xor_delay_x_3": 2e-10, "xor_power": 5e-6,
                         "xnor_delay_xn_1": 5e-10, "delay_x_1": 4e-10, "paper_delay_x_1": 6e-10}.items())[::order])
    assert cross_check.worst_delay(results, "xor_") == 2e-10
    assert cross_check.worst_delay(results, "xnor_") == 5e-10
    assert cross_check.worst_delay(results) == 4e-10


def test_no_delay_fails():
    with pytest.raises(CrossError, match="no delay"):
        cross_check.worst_delay({"xor_power": 5e-6, "xnor_delay_xn_1": 5e-10}, "xor_")


def test_single_output_misses():
    vdd = 1.2
    levels = {}
    for k, pair in enumerate(cross_check.PAIRS):
        levels.update({f"xnor_end_a_{k}": int(pair[0]) * vdd, f"xnor_end_b_{k}": int(pair[1]) * vdd,
                       f"xnor_end_xn_{k}": vdd})
    assert cross_check.sweep_misses(levels, vdd, "xnor_", ["xn"]) == cross_check.STUCK_ERRORS
    with pytest.raises(CrossError, match="no level xnor_end_x_0"):
        cross_check.sweep_misses(levels, vdd, "xnor_", ["x", "xn"])
