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


# --------------------------------------------------------------------------
# Adder
# --------------------------------------------------------------------------

def ideal_adder_levels(vdd, prefix="", outputs=("s", "co")):
    levels = {}
    for k, triple in enumerate(cross_check.TRIPLES):
        wanted = cross_check.adder_outputs(triple)
        levels.update({f"{prefix}end_{node}_{k}": int(level) * vdd for node, level in zip(("a", "b", "ci"), triple)})
        levels.update({f"{prefix}end_{role}_{k}": wanted[role] * vdd for role in outputs})
    return levels


def test_adder_sequence_makes_every_transition_once():
    steps = list(zip(cross_check.TRIPLES, cross_check.TRIPLES[1:]))
    assert cross_check.TRIPLES[0] == "000"
    assert all(sum(x != y for x, y in zip(old, new)) == 1 for old, new in steps)
    assert len(set(steps)) == len(steps) == 24


@pytest.mark.parametrize("bench", ["fa_sweep", "kit_compare"])
def test_adder_benches_follow_the_sequence(bench):
    text = (cross_check.ROOT / "benches" / f"{bench}.sp").read_text()
    rows = [line.split() for line in text.splitlines() if line.startswith("compose seq")]
    triples = {words[1]: words[3:] for words in rows if len(words) == 3 + len(cross_check.TRIPLES)}
    assert ["".join(levels) for levels in zip(triples["seqa"], triples["seqb"], triples["seqc"])] == cross_check.TRIPLES


def test_adder_transitions_time_only_switching_outputs():
    found = list(cross_check.adder_transitions())
    assert len(found) == 24
    assert sum("co" in edges for _, _, _, edges in found) == 12
    assert all(edges["s"] != edges["sn"] for _, _, _, edges in found)
    first = found[0]
    assert first[:3] == (1, "b", True) and first[3] == {"s": True, "sn": False}
    carry = next(item for item in found if item[0] == 4)
    assert carry[:3] == (4, "b", True) and carry[3]["co"] is True


def test_adder_measures_cover_both_outputs():
    lines = cross_check.adder_measures(1.2, cross_check.ADDER_NODES)
    names = cross_check.measure_names(lines)
    assert len(names) == len(set(names)) == 5 * len(cross_check.TRIPLES) + 24 + 12 + 1
    assert "delay_co_4" in names and "delay_co_1" not in names and "delay_s_1" in names
    assert "par('-v(vdd)*i(VDD)')" in lines[-1] and "TO=2.500000e-07" in lines[-1]
    assert cross_check.transient(len(cross_check.TRIPLES)) == ".tran 5.000000e-12 2.500000e-07"


def test_paper_adder_measures_time_the_complement():
    lines = cross_check.adder_measures(1.2, cross_check.PAPER_ADDER_NODES, "paper_")
    names = cross_check.measure_names(lines)
    assert not [name for name in names if "_s_" in name]
    first = next(line for line in lines if " paper_delay_sn_1 " in line)
    assert "TRIG v(pb) VAL=0.6 RISE=1" in first and "TARG v(psn) VAL=0.6 FALL=1" in first
    carry = next(line for line in lines if " paper_delay_co_4 " in line)
    assert "TRIG v(pb) VAL=0.6 RISE=1" in carry and "TARG v(pco) VAL=0.6 RISE=1" in carry


@pytest.mark.parametrize("cell", ["fa", "adder"])
def test_kit_adder_measures(cell):
    nodes, supply, source = cross_check.KIT_ADDERS[cell]
    lines = cross_check.adder_measures(1.2, cross_check.KIT_ADDERS[cell], f"{cell}_")
    delays = [line for line in lines if f" {cell}_delay_" in line]
    assert len(delays) == 36
    assert all(f"TARG v({nodes['s']})" in line or f"TARG v({nodes['co']})" in line for line in delays)
    assert f"par('-v({supply})*i({source})')" in lines[-1]


def test_adder_end_levels_count_misses():
    vdd = 1.2
    levels = ideal_adder_levels(vdd)
    assert cross_check.adder_misses(levels, vdd) == 0
    stuck = dict(levels, **{f"end_s_{k}": 0.0 for k in range(len(cross_check.TRIPLES))})
    assert cross_check.adder_misses(stuck, vdd) == cross_check.ADDER_STUCK_ERRORS == 12
    with pytest.raises(CrossError, match="input ci"):
        cross_check.adder_misses(dict(levels, end_ci_7=0.0), vdd)


@pytest.mark.parametrize("role, k, high", [("s", 1, True), ("s", 2, False), ("co", 4, True), ("co", 3, False)])
def test_adder_miss_just_past_tenth_of_supply(role, k, high):
    vdd = 1.2
    levels = ideal_adder_levels(vdd)
    assert levels[f"end_{role}_{k}"] == high * vdd
    step = -1 if high else 1
    inside = dict(levels, **{f"end_{role}_{k}": levels[f"end_{role}_{k}"] + step * 0.0999 * vdd})
    past = dict(levels, **{f"end_{role}_{k}": levels[f"end_{role}_{k}"] + step * 0.1001 * vdd})
    assert cross_check.adder_misses(inside, vdd) == 0
    assert cross_check.adder_misses(past, vdd) == 1


