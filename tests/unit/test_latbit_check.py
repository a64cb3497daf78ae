# ==========================================================================
# test_latbit_check.py  tests of the su_latbit_1 figure check
# ==========================================================================

import json
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import latbit_check  # noqa: E402
from cross_check import CrossError  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
SUPPLY = 1.2
CYCLE = 4e-9
GRID = 10e-12
EDGE = 20e-12


# --------------------------------------------------------------------------
# Synthetic read waveform
# --------------------------------------------------------------------------

# Two reads of each bit on the bench's pattern: write 0 in cycle 0, reads in
# cycles 1 and 2, write 1 in cycle 3, reads in cycles 4 and 5.
WRITES = ((0.0, 2e-9, 0), (3 * CYCLE + 1e-9, 3 * CYCLE + 3e-9, 1))
READS = (1, 2, 4, 5)
FINISH = 6 * CYCLE


def ramp(instant, edges, initial):
    # level of a signal that moves linearly over EDGE from each (time, level)
    level = initial
    for start, target in edges:
        if instant >= start + EDGE:
            level = target
        elif instant > start:
            level += (target - level) * (instant - start) / EDGE
            break
        else:
            break
    return level


def triangle(instant, centre, depth, width=100e-12):
    return max(0.0, depth * (1 - abs(instant - centre) / width))


def synthetic_wave(dips=(), close_flip=None, rbl_short=0.0, precharge_short=0.0):
    """dips: (node, bit, cycle, depth in V) toward the other rail, at 1 ns into the cycle.
    close_flip: (node, cycle, level) held from 3.8 ns into the cycle to 0.5 ns into the next.
    rbl_short, precharge_short: how far RBL stops short of its rail, V."""
    we_edges = [(2e-9, 0.0), (WRITES[1][0], SUPPLY), (WRITES[1][1], 0.0)]
    d_edges = [(3 * CYCLE, SUPPLY)]
    re_edges, pre_edges = [], []
    for cycle in READS:
        pre_edges += [(cycle * CYCLE, SUPPLY), (cycle * CYCLE + 1.5e-9, 0.0)]
        re_edges += [(cycle * CYCLE + 2e-9, SUPPLY), (cycle * CYCLE + 3.5e-9, 0.0)]

    columns = {name: [] for name in ("time",) + latbit_check.VECTORS}
    steps = int(round(FINISH / GRID))
    for index in range(steps + 1):
        t = index * GRID
        bit = 0 if t < WRITES[1][0] + 0.5e-9 else 1
        cycle = int(t // CYCLE)
        offset = t - cycle * CYCLE
        qn = SUPPLY * (1 - bit)
        q = SUPPLY * bit
        for node, dip_bit, dip_cycle, depth in dips:
            if dip_bit == bit:
                shift = triangle(t, dip_cycle * CYCLE + 1e-9, depth)
                if node == "qn":
                    qn += shift if bit else -shift
                else:
                    q -= shift if bit else -shift
        held = (cycle == close_flip[1] and offset >= 3.8e-9) or (cycle == close_flip[1] + 1 and offset < 0.5e-9) \
            if close_flip else False
        if held:
            if close_flip[0] == "qn":
                qn = close_flip[2]
            else:
                q = close_flip[2]

        rbl = SUPPLY * bit
        if cycle in READS:
            if offset < 2.05e-9:
                rbl = SUPPLY * (1 - bit) + (precharge_short if bit else -precharge_short)
            else:
                rbl = SUPPLY * bit + (-rbl_short if bit else rbl_short)

        columns["time"].append(t)
        columns["v(vdd)"].append(SUPPLY)
        columns["v(d)"].append(ramp(t, d_edges, 0.0))
        columns["v(we)"].append(ramp(t, we_edges, SUPPLY))
        columns["v(re)"].append(ramp(t, re_edges, 0.0))
        columns["v(pre)"].append(ramp(t, pre_edges, 0.0))
        columns["v(rbl)"].append(rbl)
        columns["v(xdut.qn)"].append(qn)
        columns["v(xdut.q)"].append(q)
    return columns


def wave_text(columns):
    names = list(columns)
    lines = [" ".join(names)]
    lines += [" ".join(f"{columns[name][k]:.9e}" for name in names) for k in range(len(columns["time"]))]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def clean():
    return latbit_check.read_figures(synthetic_wave())


# --------------------------------------------------------------------------
# Waveform file
# --------------------------------------------------------------------------

def test_parse_wave_reads_columns():
    wave = latbit_check.parse_wave(wave_text(synthetic_wave()), "wave")
    assert wave["time"][1] == pytest.approx(GRID)
    assert wave["v(we)"][0] == pytest.approx(SUPPLY)


@pytest.mark.parametrize("edit, message", [
    (lambda text: "", "empty"),
    (lambda text: text.replace("time", "t", 1), "does not start with time"),
    (lambda text: text.replace("v(pre)", "v(pre_mid)", 1), r"no column for v\(pre\)"),
    (lambda text: text.replace("\n", "\n1.0\n", 2), "has 1 values"),
    (lambda text: re.sub(r"\n(\S+)", r"\n\1x", text, count=1), "not a number"),
    (lambda text: re.sub(r"\n(\S+)", "\nnan", text, count=1), "not a finite number"),
    (lambda text: "\n".join(text.splitlines()[:2]), "fewer than two"),
])
def test_garbled_wave_fails(edit, message):
    with pytest.raises(CrossError, match=message):
        latbit_check.parse_wave(edit(wave_text(synthetic_wave())), "wave")


def test_time_going_back_fails():
    lines = wave_text(synthetic_wave()).splitlines()
    lines[3], lines[4] = lines[4], lines[3]
    with pytest.raises(CrossError, match="does not increase"):
        latbit_check.parse_wave("\n".join(lines), "wave")


def test_crossings_in_each_sense():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 1.0, 1.0, 0.0, 0.4]
    assert latbit_check.crossings(time, values, 0.5, True) == [0.5]
    assert latbit_check.crossings(time, values, 0.5, False) == [2.5]


