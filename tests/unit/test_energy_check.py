# ==========================================================================
# test_energy_check.py  tests of the internal energy cross-check
# ==========================================================================

import re
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import energy_check  # noqa: E402
from energy_check import EVENTS, EnergyError  # noqa: E402

CASES = Path(__file__).resolve().parents[1] / "cases"
FIXTURES = Path(__file__).resolve().parents[1] / "fixtures"
LIBERTY = CASES / "energy_check.lib"
RUN_LOG = FIXTURES / "energy_check_ngspice.txt"
EVENT = {event.name: event for event in EVENTS}

NETLIST = """* stand-in cell
.subckt su_xnx2_1 X XN A B VDD VSS
R1 X VSS 1k
.ends su_xnx2_1
"""


def copy_liberty(folder):
    path = folder / "cell.lib"
    shutil.copy(LIBERTY, path)
    return path


def edit(path, old, new, count=1):
    text = path.read_text()
    assert text.count(old) >= count
    path.write_text(text.replace(old, new, count))


def run_values():
    return energy_check.results(RUN_LOG.read_text(), RUN_LOG)


# --------------------------------------------------------------------------
# Comparison
# --------------------------------------------------------------------------

@pytest.mark.parametrize("liberty, met", [
    (1.0999, True),
    (1.1001, False),
    (0.9001, True),
    (0.8999, False),
    (2.0, False),
    (0.5, False),
])
def test_tolerance_limits(liberty, met):
    ratio, agreed = energy_check.agree(liberty, 1.0)
    assert ratio == pytest.approx(liberty)
    assert agreed is met


@pytest.mark.parametrize("simulated", [0.0, -0.0274])
def test_energy_that_is_not_positive_fails(simulated):
    with pytest.raises(EnergyError):
        energy_check.agree(0.0274, simulated)


def test_split_tables_pass_and_doubled_tables_fail():
    simulated = energy_check.event_energy(EVENT["a_rise"], run_values()) * 1e12
    split = sum(energy_check.liberty_energies(LIBERTY)["a_rise"].values())
    assert energy_check.agree(split, simulated)[1]
    assert not energy_check.agree(2 * split, simulated)[1]


def test_each_output_holding_the_event_energy_fails(tmp_path):
    # every rise_power and fall_power entry of a_rise set to the whole event energy
    simulated = energy_check.event_energy(EVENT["a_rise"], run_values()) * 1e12
    path = copy_liberty(tmp_path)
    edit(path, "0.0137013", f"{simulated:.6g}", count=2)
    entries = energy_check.liberty_energies(path)["a_rise"]
    assert list(entries.values()) == pytest.approx([simulated, simulated], rel=1e-5)
    assert not energy_check.agree(sum(entries.values()), simulated)[1]


