# ==========================================================================
# energy_check.py  second simulation of the su_xnx2_1 internal energy
# ==========================================================================

import argparse
import math
import os
import re
import subprocess
import sys
from collections import namedtuple
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_SPICEINIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
MODELS = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
LIBERTY = ROOT / "lib" / "sumcell_typ_1p20V_25C.lib"
NETLIST = ROOT / "build" / "extracted" / "su_xnx2_1.spice"
SCRATCH = ROOT / "build" / "energy"
TIMEOUT = 600

CELL = "su_xnx2_1"
PORTS = ("X", "XN", "A", "B", "VDD", "VSS")
FUNCTIONS = {"X": "(A^B)", "XN": "!(A^B)"}

# operating point and table point
PROCESS     = "tt"
SUPPLY      = 1.2       # V
TEMPERATURE = 25.0      # C
SLEW        = 0.0966    # ns, 20 to 80 %
LOAD        = 0.0234    # pF, on X and on XN

# transient
RAMP_START = 100e-12    # s
WINDOW     = 5e-9       # s
STEP       = 1e-12      # s, largest time step
SETTLED    = 0.01       # of SUPPLY, both outputs at the end of the window
SLEW_MATCH = 0.01       # relative, measured 20 to 80 % time of the ramp

# The Liberty event energy must lie within 10 % of the simulated one. Tables
# doubled, or each output holding the whole event energy, give a ratio of 2
# and fail. When this check was written the four events agreed within
# 0.08 % (ratios 0.9992 to 1.0006).
TOLERANCE = 0.10

Event = namedtuple("Event", "name input rising held held_level when")

# one input swept, the other held, both outputs switching
EVENTS = (
    Event("a_rise", "A", True,  "B", 0, "!B"),
    Event("a_fall", "A", False, "B", 0, "!B"),
    Event("b_rise", "B", True,  "A", 1, "A"),
    Event("b_fall", "B", False, "A", 1, "A"),
)


class EnergyError(Exception):
    pass


def ramp(slew_ns=SLEW):
    # straight ramp, 0 to 100 % time from the 20 to 80 % slew
    return slew_ns * 1e-9 / 0.6


def levels(event, rising):
    inputs = {event.held: event.held_level, event.input: int(rising)}
    x = inputs["A"] ^ inputs["B"]
    return {"X": x, "XN": 1 - x}


def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise EnergyError(f"{where}: {text!r} is not a number")
    if not math.isfinite(value):
        raise EnergyError(f"{where}: {text!r} is not a finite number")
    return value