def test_departure_is_the_last_point_on_the_rail():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 0.005, 0.02, 0.6, 1.2]
    assert latbit_check.departure(time, values, 2.5, 0.012, True) == 1.0
    assert latbit_check.departure(time, values[::-1], 2.5, 1.188, False) == 0.0


def test_departure_never_on_the_rail_fails():
    with pytest.raises(CrossError, match="never lay below"):
        latbit_check.departure([0.0, 1.0], [0.5, 0.7], 1.0, 0.012, True)


def test_value_outside_the_waveform_fails():
    with pytest.raises(CrossError, match="outside"):
        latbit_check.value_at([0.0, 1.0], [0.0, 1.0], 1.5)


# --------------------------------------------------------------------------
# Read figures
# --------------------------------------------------------------------------

def test_clean_wave(clean):
    assert clean["reads"] == 4
    assert clean["read_flips"] == 0
    assert clean["read_disturb_pct"] == pytest.approx(0, abs=1e-9)
    assert clean["read_rbl_low_pct"] == pytest.approx(0, abs=1e-9)
    assert clean["read_rbl_high_pct"] == pytest.approx(100)
    assert clean["read_precharge_high_pct"] == pytest.approx(100)
    assert clean["read_precharge_low_pct"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("node", ["qn", "q"])
@pytest.mark.parametrize("bit", [0, 1])
def test_excursion_toward_the_other_rail(node, bit):
    figures = latbit_check.read_figures(synthetic_wave(dips=[(node, bit, READS[2 * bit], 0.06)]))
    assert figures["read_disturb_pct"] == pytest.approx(5.0, rel=1e-6)
    assert figures[f"read_disturb_{('zero', 'one')[bit]}_pct"] == pytest.approx(5.0, rel=1e-6)
    assert figures[f"read_disturb_{('one', 'zero')[bit]}_pct"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("order", [(0.06, 0.03), (0.03, 0.06)])
def test_worst_excursion_over_both_bits(order):
    zero, one = order
    figures = latbit_check.read_figures(synthetic_wave(dips=[("q", 0, 2, zero), ("qn", 1, 5, one)]))
    assert figures["read_disturb_zero_pct"] == pytest.approx(100 * zero / SUPPLY, rel=1e-6)
    assert figures["read_disturb_one_pct"] == pytest.approx(100 * one / SUPPLY, rel=1e-6)
    assert figures["read_disturb_pct"] == pytest.approx(100 * max(order) / SUPPLY, rel=1e-6)


@pytest.mark.parametrize("order", [(0.06, 0.03), (0.03, 0.06)])
def test_worst_excursion_over_both_nodes(order):
    qn, q = order
    figures = latbit_check.read_figures(synthetic_wave(dips=[("qn", 0, 1, qn), ("q", 0, 2, q)]))
    assert figures["read_disturb_pct"] == pytest.approx(100 * max(order) / SUPPLY, rel=1e-6)


def test_excursion_outside_the_reads_is_not_counted():
    # cycle 3 holds the write of the 1, between the two trains of reads
    figures = latbit_check.read_figures(synthetic_wave(dips=[("q", 0, 3, 0.3)]))
    assert figures["read_disturb_pct"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("node, cycle, level, flips", [
    ("qn", 2, SUPPLY / 2 + 0.001, 0),
    ("qn", 2, SUPPLY / 2 - 0.001, 1),
    ("q", 1, SUPPLY / 2 - 0.001, 0),
    ("q", 1, SUPPLY / 2 + 0.001, 1),
    ("qn", 5, SUPPLY / 2 - 0.001, 0),
    ("qn", 5, SUPPLY / 2 + 0.001, 1),
    ("q", 4, SUPPLY / 2 + 0.001, 0),
    ("q", 4, SUPPLY / 2 - 0.001, 1),
])
def test_flip_just_past_half_supply(node, cycle, level, flips):
    figures = latbit_check.read_figures(synthetic_wave(close_flip=(node, cycle, level)))
    assert figures["read_flips"] == flips


def test_rbl_short_of_its_rail():
    figures = latbit_check.read_figures(synthetic_wave(rbl_short=0.12, precharge_short=0.06))
    assert figures["read_rbl_low_pct"] == pytest.approx(10, rel=1e-6)
    assert figures["read_rbl_high_pct"] == pytest.approx(90, rel=1e-6)
    assert figures["read_rbl_miss_pct"] == pytest.approx(10, rel=1e-6)
    assert figures["read_precharge_high_pct"] == pytest.approx(95, rel=1e-6)
    assert figures["read_precharge_low_pct"] == pytest.approx(5, rel=1e-6)
    assert figures["read_precharge_miss_pct"] == pytest.approx(5, rel=1e-6)


def test_read_before_any_write_fails():
    wave = synthetic_wave()
    wave["v(we)"] = [0.0] * len(wave["time"])
    with pytest.raises(CrossError, match="0 writes"):
        latbit_check.read_figures(wave)


def test_reads_of_one_bit_only_fail():
    wave = synthetic_wave()
    wave["v(d)"] = [0.0] * len(wave["time"])
    with pytest.raises(CrossError, match="no read of a stored 1"):
        latbit_check.read_figures(wave)


def test_re_left_high_fails():
    wave = synthetic_wave()
    last = wave["time"][-1]
    wave["v(re)"] = [SUPPLY if t > last - 1e-9 else value for t, value in zip(wave["time"], wave["v(re)"])]
    with pytest.raises(CrossError, match="RE rises"):
        latbit_check.read_figures(wave)


def test_add_wrdata_after_the_one_tran(tmp_path):
    (tmp_path / "run.sp").write_text("* deck\n.control\ntran 5p $&finish\nlet a = 1\n.endc\n")
    latbit_check.add_wrdata(tmp_path)
    lines = (tmp_path / "run.sp").read_text().splitlines()
    assert lines[3:6] == ["set wr_singlescale", "set wr_vecnames",
                          f"wrdata read_wave.txt {' '.join(latbit_check.VECTORS)}"]


def test_two_tran_lines_fail(tmp_path):
    (tmp_path / "run.sp").write_text("* deck\n.control\ntran 5p 1n\ntran 5p 2n\n.endc\n")
    with pytest.raises(CrossError, match="2 tran lines"):
        latbit_check.add_wrdata(tmp_path)


# --------------------------------------------------------------------------
# Hand estimate
# --------------------------------------------------------------------------

NETLIST = """* cell
.subckt su_latbit_1 RBL D WE WE_N RE VDD VSS
X0 q qn VDD VDD sg13_lv_pmos ad=0.16p pd=1.8u as=96f ps=0.94u w=0.56u l=0.13u pre_layout=0
X1 q qn VSS VSS sg13_lv_nmos ad=0.16p pd=1.8u as=96f ps=0.94u w=0.42u l=0.13u pre_layout=0
X2 fp q VDD VDD sg13_lv_pmos w=0.42u l=0.13u
Cw0 RBL q 2.0e-16
Cw1 q VSS 1.0e-15
Cw2 qn RBL 1.0e-16
Cw3 qn VSS 1.0e-15
.ends
"""


def test_extracted_cell(tmp_path):
    (tmp_path / "cell.spice").write_text(NETLIST)
    devices, wiring = latbit_check.extracted_cell(tmp_path / "cell.spice")
    assert [device.name for device in devices] == ["X0", "X1", "X2"]
    assert devices[1].kind == "n" and devices[1].width == pytest.approx(0.42)
    assert wiring["q"] == pytest.approx({"RBL": 0.2, "VSS": 1.0})


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("su_latbit_1", "su_other_1"), "no subcircuit"),
    (lambda text: text.replace("sg13_lv_nmos", "sg13_hv_nmos"), "unparsed device"),
    (lambda text: text.replace("w=0.42u l", "l"), "unparsed device"),
    (lambda text: text.replace("2.0e-16", "2.0x-16"), "unparsed line"),
    (lambda text: text.replace("Cw3 qn VSS", "Cw3 qn"), "unparsed line"),
    (lambda text: text.replace("X2 fp", "R2 fp"), "unparsed line"),
])
def test_garbled_netlist_fails(tmp_path, edit, message):
    (tmp_path / "cell.spice").write_text(edit(NETLIST))
    with pytest.raises(CrossError, match=message):
        latbit_check.extracted_cell(tmp_path / "cell.spice")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CrossError, match="cell.spice"):
        latbit_check.extracted_cell(tmp_path / "cell.spice")


