# ==========================================================================
# tristate_check.py  second simulation of su_latbit_1's three-state figures
# ==========================================================================

import argparse
import math
import os
import subprocess
import sys
from collections import namedtuple
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import energy_check  # noqa: E402
from energy_check import EnergyError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_SPICEINIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
MODELS = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
LIBERTY = ROOT / "lib" / "sumcell_typ_1p20V_25C.lib"
NETLIST = ROOT / "build" / "extracted" / "su_latbit_1.spice"
SCRATCH = ROOT / "build" / "tristate"
TIMEOUT = 600

CELL = "su_latbit_1"
PORTS = ("RBL", "D", "WE", "WE_N", "RE", "VDD", "VSS")

# operating point and table point
PROCESS     = "tt"
SUPPLY      = 1.2       # V
TEMPERATURE = 25.0      # C
SLEW        = 0.0186    # ns, 20 to 80 %, of RE
LOAD        = 0.001     # pF, the first load of the table

# stimulus: the bit is written while WE is high, then RBL is held at the
# opposite rail, so that the read stage drives a current into the source
# until RE falls
WRITE_END  = 0.5e-9     # s, WE low from here
EDGE       = 1.5e-9     # s, RE at 50 %
WINDOW     = 2.5e-9     # s
STEP       = 1e-12      # s, largest time step
OFF        = 0.10       # of the current before the edge

# The Liberty disable delay must lie within 10 % or 3 ps of this one. A
# table doubled, or the two edges exchanged (0 to Z against 1 to Z, which
# differed by a factor of 4.3 at typ when this check was written), fail.
TOLERANCE = 0.10
FLOOR     = 3e-3        # ns

Case = namedtuple("Case", "name stored table")

# a stored 0 leaves RBL from low, which Liberty calls cell_rise (0 to Z)
CASES = (
    Case("stored_0", 0, "cell_rise"),
    Case("stored_1", 1, "cell_fall"),
)


# The driver-off capacitance of RBL must lie within 10 % of the charge over
# swing of a ramp of the held pin with RE low, for each stored bit.
SWING_RAMP = 0.1e-9     # s
SWING_AT   = 1.0e-9     # s, ramp start
CAPACITANCE_TOLERANCE = 0.10


class DisableError(Exception):
    pass


def ramp(slew_ns=SLEW):
    return slew_ns * 1e-9 / 0.6


# --------------------------------------------------------------------------
# Liberty
# --------------------------------------------------------------------------

def liberty_delays(path, slew=SLEW, load=LOAD):
    # the three_state_disable tables of RBL from RE at the table point, in ns
    source = str(path)
    try:
        library = energy_check.parse_liberty(energy_check.read(path), source)
        cell = energy_check.only(energy_check.children(library, "cell", [CELL]), f"cells {CELL}", source)
        pin = energy_check.only(energy_check.children(cell, "pin", ["RBL"]), f"pins RBL in {CELL}", source)
        groups = [group for group in energy_check.children(pin, "timing")
                  if group.attributes.get("related_pin") == ["RE"]
                  and group.attributes.get("timing_type") == ["three_state_disable"]]
        timing = energy_check.only(groups, "three_state_disable groups of RBL from RE", source)
        result = {}
        for case in CASES:
            table = energy_check.only(energy_check.children(timing, case.table), f"{case.table} tables", source)
            slews, loads, values = delay_table(library, table, source)
            where = f"{source}:{table.line}: {case.table}"
            row = energy_check.grid_position(slews, slew, "slew", where)
            column = energy_check.grid_position(loads, load, "load", where)
            result[case.name] = values[row][column]
        return result
    except EnergyError as error:
        raise DisableError(str(error))


def liberty_capacitance(path):
    # rise and fall capacitance of RBL in pF
    source = str(path)
    try:
        library = energy_check.parse_liberty(energy_check.read(path), source)
        cell = energy_check.only(energy_check.children(library, "cell", [CELL]), f"cells {CELL}", source)
        pin = energy_check.only(energy_check.children(cell, "pin", ["RBL"]), f"pins RBL in {CELL}", source)
        return tuple(energy_check.number(energy_check.single(pin, name, source), f"{source}: {name}")
                     for name in ("rise_capacitance", "fall_capacitance"))
    except EnergyError as error:
        raise DisableError(str(error))


def delay_table(library, group, source):
    where = f"{source}:{group.line}: {group.kind}"
    indices = []
    for name in ("index_1", "index_2"):
        if name not in group.attributes:
            raise DisableError(f"{where}: no {name}")
        indices.append(energy_check.index_values(energy_check.single(group, name, source), f"{where} {name}"))
    rows = energy_check.single(group, "values", source)
    if not isinstance(rows, list):
        raise DisableError(f"{where}: values is not a list of rows")
    values = [[energy_check.number(field, f"{where} values") for field in row.split(",")] for row in rows]
    if len(values) != len(indices[0]) or any(len(row) != len(indices[1]) for row in values):
        raise DisableError(f"{where}: values are not {len(indices[0])} rows of {len(indices[1])}")
    return indices[0], indices[1], values