def read(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise EnergyError(f"{path}: {error}")


# --------------------------------------------------------------------------
# Liberty
# --------------------------------------------------------------------------

Group = namedtuple("Group", "kind arguments attributes groups line")

TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[(){};:,]|[^\s(){};:,"]+')


def tokens(text):
    text = re.sub(r"/\*.*?\*/", lambda match: "\n" * match.group(0).count("\n"), text, flags=re.S)
    text = text.replace("\\\n", " \n")
    line = 1
    position = 0
    for match in TOKEN.finditer(text):
        line += text.count("\n", position, match.start())
        position = match.start()
        token = match.group(0)
        if token.startswith('"'):
            token = token[1:-1]
        yield token, line


def parse_liberty(text, source):
    stream = list(tokens(text))
    index = 0

    def take(expected=None):
        nonlocal index
        if index >= len(stream):
            raise EnergyError(f"{source}: ends inside a group")
        token, line = stream[index]
        if expected is not None and token != expected:
            raise EnergyError(f"{source}:{line}: expected {expected!r}, found {token!r}")
        index += 1
        return token, line

    def arguments():
        values = []
        take("(")
        while True:
            token, line = take()
            if token == ")":
                return values
            if token == ",":
                continue
            if token in "{};:(":
                raise EnergyError(f"{source}:{line}: unexpected {token!r} in an argument list")
            values.append(token)

    def body(kind, values, line):
        group = Group(kind, values, {}, [], line)
        while True:
            token, where = take()
            if token == "}":
                return group
            if token in "{};:(),":
                raise EnergyError(f"{source}:{where}: unexpected {token!r}")
            following = stream[index][0] if index < len(stream) else None
            if following == ":":
                take(":")
                value, _ = take()
                take(";")
                group.attributes.setdefault(token, []).append(value)
            elif following == "(":
                values = arguments()
                if index < len(stream) and stream[index][0] == "{":
                    take("{")
                    group.groups.append(body(token, values, where))
                else:
                    take(";")
                    group.attributes.setdefault(token, []).append(values)
            else:
                raise EnergyError(f"{source}:{where}: unparsed statement at {token!r}")

    kind, line = take()
    if kind != "library":
        raise EnergyError(f"{source}:{line}: no library group")
    values = arguments()
    take("{")
    library = body(kind, values, line)
    if index != len(stream):
        raise EnergyError(f"{source}:{stream[index][1]}: text after the library group")
    return library


def single(group, name, source):
    values = group.attributes.get(name, [])
    if len(values) != 1:
        raise EnergyError(f"{source}:{group.line}: {len(values)} {name} attributes in {group.kind}, expected one")
    return values[0]


def children(group, kind, arguments=None):
    return [child for child in group.groups
            if child.kind == kind and (arguments is None or child.arguments == arguments)]


def only(groups, what, source):
    if len(groups) != 1:
        raise EnergyError(f"{source}: {len(groups)} {what}, expected one")
    return groups[0]


def check_units(library, source):
    expected = {"time_unit": "1ns", "voltage_unit": "1V"}
    for name, unit in expected.items():
        value = single(library, name, source)
        if value != unit:
            raise EnergyError(f"{source}: {name} is {value!r}, expected {unit!r}")
    load = single(library, "capacitive_load_unit", source)
    if not isinstance(load, list) or len(load) != 2 or number(load[0], f"{source}: capacitive_load_unit") != 1 \
            or load[1].lower() != "pf":
        raise EnergyError(f"{source}: capacitive_load_unit is {load!r}, expected (1,pf)")
    for name, value in (("nom_voltage", SUPPLY), ("nom_temperature", TEMPERATURE)):
        found = number(single(library, name, source), f"{source}: {name}")
        if not math.isclose(found, value, rel_tol=1e-9):
            raise EnergyError(f"{source}: {name} is {found:g}, expected {value:g}")


def index_values(text, where):
    if isinstance(text, list):
        text = ",".join(text)
    values = [number(field, where) for field in text.split(",")]
    if not values:
        raise EnergyError(f"{where}: empty index")
    return values


def table(library, group, source):
    where = f"{source}:{group.line}: {group.kind}"
    templates = children(library, "power_lut_template", group.arguments)
    indices = []
    for name in ("index_1", "index_2"):
        if name in group.attributes:
            indices.append(index_values(single(group, name, source), f"{where} {name}"))
        elif len(templates) == 1 and name in templates[0].attributes:
            indices.append(index_values(single(templates[0], name, source), f"{where} template {name}"))
        else:
            raise EnergyError(f"{where}: no {name}")
    rows = single(group, "values", source)
    if not isinstance(rows, list):
        raise EnergyError(f"{where}: values is not a list of rows")
    values = [[number(field, f"{where} values") for field in row.split(",")] for row in rows]
    if len(values) != len(indices[0]) or any(len(row) != len(indices[1]) for row in values):
        raise EnergyError(f"{where}: values are not {len(indices[0])} rows of {len(indices[1])}")
    return indices[0], indices[1], values


def grid_position(index, value, what, where):
    found = [k for k, entry in enumerate(index) if math.isclose(entry, value, rel_tol=1e-9)]
    if len(found) != 1:
        raise EnergyError(f"{where}: {what} {value:g} is not a grid point of the table ({', '.join(map(str, index))})")
    return found[0]


def table_entry(library, group, source, slew=SLEW, load=LOAD):
    slews, loads, values = table(library, group, source)
    where = f"{source}:{group.line}: {group.kind}"
    return values[grid_position(slews, slew, "slew", where)][grid_position(loads, load, "load", where)]


def liberty_energies(path, slew=SLEW, load=LOAD):
    # per event, the switching outputs and their table entries in pJ
    source = str(path)
    library = parse_liberty(read(path), source)
    check_units(library, source)
    cell = only(children(library, "cell", [CELL]), f"cells {CELL}", source)
    result = {}
    for event in EVENTS:
        before, after = levels(event, not event.rising), levels(event, event.rising)
        entries = {}
        for output in FUNCTIONS:
            if before[output] == after[output]:
                continue
            pin = only(children(cell, "pin", [output]), f"pins {output} in {CELL}", source)
            function = single(pin, "function", source).replace(" ", "")
            if function != FUNCTIONS[output]:
                raise EnergyError(f"{source}:{pin.line}: function of {output} is {function!r}, "
                                  f"expected {FUNCTIONS[output]!r}")
            powers = [group for group in children(pin, "internal_power")
                      if group.attributes.get("related_pin") == [event.input]
                      and group.attributes.get("when") == [event.when]]
            power = only(powers, f"internal_power groups of {output} from {event.input} when {event.when}", source)
            kind = "rise_power" if after[output] else "fall_power"
            group = only(children(power, kind), f"{kind} tables of {output} from {event.input} when {event.when}",
                         source)
            entries[f"{output} {kind}"] = table_entry(library, group, source, slew, load)
        if not entries:
            raise EnergyError(f"{event.name}: no output switches")
        result[event.name] = entries
    return result


# --------------------------------------------------------------------------
# Deck
# --------------------------------------------------------------------------

def subcircuit_ports(netlist):
    text = read(netlist)
    found = re.findall(rf"^\.subckt\s+{CELL}\s+([^\n]*)$", text, re.M | re.I)
    if len(found) != 1:
        raise EnergyError(f"{netlist}: {len(found)} definitions of {CELL}, expected one")
    ports = found[0].split()
    if sorted(port.upper() for port in ports) != sorted(PORTS):
        raise EnergyError(f"{netlist}: ports of {CELL} are {' '.join(ports)}, expected {' '.join(PORTS)}")
    return ports


def osdi_lines(spiceinit):
    lines = [line.strip() for line in read(spiceinit).splitlines() if re.match(r"\s*osdi\s", line)]
    if not lines:
        raise EnergyError(f"{spiceinit}: no osdi lines")
    return lines


def source_levels(event):
    start = 0.0 if event.rising else SUPPLY
    end = SUPPLY - start
    return start, end


def state(prefix, held):
    # supply and held input currents and output levels of one .op
    vectors = (("supply", "vvdd#branch"), ("held", f"v{held}#branch"), ("x", "v(x)"), ("xn", "v(xn)"))
    lines = [f"let {prefix}_{name} = {vector}" for name, vector in vectors]
    lines.append("print " + " ".join(f"{prefix}_{name}" for name, _ in vectors))
    return "\n".join(lines) + "\n"


def deck(event, netlist, ports, models=MODELS, slew=SLEW, load=LOAD):
    swept = event.input.lower()
    held = event.held.lower()
    start, end = source_levels(event)
    ramp_end = RAMP_START + ramp(slew)
    edge = "rise" if event.rising else "fall"
    low, high = 0.2 * SUPPLY, 0.8 * SUPPLY
    first, second = (low, high) if event.rising else (high, low)
    held_volts = event.held_level * SUPPLY
    direction = "rising" if event.rising else "falling"
    held_state = "high" if event.held_level else "low"
    return (
        f"* {CELL} energy, {event.input} {direction} with {event.held} {held_state}, "
        f"at {PROCESS}, {SUPPLY:g} V, {TEMPERATURE:g} C\n"
        f".lib {models} mos_{PROCESS}\n"
        f'.include "{netlist}"\n'
        f".temp {TEMPERATURE:g}\n"
        f".option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-18\n"
        f"\n"
        f"* cell, supplies, inputs and loads\n"
        f"xcell {' '.join(port.lower() for port in ports)} {CELL}\n"
        f"vvdd vdd 0 {SUPPLY:g}\n"
        f"vvss vss 0 0\n"
        f"v{swept} {swept} 0 pwl(0 {start:g} {RAMP_START:.6g} {start:g} {ramp_end:.6g} {end:g})\n"
        f"v{held} {held} 0 dc {held_volts:g}\n"
        f"cload_x x 0 {load * 1e-12:.6g}\n"
        f"cload_xn xn 0 {load * 1e-12:.6g}\n"
        f"\n"
        f"* charges over the window, ramp and settled outputs\n"
        f".meas tran supply_charge integ i(vvdd) from=0 to={WINDOW:g}\n"
        f".meas tran held_charge integ i(v{held}) from=0 to={WINDOW:g}\n"
        f".meas tran input_slew trig v({swept}) val={first:g} {edge}=1 targ v({swept}) val={second:g} {edge}=1\n"
        f".meas tran x_end find v(x) at={WINDOW:g}\n"
        f".meas tran xn_end find v(xn) at={WINDOW:g}\n"
        f"\n"
        f".control\n"
        f"op\n"
        + state("start", held)
        + f"alter @v{swept}[pwl] = [ 0 {end:g} 1 {end:g} ]\n"
        f"op\n"
        + state("end", held)
        + f"alter @v{swept}[pwl] = [ 0 {start:g} {RAMP_START:.6g} {start:g} {ramp_end:.6g} {end:g} ]\n"
        f"tran {STEP:g} {WINDOW:g} 0 {STEP:g}\n"
        f"quit\n"
        f".endc\n"
        f".end\n"
    )


# --------------------------------------------------------------------------
# Simulation
# --------------------------------------------------------------------------

RESULTS = ("start_supply", "start_held", "start_x", "start_xn",
           "end_supply", "end_held", "end_x", "end_xn",
           "supply_charge", "held_charge", "input_slew", "x_end", "xn_end")


def results(output, where):
    lines = re.findall(r"^\s*(\w+)\s*=\s*(\S+)", output, re.M)
    values = {}
    for name in RESULTS:
        found = [value for key, value in lines if key == name]
        if len(found) != 1:
            raise EnergyError(f"{where}: {name} printed {len(found)} times, expected once")
        values[name] = number(found[0], f"{where}: {name}")
    return values


def ngspice(folder, name, text):
    deck_path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck_path.write_text(text)
    log.unlink(missing_ok=True)
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT), OMP_NUM_THREADS="1")
    try:
        run = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, env=environment, capture_output=True,
                             text=True, errors="replace", timeout=TIMEOUT)
    except FileNotFoundError:
        raise EnergyError("ngspice is not on the PATH")
    except subprocess.TimeoutExpired:
        raise EnergyError(f"{deck_path}: no result within {TIMEOUT} s")
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise EnergyError(f"{deck_path}: ngspice exit status {run.returncode}, see {log.name}")
    return results(run.stdout, log)