def test_paper_adder_judges_the_complement():
    vdd = 1.2
    levels = ideal_adder_levels(vdd, "paper_", ("sn", "co"))
    assert cross_check.adder_misses(levels, vdd, "paper_", ("sn", "co")) == 0
    true_sum = ideal_adder_levels(vdd, "paper_", ("s", "co"))
    renamed = {name.replace("_end_s_", "_end_sn_"): value for name, value in true_sum.items()}
    assert cross_check.adder_misses(renamed, vdd, "paper_", ("sn", "co")) == len(cross_check.TRIPLES)


def test_adder_missing_level_fails():
    levels = ideal_adder_levels(1.2)
    del levels["end_co_24"]
    with pytest.raises(CrossError, match="no level end_co_24"):
        cross_check.adder_misses(levels, 1.2)


@pytest.mark.parametrize("order", [1, -1])
def test_adder_worst_delay_over_sum_and_carry(order):
    results = dict(list({"delay_s_1": 2e-10, "delay_co_4": 3e-10, "paper_delay_sn_1": 7e-10, "fa_delay_s_1": 4e-10,
                         "fa_delay_co_4": 1e-10, "adder_delay_co_4": 5e-10, "fa_power": 9e-6}.items())[::order])
    assert cross_check.worst_delay(results) == 3e-10
    assert cross_check.worst_delay(results, "paper_") == 7e-10
    assert cross_check.worst_delay(results, "fa_") == 4e-10
    assert cross_check.worst_delay(results, "adder_") == 5e-10


@pytest.mark.parametrize("fa, adder, delay_ratio", [(300e-12, 200e-12, 1.5), (200e-12, 300e-12, 2 / 3)])
def test_adder_ratios_in_both_orders(fa, adder, delay_ratio):
    ratios = cross_check.adder_ratios({"fa": fa, "adder": adder, "xnx": 1.0}, {"fa": 6.0, "adder": 4.0})
    assert ratios == pytest.approx((delay_ratio, 1.5))


@pytest.mark.parametrize("delays, energies", [
    ({"fa": 3.0, "adder": 0.0}, {"fa": 3.0, "adder": 1.0}),
    ({"fa": 3.0, "adder": 1.0}, {"fa": 3.0, "adder": -1.0}),
])
def test_non_positive_kit_adder_figures_fail(delays, energies):
    with pytest.raises(CrossError, match="not positive"):
        cross_check.adder_ratios(delays, energies)


def test_adder_figures_have_spec_rows():
    rows = cross_check.spec_rows(cross_check.ROOT / "signoff" / "sumcell.limits.toml")
    for figure in ("fa_sweep.errors", "fa_sweep.delay_ps", "fa_sweep.power_uw", "fa_sweep.pdp_fj",
                   "kit_compare.fa_delay_ratio", "kit_compare.fa_energy_ratio"):
        assert figure in rows


def test_adder_check_without_adder_figures_fails(tmp_path):
    signoff = write_signoff(tmp_path / "signoff", {"figures": {"spec.xnx_sweep_delay": 4698.79}})
    with pytest.raises(CrossError, match="no figure spec.fa_function"):
        cross_check.check_adder(signoff, tmp_path / "scratch")
    assert not (tmp_path / "scratch").exists()


def test_kit_check_without_adder_ratios_fails(tmp_path):
    values = VALUES + "xnx_kit_delay,typ_1p20V_25C,3.69067,,layout\nxnx_kit_energy,typ_1p20V_25C,1.70904,,layout\n"
    signoff = write_signoff(tmp_path / "signoff", {"figures": {"spec.xnx_kit_delay": 3.69067,
                                                              "spec.xnx_kit_energy": 1.70904}}, values)
    with pytest.raises(CrossError, match="no figure spec.fa_kit_delay"):
        cross_check.check_kit(signoff, tmp_path / "scratch")


def test_adder_bench_point_missing_fails(tmp_path):
    values = VALUES + "fa_sweep_delay,typ_1p20V_25C vdd=0.6,4270.28,ps,layout\n"
    signoff = write_signoff(tmp_path, {"figures": {"spec.fa_sweep_delay": 4270.28}}, values)
    assert cross_check.bench_figure(signoff, "fa_sweep.delay_ps", "typ_1p20V_25C vdd=0.6") == 4270.28
    with pytest.raises(CrossError, match="no value of fa_sweep.delay_ps"):
        cross_check.bench_figure(signoff, "fa_sweep.delay_ps", "typ_1p20V_25C vdd=1.2")


