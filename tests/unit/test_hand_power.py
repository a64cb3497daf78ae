# ==========================================================================
# test_hand_power.py  tests of the hand estimate of the sweep power
# ==========================================================================

import math
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import hand_power  # noqa: E402
from hand_power import HandError  # noqa: E402

CASES = Path(__file__).resolve().parents[1] / "cases"
HAND_UW = hand_power.hand_power(hand_power.NODES, 120.0)


def write_values(folder, value, unit="uW", where=hand_power.WHERE, extra=""):
    path = folder / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    f"xnx_sweep_delay,{where},340.661,ps,layout\n"
                    f"xnx_sweep_power,typ_1p20V_25C vdd=0.6,0.183,uW,layout\n"
                    f"xnx_sweep_power,{where},{value},{unit},layout\n" + extra)
    return path


def inputs(folder):
    shutil.copy(CASES / "hand_power_sweep.sp", folder / "sweep.sp")
    shutil.copy(CASES / "hand_power_extracted.spice", folder / "extracted.spice")
    shutil.copy(hand_power.SCHEMATIC, folder / "cell.cdl")
    return folder


def run(folder, value=None):
    if value is not None:
        write_values(folder, value)
    return hand_power.main(["--values", str(folder / "values.csv"), "--deck", str(folder / "sweep.sp"),
                            "--schematic", str(folder / "cell.cdl"), "--extracted", str(folder / "extracted.spice")])


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


# --------------------------------------------------------------------------
# Hand table
# --------------------------------------------------------------------------

@pytest.mark.parametrize("node", hand_power.NODES, ids=lambda node: node.name)
def test_written_table_follows_the_device_table(node):
    gate, junction, channel = hand_power.from_devices(node.name)
    assert node.gate == pytest.approx(gate, abs=6e-4)
    assert node.junction == pytest.approx(junction, abs=6e-4)
    assert node.channel == pytest.approx(channel, abs=6e-4)


def test_device_table_matches_the_schematic():
    assert hand_power.stale_devices(hand_power.schematic_devices(hand_power.SCHEMATIC)) == []


def test_rises_match_the_bench_sequence():
    a, b, first, last, window = hand_power.sequence(hand_power.DECK)
    assert (first, last, window) == (1, 13, pytest.approx(120.0))
    assert hand_power.stale_rises(hand_power.rises(a, b, first, last)) == []


# 185.74 fJ over the six nodes' rises (33.89 + 17.16 + 46.74 + 43.95 + 20.95 + 23.05, C V^2 at 1.2 V)
# in the 120 ns window
def test_hand_figure():
    assert HAND_UW == pytest.approx(1.777, abs=5e-4)


def test_junction_swing_at_zero_grading_is_the_zero_bias_value():
    assert hand_power.swing((0.5, 0.7, 0.0)) == pytest.approx(0.5)


# --------------------------------------------------------------------------
# Tolerance
# --------------------------------------------------------------------------

@pytest.mark.parametrize("ratio, met", [
    (1.4999, True),
    (1.5001, False),
    (1 / 1.4999, True),
    (1 / 1.5001, False),
    (2.0, False),
    (0.5, False),
])
def test_agreement_edges(ratio, met):
    assert hand_power.agree(HAND_UW * ratio, HAND_UW)[1] is met


@pytest.mark.parametrize("ratio, status", [
    (1.293, 0),
    (1.499, 0),
    (1.501, 1),
    (1 / 1.499, 0),
    (1 / 1.501, 1),
])
def test_run_at_the_edges(tmp_path, ratio, status, capsys):
    assert run(inputs(tmp_path), HAND_UW * ratio) == status
    out = capsys.readouterr().out
    assert f"ratio      {ratio:.3f}" in out
    assert out.rstrip().endswith("ok" if status == 0 else "MISMATCH")


# --------------------------------------------------------------------------
# Reported figure
# --------------------------------------------------------------------------

def test_missing_values_fail(tmp_path):
    assert run(inputs(tmp_path)) == 2


@pytest.mark.parametrize("value", ["", "n/a", "nan", "inf", "-2.05", "0", "2.05.1"])
def test_garbled_value_fails(tmp_path, value):
    assert run(inputs(tmp_path), value) == 2


def test_wrong_unit_fails(tmp_path):
    inputs(tmp_path)
    write_values(tmp_path, 2.05, unit="mW")
    assert run(tmp_path) == 2


def test_missing_point_fails(tmp_path):
    inputs(tmp_path)
    write_values(tmp_path, 2.05, where="typ_1p20V_25C vdd=1.1")
    assert run(tmp_path) == 2


def test_repeated_point_fails(tmp_path):
    inputs(tmp_path)
    write_values(tmp_path, 2.05, extra=f"xnx_sweep_power,{hand_power.WHERE},2.05,uW,layout\n")
    assert run(tmp_path) == 2