def check_run(event, values, where, slew=SLEW):
    start, end = levels(event, not event.rising), levels(event, event.rising)
    problems = []
    for output in FUNCTIONS:
        for label, level, found in (("start", start[output], values[f"start_{output.lower()}"]),
                                    ("end", end[output], values[f"{output.lower()}_end"])):
            if abs(found - level * SUPPLY) > SETTLED * SUPPLY:
                problems.append(f"{output} is {found:.4g} V at the {label}, not within {100 * SETTLED:g} % "
                                f"of {level * SUPPLY:g} V")
    if abs(values["input_slew"] * 1e9 - slew) > SLEW_MATCH * slew:
        problems.append(f"input slew is {values['input_slew'] * 1e9:.4g} ns, expected {slew:g} ns")
    if problems:
        raise EnergyError(f"{where}: " + "; ".join(problems))


def event_energy(event, values, slew=SLEW, load=LOAD):
    # Energy from VDD and from a held input at VDD, less leakage and the load
    # charged by the rising output, in J. The swept source is left out
    # because the charge of the input pin belongs to the driver.
    held_volts = event.held_level * SUPPLY
    drawn = -SUPPLY * values["supply_charge"] - held_volts * values["held_charge"]
    start_power = -SUPPLY * values["start_supply"] - held_volts * values["start_held"]
    end_power = -SUPPLY * values["end_supply"] - held_volts * values["end_held"]
    middle = RAMP_START + ramp(slew) / 2
    leakage = start_power * middle + end_power * (WINDOW - middle)
    after = levels(event, event.rising)
    before = levels(event, not event.rising)
    rising = sum(after[output] > before[output] for output in FUNCTIONS)
    return drawn - leakage - rising * load * 1e-12 * SUPPLY ** 2