# --------------------------------------------------------------------------
# Deck
# --------------------------------------------------------------------------

def header(title, netlist, ports, models, stored):
    # title, models, cell, supplies and the write of the stored bit
    level = stored * SUPPLY
    return (
        f"* {CELL} {title}, at {PROCESS}, {SUPPLY:g} V, {TEMPERATURE:g} C\n"
        f".lib {models} mos_{PROCESS}\n"
        f'.include "{netlist}"\n'
        f".temp {TEMPERATURE:g}\n"
        f".option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-18\n"
        f"\n"
        f"xcell {' '.join(port.lower() for port in ports)} {CELL}\n"
        f"vvdd vdd 0 {SUPPLY:g}\n"
        f"vvss vss 0 0\n"
        f"vd d 0 dc {level:g}\n"
        f"vwe we 0 pwl(0 {SUPPLY:g} {WRITE_END:.6g} {SUPPLY:g} {WRITE_END + 20e-12:.6g} 0)\n"
        f"vwe_n we_n 0 pwl(0 0 {WRITE_END:.6g} 0 {WRITE_END + 20e-12:.6g} {SUPPLY:g})\n"
    )


def deck(case, netlist, ports, models=MODELS, slew=SLEW, load=LOAD):
    held = SUPPLY - case.stored * SUPPLY
    begin, end = EDGE - ramp(slew) / 2, EDGE + ramp(slew) / 2
    return (
        header(f"disable, stored {case.stored}, RBL held at {held:g} V", netlist, ports, models, case.stored)
        + f"vre re 0 pwl(0 {SUPPLY:g} {begin:.6g} {SUPPLY:g} {end:.6g} 0)\n"
        f"vhold rbl 0 dc {held:g}\n"
        f"cload rbl 0 {load * 1e-12:.6g}\n"
        f"\n"
        f".control\n"
        f"tran {STEP:g} {WINDOW:g} 0 {STEP:g}\n"
        f"wrdata {case.name}.txt v(re) i(vhold)\n"
        f"quit\n"
        f".endc\n"
        f".end\n"
    )


def swing_deck(stored, netlist, ports, models=MODELS):
    # RE low, the bit written, the held RBL ramped up and down again
    up, top = SWING_AT, SWING_AT + SWING_RAMP
    down, bottom = SWING_AT + 1e-9, SWING_AT + 1e-9 + SWING_RAMP
    return (
        header(f"RBL capacitance with RE low, stored {stored}", netlist, ports, models, stored)
        + f"vre re 0 dc 0\n"
        f"vhold rbl 0 pwl(0 0 {up:.6g} 0 {top:.6g} {SUPPLY:g} {down:.6g} {SUPPLY:g} {bottom:.6g} 0)\n"
        f"\n"
        f".meas tran charge_up integ i(vhold) from={up - 0.2e-9:.6g} to={down - 0.2e-9:.6g}\n"
        f".meas tran charge_down integ i(vhold) from={down - 0.2e-9:.6g} to={bottom + 0.8e-9:.6g}\n"
        f".control\n"
        f"tran {STEP:g} {bottom + 0.8e-9:.6g} 0 {STEP:g}\n"
        f"quit\n"
        f".endc\n"
        f".end\n"
    )


def swing_capacitance(output, where):
    # charge over swing in pF from the two measures, rising then falling
    values = {}
    for name in ("charge_up", "charge_down"):
        found = [line.split("=", 1)[1].split()[0] for line in output.splitlines()
                 if line.strip().startswith(name) and "=" in line]
        if len(found) != 1:
            raise DisableError(f"{where}: {name} printed {len(found)} times, expected once")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise DisableError(f"{where}: {name} is {found[0]!r}, not a number")
    up, down = -values["charge_up"] / SUPPLY * 1e12, values["charge_down"] / SUPPLY * 1e12
    if up <= 0 or down <= 0:
        raise DisableError(f"{where}: charges of {up:g} and {down:g} pF, not positive")
    return up, down