def test_hand_excursion_counts_gates_drains_and_wiring(tmp_path):
    (tmp_path / "cell.spice").write_text(NETLIST)
    devices, wiring = latbit_check.extracted_cell(tmp_path / "cell.spice")
    hand = latbit_check.hand_power
    total = (1.2 + hand.channel("p", 0.42) + 2 * hand.side("p", 0.42)
             + hand.junction("p", 0.56) + hand.side("p", 0.56) + hand.junction("n", 0.42) + hand.side("n", 0.42))
    assert latbit_check.node_capacitance(devices, wiring, "q") == pytest.approx(total)
    assert latbit_check.hand_excursion(devices, wiring, "q") == pytest.approx(100 * 0.2 / total)


def test_node_without_coupling_fails(tmp_path):
    (tmp_path / "cell.spice").write_text(NETLIST.replace("Cw0 RBL q", "Cw0 RE q"))
    devices, wiring = latbit_check.extracted_cell(tmp_path / "cell.spice")
    with pytest.raises(CrossError, match="to RBL"):
        latbit_check.hand_excursion(devices, wiring, "q")


@pytest.mark.parametrize("simulated, met", [
    (1.49, True), (1.51, False), (1 / 1.49, True), (1 / 1.51, False), (2.0, False), (0.5, False),
])
def test_hand_agreement_just_past_the_factor(simulated, met):
    assert latbit_check.hand_agree(simulated, 1.0)[1] is met