def simulate(event, netlist, scratch):
    ports = subcircuit_ports(netlist)
    values = ngspice(scratch, event.name, deck(event, Path(netlist).resolve(), ports))
    check_run(event, values, scratch / f"{event.name}.log")
    return event_energy(event, values)


def prepare(scratch, spiceinit=KIT_SPICEINIT, models=MODELS, netlist=NETLIST):
    for path in (models, netlist):
        if not Path(path).is_file():
            raise EnergyError(f"{path}: missing")
    lines = osdi_lines(spiceinit)
    scratch.mkdir(parents=True, exist_ok=True)
    (scratch / ".spiceinit").write_text("\n".join(lines + ["set num_threads=1"]) + "\n")


# --------------------------------------------------------------------------
# Comparison
# --------------------------------------------------------------------------

def agree(liberty_pj, simulated_pj, tolerance=TOLERANCE):
    if simulated_pj <= 0:
        raise EnergyError(f"simulated event energy is {simulated_pj:g} pJ, not positive")
    ratio = liberty_pj / simulated_pj
    return ratio, abs(ratio - 1) <= tolerance


def report(event, entries, simulated_pj):
    liberty_pj = sum(entries.values())
    ratio, met = agree(liberty_pj, simulated_pj)
    parts = " + ".join(f"{label} {value:.6g}" for label, value in entries.items())
    print(f"{event.name:<7} liberty {liberty_pj:.6g} pJ ({parts})  ngspice {simulated_pj:.6g} pJ  "
          f"ratio {ratio:.4f}  {'ok' if met else 'MISMATCH'}")
    return met


def main(argv=None):
    parser = argparse.ArgumentParser(description="second simulation of the su_xnx2_1 internal energy")
    parser.add_argument("--liberty", default=LIBERTY, type=Path)
    parser.add_argument("--netlist", default=NETLIST, type=Path)
    parser.add_argument("--scratch", default=SCRATCH, type=Path)
    args = parser.parse_args(argv)
    try:
        tables = liberty_energies(args.liberty)
        prepare(args.scratch, netlist=args.netlist)
        simulated = {event.name: simulate(event, args.netlist, args.scratch) * 1e12 for event in EVENTS}
        print(f"{CELL} at slew {SLEW:g} ns, load {LOAD:g} pF on X and XN, within {100 * TOLERANCE:g} %")
        met = [report(event, tables[event.name], simulated[event.name]) for event in EVENTS]
    except (EnergyError, OSError) as error:
        print(f"energy: {error}", file=sys.stderr)
        return 2
    return 0 if all(met) else 1


if __name__ == "__main__":
    sys.exit(main())