def test_values_without_header_fail(tmp_path):
    inputs(tmp_path)
    (tmp_path / "values.csv").write_text(f"xnx_sweep_power,{hand_power.WHERE},2.05,uW,layout\n")
    assert run(tmp_path) == 2


def test_binary_values_fail(tmp_path):
    inputs(tmp_path)
    (tmp_path / "values.csv").write_bytes((CASES / "garbled.gds").read_bytes())
    assert run(tmp_path) == 2


# --------------------------------------------------------------------------
# Bench sequence
# --------------------------------------------------------------------------

def test_missing_deck_fails(tmp_path):
    inputs(tmp_path)
    (tmp_path / "sweep.sp").unlink()
    assert run(tmp_path, 2.05) == 2


@pytest.mark.parametrize("old, new", [
    ("compose seqb values", "compose seqc values"),
    ("mean(i(VDD)", "mean(i(VDRV)"),
    ("tstep = 10n", "tstep = ten"),
    ("0 1 0 0 0 1 1 0 1 1 0 1 0", "0 1 0 1 0 1 1 0 1 1 0 1 0"),
    ("0 0 0 1 0 1 0 1 0 1 1 1 0", "0 0 0 1 0 1 0 1 0 1 1 1 1"),
    ("13 * points", "14 * points"),
], ids=["no_sequence", "no_power_window", "garbled_step", "changed_sequence", "open_sequence",
        "window_beyond_sequence"])
def test_edited_deck_fails(tmp_path, old, new):
    inputs(tmp_path)
    edit(tmp_path / "sweep.sp", old, new)
    assert run(tmp_path, 2.05) == 2


# --------------------------------------------------------------------------
# Schematic
# --------------------------------------------------------------------------

def test_missing_schematic_fails(tmp_path):
    inputs(tmp_path)
    (tmp_path / "cell.cdl").unlink()
    assert run(tmp_path, 2.05) == 2


def test_resized_device_fails(tmp_path, capsys):
    inputs(tmp_path)
    edit(tmp_path / "cell.cdl", "w=300.00n", "w=350.00n")
    assert run(tmp_path, 2.05) == 2
    assert "MT5 is p 0.35 um in the schematic" in capsys.readouterr().err


def test_rewired_device_fails(tmp_path):
    inputs(tmp_path)
    edit(tmp_path / "cell.cdl", "MNX  X       xn_core", "MNX  X       x_core ")
    assert run(tmp_path, 2.05) == 2


def test_unparsed_device_fails(tmp_path):
    inputs(tmp_path)
    edit(tmp_path / "cell.cdl", "w=600.00n", "width=600.00n")
    assert run(tmp_path, 2.05) == 2


# --------------------------------------------------------------------------
# Extracted wiring
# --------------------------------------------------------------------------

def test_coupling_of_the_core_nodes_counts_twice():
    wiring = hand_power.extracted_wiring(CASES / "hand_power_extracted.spice")
    assert wiring["x_core"] == pytest.approx(2.70244 + 2 * 0.45378)
    assert hand_power.stale_wiring(wiring) == []


@pytest.mark.parametrize("scale, status", [(1.029, 0), (1.031, 2), (0.971, 0), (0.969, 2)])
def test_wiring_drift_edges(tmp_path, scale, status):
    inputs(tmp_path)
    edit(tmp_path / "extracted.spice", "Cw1 an VSS 1.957e-15", f"Cw1 an VSS {1.957e-15 * scale:.6e}")
    assert run(tmp_path, 2.05) == status


def test_missing_extraction_fails(tmp_path):
    inputs(tmp_path)
    (tmp_path / "extracted.spice").unlink()
    assert run(tmp_path, 2.05) == 2


def test_extraction_of_another_cell_fails(tmp_path):
    inputs(tmp_path)
    edit(tmp_path / "extracted.spice", ".subckt su_xnx2_1", ".subckt su_fa_1")
    assert run(tmp_path, 2.05) == 2


def test_garbled_capacitance_fails(tmp_path):
    inputs(tmp_path)
    edit(tmp_path / "extracted.spice", "4.5378e-16", "4.5378q-16")
    assert run(tmp_path, 2.05) == 2


def test_spice_numbers():
    assert hand_power.spice_number("10n", "test") == pytest.approx(1e-8)
    assert hand_power.spice_number("1120.00n", "test") == pytest.approx(1.12e-6)
    assert hand_power.spice_number("1.8592e-16", "test") == pytest.approx(1.8592e-16)
    assert hand_power.spice_number("2meg", "test") == pytest.approx(2e6)
    assert math.isclose(hand_power.spice_number("2.1f", "test"), 2.1e-15)
    with pytest.raises(HandError):
        hand_power.spice_number("ten", "test")
