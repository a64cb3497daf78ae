# ==========================================================================
# test_tristate_check.py  tests of the disable delay cross-check
# ==========================================================================

import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import tristate_check  # noqa: E402
from tristate_check import DisableError  # noqa: E402

CASES = Path(__file__).resolve().parents[1] / "cases"
LIBERTY = CASES / "tristate_check.lib"


def copy_liberty(folder, old=None, new=None):
    path = folder / "cell.lib"
    shutil.copy(LIBERTY, path)
    if old is not None:
        text = path.read_text()
        assert old in text
        path.write_text(text.replace(old, new))
    return path


def write_wave(path, rows):
    path.write_text("".join(" ".join(f"{value:.9e}" for value in row) + "\n" for row in rows))
    return path


def falling_wave(path, off_after_half, before=1e-4):
    # RE ramps down around EDGE; the current drops to 5 % at off_after_half past RE's 50 % point
    edge = tristate_check.EDGE
    rows = []
    for k in range(0, 2501):
        t = k * 1e-12
        re_volts = tristate_check.SUPPLY if t < edge - 15e-12 else 0.0 if t > edge + 15e-12 else \
            tristate_check.SUPPLY * (0.5 - (t - edge) / 31e-12)
        current = before if t < edge + off_after_half else 0.05 * before
        rows.append((t, re_volts, t, current))
    return write_wave(path, rows)


# --------------------------------------------------------------------------
# Comparison
# --------------------------------------------------------------------------

@pytest.mark.parametrize("liberty, met", [
    (0.0440, True),
    (0.0441, False),
    (0.0361, True),
    (0.0359, False),
    (0.0800, False),
])
def test_tolerance_limits_of_a_long_delay(liberty, met):
    assert tristate_check.agree(liberty, 0.0400) is met


@pytest.mark.parametrize("liberty, met", [(0.0089, True), (0.0091, False), (0.0031, True), (0.0029, False)])
def test_the_floor_of_a_short_delay(liberty, met):
    assert tristate_check.agree(liberty, 0.0060) is met


def test_tables_read_at_the_table_point():
    delays = tristate_check.liberty_delays(LIBERTY)
    assert delays == {"stored_0": pytest.approx(0.00926), "stored_1": pytest.approx(0.0420)}


def test_exchanged_edges_fail(tmp_path):
    path = copy_liberty(tmp_path, "cell_rise (delay_template)", "cell_swap (delay_template)")
    text = path.read_text().replace("cell_fall (delay_template)", "cell_rise (delay_template)")
    path.write_text(text.replace("cell_swap (delay_template)", "cell_fall (delay_template)"))
    delays = tristate_check.liberty_delays(path)
    assert not tristate_check.agree(delays["stored_0"], 0.00928)
    assert not tristate_check.agree(delays["stored_1"], 0.0420)


@pytest.mark.parametrize("old, new, message", [
    ("three_state_disable", "three_state_enable", "0 three_state_disable groups"),
    ("\"0.0186, 0.0966\"", "\"0.02, 0.0966\"", "not a grid point"),
    ("\"0.0420, 0.0420\"", "\"0.0420, x\"", "not a number"),
    ("cell (su_latbit_1)", "cell (nokit_latch)", "0 cells su_latbit_1"),
    ("related_pin : \"RE\";", "related_pin : \"RE\"", "expected ';'"),
])
def test_garbled_liberty_fails(tmp_path, old, new, message):
    with pytest.raises(DisableError, match=message):
        tristate_check.liberty_delays(copy_liberty(tmp_path, old, new))


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(DisableError):
        tristate_check.liberty_delays(tmp_path / "absent.lib")


# --------------------------------------------------------------------------
# Waveforms
# --------------------------------------------------------------------------

def test_delay_runs_from_half_supply_to_the_tenth_of_the_current(tmp_path):
    wave = tristate_check.read_wave(falling_wave(tmp_path / "wave.txt", 40e-12))
    assert tristate_check.delay_of(*wave) == pytest.approx(0.040, abs=2e-3)


def test_a_current_that_never_falls_fails(tmp_path):
    wave = tristate_check.read_wave(falling_wave(tmp_path / "wave.txt", 10e-9))
    with pytest.raises(DisableError, match="no fall below"):
        tristate_check.delay_of(*wave)


def test_no_current_before_the_edge_fails(tmp_path):
    wave = tristate_check.read_wave(falling_wave(tmp_path / "wave.txt", 40e-12, before=1e-8))
    with pytest.raises(DisableError, match="no current"):
        tristate_check.delay_of(*wave)


@pytest.mark.parametrize("text, message", [
    ("0 1.2 0\n", "3 fields"),
    ("0 1.2 0 x\n1e-12 1.2 0 1\n", "unparsed line"),
    ("0 1.2 0 nan\n1e-12 1.2 0 1\n", "not finite"),
    ("0 1.2 0 1\n", "fewer than two"),
])
def test_garbled_waveform_fails(tmp_path, text, message):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(DisableError, match=message):
        tristate_check.read_wave(path)


def test_netlist_without_the_cell_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt nokit_cell RBL D WE WE_N RE VDD VSS\n.ends\n")
    with pytest.raises(DisableError, match="0 definitions"):
        tristate_check.subcircuit_ports(path)
    path.write_text(".subckt su_latbit_1 RBL D WE RE VDD VSS\n.ends\n")
    with pytest.raises(DisableError, match="ports of"):
        tristate_check.subcircuit_ports(path)


# --------------------------------------------------------------------------
# Capacitance with the driver off
# --------------------------------------------------------------------------

@pytest.mark.parametrize("liberty, met", [(0.003079, True), (0.003081, False), (0.002521, True), (0.002519, False),
                                          (0.0056, False)])
def test_capacitance_tolerance_limits(liberty, met):
    assert tristate_check.agree_capacitance(liberty, 0.0028) is met


def test_capacitance_is_charge_over_swing_of_each_edge():
    output = "charge_up = -3.36e-15\ncharge_down = 3.48e-15\n"
    up, down = tristate_check.swing_capacitance(output, "run")
    assert up == pytest.approx(0.0028) and down == pytest.approx(0.0029)


@pytest.mark.parametrize("output, message", [
    ("charge_up = -3.36e-15\n", "charge_down printed 0 times"),
    ("charge_up = -3.36e-15\ncharge_up = -3.36e-15\ncharge_down = 3.4e-15\n", "charge_up printed 2 times"),
    ("charge_up = x\ncharge_down = 3.4e-15\n", "not a number"),
    ("charge_up = 3.36e-15\ncharge_down = 3.4e-15\n", "not positive"),
])
def test_garbled_swing_fails(output, message):
    with pytest.raises(DisableError, match=message):
        tristate_check.swing_capacitance(output, "run")


def test_liberty_capacitance_is_read_and_a_missing_one_fails(tmp_path):
    path = copy_liberty(tmp_path, "three_state : \"!RE\";",
                        "three_state : \"!RE\";\n      rise_capacitance : 0.0028;\n      fall_capacitance : 0.0029;")
    assert tristate_check.liberty_capacitance(path) == (pytest.approx(0.0028), pytest.approx(0.0029))
    with pytest.raises(DisableError, match="0 rise_capacitance attributes"):
        tristate_check.liberty_capacitance(LIBERTY)