def test_main_reports_a_mismatch(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(energy_check, "liberty_energies",
                        lambda path: {event.name: {"X": 0.02, "XN": 0.02} for event in EVENTS})
    monkeypatch.setattr(energy_check, "prepare", lambda *arguments, **options: None)
    monkeypatch.setattr(energy_check, "simulate", lambda event, netlist, scratch: 0.02e-12)
    assert energy_check.main(["--scratch", str(tmp_path)]) == 1
    assert capsys.readouterr().out.count("MISMATCH") == len(EVENTS)


def test_main_passes_agreeing_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(energy_check, "liberty_energies",
                        lambda path: {event.name: {"X": 0.01, "XN": 0.01} for event in EVENTS})
    monkeypatch.setattr(energy_check, "prepare", lambda *arguments, **options: None)
    monkeypatch.setattr(energy_check, "simulate", lambda event, netlist, scratch: 0.0205e-12)
    assert energy_check.main(["--scratch", str(tmp_path)]) == 0
    assert "ratio 0.9756" in capsys.readouterr().out


# --------------------------------------------------------------------------
# Liberty
# --------------------------------------------------------------------------

def test_entries_at_the_grid_point():
    energies = energy_check.liberty_energies(LIBERTY)
    assert energies["a_rise"] == {"X rise_power": 0.0137013, "XN fall_power": 0.0137013}
    assert energies["a_fall"] == {"X fall_power": 0.0147657, "XN rise_power": 0.0147657}
    assert energies["b_rise"] == {"X fall_power": 0.0091878, "XN rise_power": 0.0091878}
    assert energies["b_fall"] == {"X rise_power": 0.0125922, "XN fall_power": 0.0125922}


@pytest.mark.parametrize("slew, load", [(0.1, 0.0234), (0.0966, 0.02), (0.0966 * (1 + 1e-6), 0.0234)])
def test_point_off_the_grid_fails(slew, load):
    with pytest.raises(EnergyError, match="not a grid point"):
        energy_check.liberty_energies(LIBERTY, slew=slew, load=load)


def test_committed_liberty_holds_the_grid_point():
    energies = energy_check.liberty_energies(energy_check.LIBERTY)
    assert set(energies) == set(EVENT)
    assert all(len(entries) == 2 for entries in energies.values())


@pytest.mark.parametrize("old, new", [
    ('"0.0137782, 0.0137013, 0.0137704"', '"0.0137782, 0.01370l3, 0.0137704"'),
    ('"0.0137782, 0.0137013, 0.0137704"', '"0.0137782, 0.0137013"'),
    ('"0.0137782, 0.0137013, 0.0137704"', '"0.0137782, nan, 0.0137704"'),
    ('index_1 ("0.0186, 0.0966");', 'index_1 ("0.0186, , 0.0966");'),
    ('related_pin : "B";', 'related_pin : "A";'),
    ('when : "!B";', 'when : "B";'),
    ('when : "B";', 'when : "!B";'),
    ('function : "!(A^B)";', 'function : "(A^B)";'),
    ("capacitive_load_unit (1,pf);", "capacitive_load_unit (1,ff);"),
    ('time_unit : "1ns";', 'time_unit : "1ps";'),
    ("nom_voltage : 1.2;", "nom_voltage : 1.08;"),
    ("cell (su_xnx2_1) {", "cell (su_xnx2_2) {"),
    ("pin (XN) {", "pin (XNB) {"),
    ("fall_power (energy_template) {", "fall_energy (energy_template) {"),
    ("area : 29.0304;", "area : 29.0304"),
    ("  }\n}\n", "  }\n"),
])
def test_garbled_liberty_fails(tmp_path, old, new):
    path = copy_liberty(tmp_path)
    edit(path, old, new)
    with pytest.raises(EnergyError):
        energy_check.liberty_energies(path)


def test_table_without_index_takes_the_template(tmp_path):
    path = copy_liberty(tmp_path)
    edit(path, 'index_2 ("0.001, 0.0234, 0.0648");\n  }', 'index_2 ("0.001, 0.02, 0.0648");\n  }')
    with pytest.raises(EnergyError, match="load 0.0234 is not a grid point"):
        energy_check.liberty_energies(path)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(EnergyError):
        energy_check.liberty_energies(tmp_path / "absent.lib")


def test_main_fails_on_a_missing_liberty(tmp_path):
    assert energy_check.main(["--liberty", str(tmp_path / "absent.lib"), "--scratch", str(tmp_path)]) == 2


# --------------------------------------------------------------------------
# Deck
# --------------------------------------------------------------------------

@pytest.mark.parametrize("event", EVENTS, ids=lambda event: event.name)
def test_deck_ramp_loads_and_held_input(event):
    text = energy_check.deck(event, Path("/cells/cell.spice"), list(energy_check.PORTS))
    swept, held = event.input.lower(), event.held.lower()
    ramp = re.search(rf"^v{swept} {swept} 0 pwl\(0 (\S+) (\S+) (\S+) (\S+) (\S+)\)$", text, re.M)
    assert ramp
    start, begin, _, end, final = (float(value) for value in ramp.groups())
    assert (start, final) == ((0.0, 1.2) if event.rising else (1.2, 0.0))
    assert 0.6 * (end - begin) == pytest.approx(0.0966e-9, rel=1e-6)
    assert re.search(rf"^v{held} {held} 0 dc {1.2 if event.held_level else 0}$", text, re.M)
    assert re.search(r"^cload_x x 0 2\.34e-14$", text, re.M)
    assert re.search(r"^cload_xn xn 0 2\.34e-14$", text, re.M)
    assert re.search(rf"^\.meas tran held_charge integ i\(v{held}\)", text, re.M)
    assert text.splitlines()[0].startswith("* su_xnx2_1 energy")


def test_ports_of_the_netlist(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(NETLIST)
    assert energy_check.subcircuit_ports(path) == ["X", "XN", "A", "B", "VDD", "VSS"]


@pytest.mark.parametrize("old, new", [
    (".subckt su_xnx2_1 X XN A B VDD VSS", ".subckt su_xnx2_1 X XN A B VDD"),
    (".subckt su_xnx2_1", ".subckt su_xor2_1"),
])
def test_netlist_without_the_cell_fails(tmp_path, old, new):
    path = tmp_path / "cell.spice"
    path.write_text(NETLIST.replace(old, new))
    with pytest.raises(EnergyError):
        energy_check.subcircuit_ports(path)


def test_spiceinit_without_osdi_fails(tmp_path):
    path = tmp_path / ".spiceinit"
    path.write_text("set ngbehavior=hsa\n*osdi psp103.osdi\n")
    with pytest.raises(EnergyError):
        energy_check.osdi_lines(path)


def test_missing_netlist_fails(tmp_path):
    assert energy_check.main(["--liberty", str(LIBERTY), "--netlist", str(tmp_path / "absent.spice"),
                              "--scratch", str(tmp_path)]) == 2


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(NETLIST)
    (tmp_path / "scratch").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(EnergyError, match="ngspice is not on the PATH"):
        energy_check.ngspice(tmp_path / "scratch", "a_rise", "* empty deck\n.end\n")


# --------------------------------------------------------------------------
# Simulation results
# --------------------------------------------------------------------------

def test_run_log_values():
    values = run_values()
    assert values["supply_charge"] == pytest.approx(-5.09277e-14)
    assert values["input_slew"] == pytest.approx(0.0966e-9)
    energy_check.check_run(EVENT["a_rise"], values, RUN_LOG)


def test_event_energy_of_the_run_log():
    values = run_values()
    drawn = 1.2 * 5.09277e-14
    middle = 100e-12 + 0.0966e-9 / 1.2
    leakage = 1.2 * (1.76803e-10 * middle + 1.87039e-10 * (5e-9 - middle))
    expected = drawn - leakage - 0.0234e-12 * 1.2 ** 2
    assert energy_check.event_energy(EVENT["a_rise"], values) == pytest.approx(expected, rel=1e-9)
    assert expected * 1e12 == pytest.approx(0.0274161, rel=1e-5)


def test_held_input_at_vdd_counts():
    values = dict(run_values(), held_charge=-1e-15, start_held=0.0, end_held=0.0)
    low = energy_check.event_energy(EVENT["b_fall"]._replace(held_level=0), values)
    high = energy_check.event_energy(EVENT["b_fall"], values)
    assert high - low == pytest.approx(1.2e-15)


@pytest.mark.parametrize("name", ["x_end", "supply_charge", "start_supply", "end_xn"])
def test_missing_result_fails(name):
    text = re.sub(rf"^{name}\s*=.*\n", "", RUN_LOG.read_text(), flags=re.M)
    with pytest.raises(EnergyError, match=name):
        energy_check.results(text, "run.log")


@pytest.mark.parametrize("name, value", [("supply_charge", "failed"), ("x_end", "1.2.0"), ("held_charge", "inf")])
def test_garbled_result_fails(name, value):
    text = re.sub(rf"^({name}\s*=\s*)\S+", rf"\g<1>{value}", RUN_LOG.read_text(), flags=re.M)
    with pytest.raises(EnergyError, match=name):
        energy_check.results(text, "run.log")


def test_result_printed_twice_fails():
    text = RUN_LOG.read_text() + "x_end = 1.2\n"
    with pytest.raises(EnergyError, match="x_end"):
        energy_check.results(text, "run.log")


@pytest.mark.parametrize("name, value, settled", [
    ("x_end", 1.2 - 0.99 * 0.012, True),
    ("x_end", 1.2 - 1.01 * 0.012, False),
    ("xn_end", 0.99 * 0.012, True),
    ("xn_end", 1.01 * 0.012, False),
    ("start_x", 0.99 * 0.012, True),
    ("start_x", 1.01 * 0.012, False),
    ("start_xn", 1.2 - 0.99 * 0.012, True),
    ("start_xn", 1.2 - 1.01 * 0.012, False),
    ("input_slew", 0.0966e-9 * 1.0099, True),
    ("input_slew", 0.0966e-9 * 1.0101, False),
    ("input_slew", 0.0966e-9 * 0.9901, True),
    ("input_slew", 0.0966e-9 * 0.9899, False),
])
def test_settling_and_slew_limits(name, value, settled):
    values = dict(run_values(), **{name: value})
    if settled:
        energy_check.check_run(EVENT["a_rise"], values, "run.log")
    else:
        with pytest.raises(EnergyError):
            energy_check.check_run(EVENT["a_rise"], values, "run.log")