# --------------------------------------------------------------------------
# Kit comparison
# --------------------------------------------------------------------------

def deck_levels(text, source):
    # level of one ideal source in each step, from the PWL of the deck
    block = re.search(rf"^{source}\s.*?\)\s*$", text, re.M | re.S).group(0)
    start = re.search(r"pwl\(0\s+(\S+)", block).group(1)
    levels = [0 if start in ("0", "{data*vdd}") else 1]
    edges = {int(step): int(level == "{vdd}")
             for step, level in re.findall(r"\{(\d+)\*latch_step\+tedge\}\s+(\{vdd\}|0)", block)}
    for step in range(1, len(latbit_check.LATCH_D)):
        levels.append(edges.get(step, levels[-1]))
    return tuple(levels)


def test_sequence_follows_the_deck():
    text = (ROOT / "benches" / "kit_compare.sp").read_text()
    assert deck_levels(text, "VLD") == latbit_check.LATCH_D
    assert deck_levels(text, "VLWE") == latbit_check.LATCH_WE
    assert deck_levels(text, "VLRE") == latbit_check.LATCH_RE
    assert deck_levels(text, "VLWEN") == tuple(1 - level for level in latbit_check.LATCH_WE)
    outputs = re.search(r"compose seqout values ([01 ]+)", text).group(1).split()
    assert [int(level) for level in outputs] == latbit_check.latch_outputs()[:len(outputs)]


def test_latch_outputs_hold_while_closed():
    assert latbit_check.latch_outputs((1, 0, 0, 1), (1, 0, 1, 0)) == [1, 1, 0, 0]
    assert latbit_check.latch_outputs((0, 1), (0, 0), start=1) == [1, 1]