def read_wave(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DisableError(f"{path}: {error}")
    time, re_volts, current = [], [], []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 4:
            raise DisableError(f"{path}:{number}: {len(fields)} fields, expected 4")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise DisableError(f"{path}:{number}: unparsed line {line!r}")
        if not all(math.isfinite(value) for value in values):
            raise DisableError(f"{path}:{number}: a value is not finite")
        time.append(values[0])
        re_volts.append(values[1])
        current.append(values[3])
    if len(time) < 2:
        raise DisableError(f"{path}: fewer than two samples")
    return time, re_volts, current


def first_below(time, values, level, start):
    # first time from start at which values fall to level, interpolated
    for k in range(1, len(time)):
        if time[k] < start:
            continue
        if values[k - 1] > level >= values[k]:
            return time[k - 1] + (time[k] - time[k - 1]) * (values[k - 1] - level) / (values[k - 1] - values[k])
    raise DisableError(f"no fall below {level:g} after {start:g} s")


def delay_of(time, re_volts, current):
    # RE at 50 % to the driver's current at OFF of its value before the edge, in ns
    begin = EDGE - ramp() / 2
    before = [abs(i) for t, i in zip(time, current) if t < begin]
    if not before or before[-1] < 1e-6:
        raise DisableError("the read stage drives no current before RE falls")
    half = first_below(time, re_volts, SUPPLY / 2, begin - 1e-12)
    off = first_below(time, [abs(i) for i in current], OFF * before[-1], begin - 1e-12)
    return (off - half) * 1e9


def run_ngspice(scratch, name, text):
    path = scratch / f"{name}.sp"
    path.write_text(text)
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT), OMP_NUM_THREADS="1")
    try:
        run = subprocess.run(["ngspice", "-b", path.name], cwd=scratch, env=environment, capture_output=True,
                             text=True, errors="replace", timeout=TIMEOUT)
    except FileNotFoundError:
        raise DisableError("ngspice is not on the PATH")
    except subprocess.TimeoutExpired:
        raise DisableError(f"{path}: no result within {TIMEOUT} s")
    (scratch / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise DisableError(f"{path}: ngspice exit status {run.returncode}")
    return run.stdout


def simulate(case, netlist, scratch):
    run_ngspice(scratch, case.name, deck(case, Path(netlist).resolve(), subcircuit_ports(netlist)))
    return delay_of(*read_wave(scratch / f"{case.name}.txt"))


def simulate_swing(stored, netlist, scratch):
    name = f"swing_{stored}"
    output = run_ngspice(scratch, name, swing_deck(stored, Path(netlist).resolve(), subcircuit_ports(netlist)))
    return swing_capacitance(output, scratch / f"{name}.log")


def subcircuit_ports(netlist):
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise DisableError(f"{netlist}: {error}")
    found = [line.split()[2:] for line in text.splitlines()
             if line.lower().startswith(".subckt") and len(line.split()) > 1 and line.split()[1] == CELL]
    if len(found) != 1:
        raise DisableError(f"{netlist}: {len(found)} definitions of {CELL}, expected one")
    if sorted(port.upper() for port in found[0]) != sorted(PORTS):
        raise DisableError(f"{netlist}: ports of {CELL} are {' '.join(found[0])}, expected {' '.join(PORTS)}")
    return found[0]


# --------------------------------------------------------------------------
# Comparison
# --------------------------------------------------------------------------

def agree(liberty_ns, simulated_ns, tolerance=TOLERANCE, floor=FLOOR):
    return abs(liberty_ns - simulated_ns) <= max(tolerance * abs(simulated_ns), floor)


def agree_capacitance(liberty_pf, simulated_pf, tolerance=CAPACITANCE_TOLERANCE):
    return abs(liberty_pf - simulated_pf) <= tolerance * simulated_pf


def main(argv=None):
    parser = argparse.ArgumentParser(description="second simulation of su_latbit_1's three-state figures")
    parser.add_argument("--liberty", default=LIBERTY, type=Path)
    parser.add_argument("--netlist", default=NETLIST, type=Path)
    parser.add_argument("--scratch", default=SCRATCH, type=Path)
    args = parser.parse_args(argv)
    try:
        tables = liberty_delays(args.liberty)
        capacitance = liberty_capacitance(args.liberty)
        for path in (MODELS, args.netlist):
            if not Path(path).is_file():
                raise DisableError(f"{path}: missing")
        args.scratch.mkdir(parents=True, exist_ok=True)
        lines = [line.strip() for line in KIT_SPICEINIT.read_text().splitlines() if line.strip().startswith("osdi")]
        if not lines:
            raise DisableError(f"{KIT_SPICEINIT}: no osdi lines")
        (args.scratch / ".spiceinit").write_text("\n".join(lines + ["set num_threads=1"]) + "\n")
        print(f"{CELL} RE to RBL disable at slew {SLEW:g} ns, load {LOAD:g} pF, within {100 * TOLERANCE:g} % "
              f"or {FLOOR * 1e3:g} ps")
        met = []
        for case in CASES:
            simulated = simulate(case, args.netlist, args.scratch)
            ok = agree(tables[case.name], simulated)
            met.append(ok)
            print(f"{case.name}  liberty {case.table} {tables[case.name] * 1e3:.2f} ps  ngspice {simulated * 1e3:.2f} ps"
                  f"  {'ok' if ok else 'MISMATCH'}")
        print(f"RBL capacitance with RE low, within {100 * CAPACITANCE_TOLERANCE:g} % of each stored bit's")
        for stored in (0, 1):
            swung = simulate_swing(stored, args.netlist, args.scratch)
            for label, liberty, simulated in zip(("rise", "fall"), capacitance, swung):
                ok = agree_capacitance(liberty, simulated)
                met.append(ok)
                print(f"stored_{stored}  {label}  liberty {liberty * 1e3:.4g} fF  ngspice {simulated * 1e3:.4g} fF"
                      f"  {'ok' if ok else 'MISMATCH'}")
    except (DisableError, OSError) as error:
        print(f"disable: {error}", file=sys.stderr)
        return 2
    return 0 if all(met) else 1


if __name__ == "__main__":
    sys.exit(main())