KIT_LOG = """fa_errors = 0
adder_errors = 0
fa_delay_ps = 355.458
adder_delay_ps = 241.624
fa_energy_fj = 564.016
adder_energy_fj = 531.594
"""


def test_logged_adder_figures(tmp_path):
    (tmp_path / "run.log").write_text(KIT_LOG)
    figures = cross_check.logged_figures(tmp_path, ["fa_delay_ps", "adder_delay_ps", "fa_energy_fj",
                                                    "adder_energy_fj"])
    ratios = cross_check.adder_ratios({cell: figures[f"{cell}_delay_ps"] for cell in ("fa", "adder")},
                                      {cell: figures[f"{cell}_energy_fj"] for cell in ("fa", "adder")})
    assert ratios == pytest.approx((355.458 / 241.624, 564.016 / 531.594))


@pytest.mark.parametrize("log, message", [
    (KIT_LOG.replace("adder_energy_fj = 531.594\n", ""), "no result for adder_energy_fj"),
    (KIT_LOG.replace("531.594", "531..594"), "not a number"),
    (KIT_LOG + "adder_energy_fj = 530.1\n", "more than once"),
])
def test_bad_adder_log_fails(tmp_path, log, message):
    (tmp_path / "run.log").write_text(log)
    with pytest.raises(CrossError, match=message):
        cross_check.logged_figures(tmp_path, ["fa_delay_ps", "adder_energy_fj"])


def test_stand_in_replaces_its_own_cell(tmp_path):
    cells = ("* The cells of bench kit_compare\n.subckt su_xnx2_1 X XN A B VDD VSS\nX0 a b c d e\n.ends su_xnx2_1\n"
             ".subckt su_fa_1 S CO A B CI VDD VSS\nX0 a b c d e\n.ends su_fa_1\n")
    (tmp_path / "cells.spice").write_text(cells)
    cross_check.replace_cell(tmp_path, "stand_in.sp", "su_fa_1")
    text = (tmp_path / "cells.spice").read_text()
    assert ".include stand_in.sp" in text and ".subckt su_xnx2_1" in text and "su_fa_1 S CO" not in text
    with pytest.raises(CrossError, match="0 definitions of su_fa_1"):
        cross_check.replace_cell(tmp_path, "stand_in.sp", "su_fa_1")


# --------------------------------------------------------------------------
# Checks together
# --------------------------------------------------------------------------

def agreeing(signoff, scratch):
    print("agreeing ok")
    return True


def differing(signoff, scratch):
    print("differing MISMATCH")
    return False


def unrunnable(signoff, scratch):
    print("unrunnable started")
    raise CrossError("no bench run (run.sp missing)")


@pytest.mark.parametrize("checks, status", [
    ((agreeing, agreeing), 0),
    ((agreeing, differing), 1),
    ((differing, agreeing), 1),
    ((unrunnable, agreeing), 2),
    ((agreeing, differing, unrunnable), 2),
])
def test_main_reports_every_check(monkeypatch, capsys, tmp_path, checks, status):
    monkeypatch.setattr(cross_check, "CHECKS", checks)
    assert cross_check.main(["--jobs", "1", "--signoff", str(tmp_path), "--scratch", str(tmp_path)]) == status
    captured = capsys.readouterr()
    lines = {agreeing: "agreeing ok", differing: "differing MISMATCH", unrunnable: "unrunnable started"}
    assert captured.out.splitlines() == [lines[check] for check in checks]
    assert ("unrunnable: no bench run" in captured.err) == (unrunnable in checks)


def test_main_refuses_no_jobs(tmp_path):
    with pytest.raises(SystemExit):
        cross_check.main(["--jobs", "0", "--signoff", str(tmp_path)])


def test_run_order_starts_the_longest_checks_and_keeps_the_rest():
    order = cross_check.run_order(cross_check.CHECKS)
    assert sorted(order, key=cross_check.CHECKS.index) == list(cross_check.CHECKS)
    assert order[:2] == [cross_check.check_kit_fixtures, cross_check.check_kit]
    assert cross_check.run_order((agreeing, differing)) == [agreeing, differing]
    assert cross_check.run_order((differing, cross_check.check_adder)) == [cross_check.check_adder, differing]


@pytest.mark.parametrize("checks, status", [
    ((agreeing, differing), 1),
    ((differing, agreeing), 1),
    ((agreeing, unrunnable), 2),
])
def test_main_in_a_pool_prints_in_check_order(monkeypatch, capsys, tmp_path, checks, status):
    monkeypatch.setattr(cross_check, "CHECKS", checks)
    assert cross_check.main(["--jobs", "2", "--signoff", str(tmp_path), "--scratch", str(tmp_path)]) == status
    lines = {agreeing: "agreeing ok", differing: "differing MISMATCH", unrunnable: "unrunnable started"}
    assert capsys.readouterr().out.splitlines() == [lines[check] for check in checks]