def results(latbit=(171e-12, 150e-12), dlhq=(174e-12, 183e-12), charges=(-26.6e-15, -66.2e-15), ends=None):
    found = {}
    outputs = latbit_check.latch_outputs()
    for cell, delays, charge in zip(("latbit", "dlhq"), (latbit, dlhq), charges):
        found[f"{cell}_delay_2"], found[f"{cell}_delay_3"] = delays
        found[f"{cell}_charge"] = charge
        for k in range(1, 11):
            found[f"{cell}_end_{k}"] = outputs[k] * SUPPLY
    found.update(ends or {})
    return found, outputs


def test_latch_measures_cover_both_latches():
    lines, _ = latbit_check.latch_measures()
    names = latbit_check.cross_check.measure_names(lines)
    for cell in ("latbit", "dlhq"):
        assert {f"{cell}_delay_2", f"{cell}_delay_3", f"{cell}_charge"} <= set(names)
        assert sum(name.startswith(f"{cell}_end_") for name in names) == 10
    rise = next(line for line in lines if " latbit_delay_2 " in line)
    assert "TRIG v(lat_d) VAL=0.6 RISE=1 TD=4.000000e-09" in rise and "TARG v(lat_rbl) VAL=0.6 RISE=1" in rise
    fall = next(line for line in lines if " dlhq_delay_3 " in line)
    assert "TRIG v(dlhq_d) VAL=0.6 FALL=1 TD=6.000000e-09" in fall and "TARG v(dlhq_q) VAL=0.6 FALL=1" in fall
    energy = next(line for line in lines if " latbit_charge " in line)
    assert "INTEG i(VLATBIT) FROM=1.000000e-08 TO=2.200000e-08" in energy


@pytest.mark.parametrize("latbit, dlhq", [
    ((171e-12, 150e-12), (174e-12, 183e-12)),
    ((150e-12, 171e-12), (183e-12, 174e-12)),
])
def test_latch_delay_is_the_worse_edge_in_either_order(latbit, dlhq):
    figures, ratios = latbit_check.latch_results(*results(latbit=latbit, dlhq=dlhq))
    assert figures["latbit"]["delay_ps"] == pytest.approx(171)
    assert figures["dlhq"]["delay_ps"] == pytest.approx(183)
    assert ratios["delay"] == pytest.approx(171 / 183)


def test_latch_energy_per_write():
    figures, ratios = latbit_check.latch_results(*results())
    assert figures["latbit"]["energy_fj"] == pytest.approx(1.2 * 26.6 / 2)
    assert ratios["energy"] == pytest.approx(26.6 / 66.2)


@pytest.mark.parametrize("level, misses", [(0.1199, 0), (0.1201, 1)])
def test_latch_end_level_just_past_tenth_of_supply(level, misses):
    figures, _ = latbit_check.latch_results(*results(ends={"dlhq_end_5": level}))
    assert figures["dlhq"]["errors"] == misses
    assert figures["latbit"]["errors"] == 0


def test_latch_without_end_levels_fails():
    found, outputs = results()
    found = {name: value for name, value in found.items() if not name.startswith("latbit_end_")}
    with pytest.raises(CrossError, match="no end level of latbit"):
        latbit_check.latch_results(found, outputs)


def test_non_positive_latch_energy_fails():
    with pytest.raises(CrossError, match="not positive"):
        latbit_check.latch_results(*results(charges=(26.6e-15, -66.2e-15)))


def test_latch_part_selects_the_latches(tmp_path):
    (tmp_path / "run.sp").write_text("* deck\n.param latch_step = 2n\n.param part       = 0\n")
    latbit_check.latch_part(tmp_path)
    assert ".param part = 1" in (tmp_path / "run.sp").read_text()


@pytest.mark.parametrize("text", [
    "* deck\n.param latch_step = 2n\n",
    "* deck\n.param part = 0\n",
    "* deck\n.param latch_step = 3n\n.param part = 0\n",
])
def test_latch_part_without_its_parameters_fails(tmp_path, text):
    (tmp_path / "run.sp").write_text(text)
    with pytest.raises(CrossError, match="part|latch_step"):
        latbit_check.latch_part(tmp_path)


def test_hold_measures_settle_with_gear():
    lines = latbit_check.hold_measures()
    assert lines[0] == ".option method=gear"
    assert lines[1].endswith(" 1.000000e-03 0 1.000000e-05")
    assert any("FIND par('-v(vlatbit)*i(VLATBIT)') AT=9.900000e-04" in line for line in lines)
    assert any("FIND par('-v(vdlhq)*i(VDLHQ)') AT=9.900000e-04" in line for line in lines)


# --------------------------------------------------------------------------
# Rows and main
# --------------------------------------------------------------------------

def test_rows_of_the_configuration_and_its_limits():
    rows = latbit_check.spec_rows()
    assert rows["latbit_read.read_disturb_pct"] == "latbit_read_disturb"
    assert rows["kit_compare.latbit_delay_ratio"] == "latbit_kit_delay"
    assert rows["kit_compare.xnx_delay_ratio"] == "xnx_kit_delay"
    for figure in latbit_check.ROW_FIGURES:
        assert f"latbit_read.{figure}" in rows


def test_garbled_configuration_fails(tmp_path):
    (tmp_path / "bad.toml").write_text("[[spec]\nname = 1\n")
    with pytest.raises(CrossError, match="bad.toml"):
        latbit_check.spec_rows(tmp_path / "bad.toml")


def test_bench_figure_of_an_own_row(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "report.json").write_text(json.dumps({"figures": {"spec.latbit_read_disturb": 6.6}}))
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n"
                                                  "latbit_read_disturb,typ_1p20V_25C,5.9,% of VDD,layout\n"
                                                  "latbit_read_disturb,slow_1p08V_125C,6.6,% of VDD,layout\n")
    rows = latbit_check.spec_rows()
    value = latbit_check.cross_check.bench_figure(tmp_path, "latbit_read.read_disturb_pct", "typ_1p20V_25C", rows)
    assert value == 5.9


@pytest.mark.parametrize("outcomes, status", [
    ((True, True), 0),
    ((True, False), 1),
    ((False, CrossError("no run")), 2),
])
def test_main_status(monkeypatch, tmp_path, capsys, outcomes, status):
    def check(outcome):
        def run(signoff, scratch):
            if isinstance(outcome, Exception):
                raise outcome
            return outcome
        return run
    monkeypatch.setattr(latbit_check, "CHECKS", tuple(check(outcome) for outcome in outcomes))
    assert latbit_check.main(["--signoff", str(tmp_path), "--scratch", str(tmp_path / "scratch")]) == status
    if status == 2:
        assert "no run" in capsys.readouterr().err


# --------------------------------------------------------------------------
# Stand-in
# --------------------------------------------------------------------------

LIMITS = {"latbit_read.read_flips": 0, "latbit_read.read_disturb_pct": 25, "latbit_read.read_rbl_miss_pct": 10}


def test_row_limits_of_the_read_rows():
    limits = latbit_check.row_limits()
    for figure, value in LIMITS.items():
        assert limits[figure] == value


@pytest.mark.parametrize("figures, passed", [
    ({"read_flips": 1, "read_disturb_pct": 25.01, "read_rbl_miss_pct": 10.01}, []),
    ({"read_flips": 0, "read_disturb_pct": 25.01, "read_rbl_miss_pct": 10.01}, ["read_flips"]),
    ({"read_flips": 1, "read_disturb_pct": 25.0, "read_rbl_miss_pct": 10.01}, ["read_disturb_pct"]),
    ({"read_flips": 1, "read_disturb_pct": 25.01, "read_rbl_miss_pct": 10.0}, ["read_rbl_miss_pct"]),
])
def test_stand_in_must_fail_every_row_just_past_its_limit(figures, passed):
    assert latbit_check.past_limits(figures, LIMITS) == passed


def test_stand_in_without_row_limit_fails():
    limits = {name: value for name, value in LIMITS.items() if "rbl" not in name}
    with pytest.raises(CrossError, match="no row limits read_rbl_miss_pct"):
        latbit_check.past_limits({"read_flips": 1, "read_disturb_pct": 30, "read_rbl_miss_pct": 50}, limits)


def test_stand_in_replaces_the_cell(tmp_path):
    (tmp_path / "cells.spice").write_text("* cells\n.subckt sg13g2_buf_1 X A VDD VSS\n.ends\n"
                                          ".subckt su_latbit_1 RBL D WE WE_N RE VDD VSS\nX0 a b c d e\n.ends\n")
    latbit_check.cross_check.replace_cell(tmp_path, latbit_check.STAND_IN, "su_latbit_1")
    text = (tmp_path / "cells.spice").read_text()
    assert f".include {latbit_check.STAND_IN}" in text and "sg13g2_buf_1" in text and "X0 a b" not in text
    assert ".subckt su_latbit_1 RBL D WE WE_N RE VDD VSS" in latbit_check.STAND_IN.read_text()
