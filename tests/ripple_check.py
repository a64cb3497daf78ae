# ==========================================================================
# ripple_check.py  su_fa_1 carry chain delay, OpenSTA against ngspice
# ==========================================================================

import argparse
import math
import re
import shutil
import sys
from collections import namedtuple
from pathlib import Path

import energy_check
from cross_check import (ROOT, SWEEP_CORNER, SWEEP_VDD, CrossError, measure_names, ngspice, printed, supply_param,
                         sweep_run)
from energy_check import EnergyError
from sta_check import OTHER_LINES, ROW, SLEW_SHARE, compare, sta_output

CELL = "su_fa_1"
PORTS = ("S", "CO", "A", "B", "CI", "VDD", "VSS")
LIBERTY = ROOT / "lib" / f"sumcell_{SWEEP_CORNER}.lib"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
TOP = "ripple_top"
BITS = 4
TIMEOUT = 300

# table point, where the Verilog specify delays are read
SLEW = 0.0966e-9        # s, 20 to 80 % at ci0
LOAD = 0.0234e-12       # F, on co3

# held inputs, so every stage propagates its carry
HELD = {"A": 1, "B": 0}
WHEN = "A&!B"

# transient
EDGE_START = 1e-9       # s, first edge of ci0
SETTLE     = 10e-9      # s, after each edge
STEP       = 1e-12      # s, print step
LARGEST    = 2e-12      # s, largest time step
SETTLED    = 0.05       # of the supply, co3 before the second edge and at the end
SLEW_MATCH = 0.01       # relative, measured 20 to 80 % time of the ramp

# The chain delays must agree within 5 %, so a factor of 2 fails. On the
# extracted su_fa_1 at the table point, ngspice gave 854.4 ps for the
# rising and 1144.2 ps for the falling carry from ci0 to co3, 35 % apart,
# so a rise table read for a fall fails as well. STA was 0.5 % below and
# 0.6 % above ngspice.
TOLERANCE = 0.05

Chain = namedtuple("Chain", "delay arrivals")


def edges():
    return ("rise", "fall")


def nodes():
    return [f"co{bit}" for bit in range(BITS)]


def ramp(slew=SLEW):
    # a 0 to 100 % linear ramp spends SLEW_SHARE of its time between 20 % and 80 %
    return slew / SLEW_SHARE


def edge_times(slew=SLEW):
    rise = EDGE_START
    fall = rise + ramp(slew) + SETTLE
    return rise, fall, fall + ramp(slew) + SETTLE


# --------------------------------------------------------------------------
# Views
# --------------------------------------------------------------------------

def liberty_arc(path):
    # The CI to CO arc under the held inputs must be in the Liberty itself,
    # because OpenSTA reports no path, or another arc, without it.
    try:
        source = str(path)
        library = energy_check.parse_liberty(energy_check.read(path), source)
        energy_check.check_units(library, source)
        cells = energy_check.children(library, "cell", [CELL])
        if not cells:
            raise CrossError(f"{path}: no Liberty cell {CELL}")
        cell = energy_check.only(cells, f"cells {CELL}", source)
        pin = energy_check.only(energy_check.children(cell, "pin", ["CO"]), f"pins CO in {CELL}", source)
        arcs = [group for group in energy_check.children(pin, "timing")
                if group.attributes.get("related_pin") == ["CI"] and group.attributes.get("when") == [WHEN]]
        arc = energy_check.only(arcs, f"timing groups of CO from CI when {WHEN}", source)
        sense = energy_check.single(arc, "timing_sense", source)
    except EnergyError as error:
        raise CrossError(str(error))
    if sense != "positive_unate":
        raise CrossError(f"{path}: CI to CO when {WHEN} is {sense}, expected positive_unate")


def subcircuit_ports(netlist):
    try:
        text = Path(netlist).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CrossError(f"{netlist}: {error}")
    text = re.sub(r"\n\+", " ", text)
    found = re.findall(rf"^\.subckt\s+{CELL}\s+([^\n]*)$", text, re.M | re.I)
    if len(found) != 1:
        raise CrossError(f"{netlist}: {len(found)} definitions of {CELL}, expected one")
    ports = [port for port in found[0].split() if "=" not in port]
    if sorted(port.upper() for port in ports) != sorted(PORTS):
        raise CrossError(f"{netlist}: ports of {CELL} are {' '.join(ports)}, expected {' '.join(PORTS)}")
    return ports


def kit_header(deck):
    # The model libraries, options and temperature of a deck that signoff
    # assembled, so both runs share the sign-off corner exactly.
    try:
        text = Path(deck).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CrossError(f"{deck}: {error}")
    head = re.split(r"^\.include\s+cells\.spice\s*$", text, maxsplit=1, flags=re.M | re.I)
    if len(head) != 2:
        raise CrossError(f"{deck}: no line '.include cells.spice'")
    lines = [line.strip() for line in head[0].splitlines()
             if re.match(r"\.(lib|include|option|options|temp)\b", line.strip(), re.I)]
    if sum(bool(re.fullmatch(r"\.lib\s+\S+/cornerMOSlv\.lib\s+mos_tt", line, re.I)) for line in lines) != 1:
        raise CrossError(f"{deck}: no single line '.lib .../cornerMOSlv.lib mos_tt'")
    if [line for line in lines if re.match(r"\.temp\b", line, re.I)] != [".temp 25"]:
        raise CrossError(f"{deck}: no single line '.temp 25'")
    if not any(re.match(r"\.options?\b", line, re.I) for line in lines):
        raise CrossError(f"{deck}: no .option line")
    return lines


# --------------------------------------------------------------------------
# Chain deck
# --------------------------------------------------------------------------

def instance(bit, ports):
    carry = "ci0" if bit == 0 else f"co{bit - 1}"
    nets = {"S": f"s{bit}", "CO": f"co{bit}", "CI": carry, "VDD": "vdd", "VSS": "vss",
            "A": "vdd" if HELD["A"] else "vss", "B": "vdd" if HELD["B"] else "vss"}
    return f"X{bit} {' '.join(nets[port.upper()] for port in ports)} {CELL}"


def chain_measures(vdd, slew=SLEW):
    half = vdd / 2
    rise, fall, stop = edge_times(slew)
    lines = [f".tran {STEP:.6g} {stop:.6g} 0 {LARGEST:.6g}"]
    for edge, start in (("rise", rise), ("fall", fall)):
        first, last = (0.2, 0.8) if edge == "rise" else (0.8, 0.2)
        word = edge.upper()
        lines.append(f".meas tran {edge}_slew TRIG v(ci0) VAL={first * vdd:.6g} {word}=1 TD={start:.6g} "
                     f"TARG v(ci0) VAL={last * vdd:.6g} {word}=1 TD={start:.6g}")
        for node in nodes():
            lines.append(f".meas tran {edge}_{node} TRIG v(ci0) VAL={half:.6g} {word}=1 TD={start:.6g} "
                         f"TARG v({node}) VAL={half:.6g} {word}=1 TD={start:.6g}")
    lines.append(f".meas tran high_co{BITS - 1} FIND v(co{BITS - 1}) AT={fall:.6g}")
    lines.append(f".meas tran low_co{BITS - 1} FIND v(co{BITS - 1}) AT={stop:.6g}")
    return lines


def chain_deck(header, netlist, ports, vdd=SWEEP_VDD, slew=SLEW, load=LOAD):
    rise, fall, _ = edge_times(slew)
    top = rise + ramp(slew)
    bottom = fall + ramp(slew)
    lines = [f"* ripple_check  {BITS}-bit {CELL} carry chain, ci0 to co{BITS - 1}"]
    lines += header
    lines += [
        f".param vdd={vdd:g}",
        f'.include "{Path(netlist).resolve()}"',
        "",
        "* supplies and carry input",
        "VDD vdd 0 {vdd}",
        "VSS vss 0 0",
        f"VCI ci0 0 pwl(0 0 {rise:.6g} 0 {top:.6g} {{vdd}} {fall:.6g} {{vdd}} {bottom:.6g} 0)",
        "",
        "* chain and load",
    ]
    lines += [instance(bit, ports) for bit in range(BITS)]
    lines.append(f"CL co{BITS - 1} vss {load:.6g}")
    lines += ["", "* ramp slews, carry arrivals and settled levels"] + chain_measures(vdd, slew) + [".end", ""]
    return "\n".join(lines)


def bench_chains(results, vdd=SWEEP_VDD, slew=SLEW):
    last = f"co{BITS - 1}"
    for name, level, label in ((f"high_{last}", vdd, "after the rising edge"), (f"low_{last}", 0, "at the end")):
        if abs(results[name] - level) > SETTLED * vdd:
            raise CrossError(f"{last} is {results[name]:.4g} V {label}, not within {100 * SETTLED:g} % of {level:g} V")
    chains = {}
    for edge in edges():
        measured = results[f"{edge}_slew"]
        if abs(measured - slew) > SLEW_MATCH * slew:
            raise CrossError(f"ci0 {edge} slew is {measured * 1e12:.4g} ps, expected {slew * 1e12:.4g} ps")
        arrivals = tuple(results[f"{edge}_{node}"] for node in nodes())
        if any(later <= earlier for earlier, later in zip((0,) + arrivals, arrivals)):
            raise CrossError(f"{edge} arrivals {', '.join(f'{value:g}' for value in arrivals)} s do not increase "
                             "along the chain")
        chains[edge] = Chain(arrivals[-1], arrivals)
    return chains


def run_bench(header, netlist, scratch, slew=SLEW, load=LOAD):
    ports = subcircuit_ports(netlist)
    folder = Path(scratch)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(chain_deck(header, netlist, ports, slew=slew, load=load))
    results = printed(ngspice(folder), measure_names(chain_measures(SWEEP_VDD, slew)), folder / "run.sp")
    return bench_chains(results, slew=slew)


# --------------------------------------------------------------------------
# Timing run
# --------------------------------------------------------------------------

def netlist():
    inputs = ["ci0"] + [f"{pin}{bit}" for bit in range(BITS) for pin in "ab"]
    outputs = [f"s{bit}" for bit in range(BITS)] + [f"co{BITS - 1}"]
    lines = [f"module {TOP} ({', '.join(inputs + outputs)});"]
    lines += [f"  input {name};" for name in inputs]
    lines += [f"  output {name};" for name in outputs]
    lines += [f"  wire co{bit};" for bit in range(BITS - 1)]
    for bit in range(BITS):
        carry = "ci0" if bit == 0 else f"co{bit - 1}"
        lines.append(f"  {CELL} bit{bit} (.S(s{bit}), .CO(co{bit}), .A(a{bit}), .B(b{bit}), .CI({carry}));")
    return "\n".join(lines + ["endmodule", ""])


def sta_script(liberty, verilog, slew=SLEW, load=LOAD):
    # Case analysis on A and B leaves only the CI to CO arcs whose when
    # condition holds. Times are in ns, loads in pF.
    held = {pin: " ".join(f"{pin.lower()}{bit}" for bit in range(BITS)) for pin in HELD}
    lines = [
        f"read_liberty {{{liberty}}}",
        f"read_verilog {{{verilog}}}",
        f"link_design {TOP}",
        "set_cmd_units -time ns -capacitance pF",
        f"set_input_transition {slew * 1e9:.6g} [get_ports ci0]",
        f"set_load {load * 1e12:.6g} [get_ports co{BITS - 1}]",
    ]
    lines += [f"set_case_analysis {level} [get_ports {{{held[pin]}}}]" for pin, level in HELD.items()]
    for edge in edges():
        lines.append(f'puts "edge {edge}"')
        lines.append(f"report_checks -unconstrained -{edge}_from [get_ports ci0] -to [get_ports co{BITS - 1}] "
                     "-fields {slew cap input_pins} -digits 6")
    lines += ['puts "done"', "exit", ""]
    return "\n".join(lines)


def chain_pins():
    pins = [("ci0", "in")]
    for bit in range(BITS):
        pins += [(f"bit{bit}/CI", CELL), (f"bit{bit}/CO", CELL)]
    return pins + [(f"co{BITS - 1}", "out")]


def chain_timing(edge, lines, slew=SLEW, load=LOAD):
    where = f"sta, ci0 {edge}"
    rows = []
    ends = {}
    for line in lines:
        row = ROW.match(line)
        if row:
            rows.append(row)
            continue
        if line.startswith("No paths found"):
            raise CrossError(f"{where}: no path found")
        if not any(pattern.match(line) for pattern in OTHER_LINES):
            raise CrossError(f"{where}: unparsed line {line!r}")
        end = re.match(r"^(Startpoint|Endpoint): (\S+)", line)
        if end:
            ends.setdefault(end.group(1), []).append(end.group(2))

    if ends != {"Startpoint": ["ci0"], "Endpoint": [f"co{BITS - 1}"]}:
        raise CrossError(f"{where}: path from {ends.get('Startpoint')} to {ends.get('Endpoint')}")
    found = [(row.group("pin"), row.group("cell")) for row in rows]
    if found != chain_pins():
        raise CrossError(f"{where}: path through {' '.join(pin for pin, _ in found)}, expected the carry chain "
                         f"{' '.join(pin for pin, _ in chain_pins())}")
    expected = "^" if edge == "rise" else "v"
    for row in rows:
        if row.group("edge") != expected:
            raise CrossError(f"{where}: edge {row.group('edge')} at {row.group('pin')}")
    for before, after in zip(rows, rows[1:]):
        step = float(after.group("time")) - float(before.group("time"))
        if abs(step - float(after.group("delay"))) > 2e-6:
            raise CrossError(f"{where}: arrival times do not add up to the delay at {after.group('pin')}")
    if abs(float(rows[0].group("slew")) - slew * 1e9) > 1e-6:
        raise CrossError(f"{where}: slew {rows[0].group('slew')} ns at ci0, expected {slew * 1e9:g} ns")
    last = rows[-2]
    if last.group("cap") is None or abs(float(last.group("cap")) - load * 1e12) > 1e-6:
        raise CrossError(f"{where}: load {last.group('cap')} pF at {last.group('pin')}, expected "
                         f"{load * 1e12:g} pF with no wire load")
    start = float(rows[0].group("time"))
    arrivals = tuple((float(row.group("time")) - start) * 1e-9 for row in rows if row.group("pin").endswith("/CO"))
    return Chain(arrivals[-1], arrivals)


def sta_chains(output, slew=SLEW, load=LOAD):
    blocks = {}
    current = None
    done = False
    for line in output.splitlines():
        if line.startswith(("Error", "Warning")):
            raise CrossError(f"sta: {line}")
        marker = re.match(r"^edge (rise|fall)$", line)
        if marker:
            if marker.group(1) in blocks:
                raise CrossError(f"sta: ci0 {marker.group(1)} reported twice")
            current = blocks[marker.group(1)] = []
        elif line == "done":
            done = True
            current = None
        elif current is not None:
            current.append(line)
        elif line.strip():
            raise CrossError(f"sta: unparsed line {line!r}")
    if not done:
        raise CrossError("sta: output ends before the last edge")
    missing = [edge for edge in edges() if edge not in blocks]
    if missing:
        raise CrossError(f"sta: no report for ci0 {', '.join(missing)}")
    return {edge: chain_timing(edge, blocks[edge], slew, load) for edge in edges()}


def run_sta(liberty, scratch, slew=SLEW, load=LOAD):
    if shutil.which("sta") is None:
        raise CrossError("sta is not on the PATH")
    if not Path(liberty).is_file():
        raise CrossError(f"{liberty}: no such Liberty file")
    liberty_arc(liberty)
    folder = Path(scratch)
    folder.mkdir(parents=True, exist_ok=True)
    verilog = folder / f"{TOP}.v"
    verilog.write_text(netlist())
    script = folder / "run.tcl"
    script.write_text(sta_script(Path(liberty).resolve(), verilog.resolve(), slew, load))
    return sta_chains(sta_output(script, TIMEOUT), slew, load)


# --------------------------------------------------------------------------
# Comparison
# --------------------------------------------------------------------------

def edge_gap(chains):
    # how far apart the rise and fall chain delays are, over the smaller
    pair = sorted(chains[edge].delay for edge in edges())
    if not pair[0] > 0:
        raise CrossError(f"chain delays {pair[0]:g} and {pair[1]:g} s are not both positive")
    return pair[1] / pair[0] - 1


def stage_table(bench, sta):
    print(f"{'edge':<5} {'node':<5} {'ngspice ps':>11} {'sta ps':>9} {'ratio':>7}")
    for edge in edges():
        for node, spice, timing in zip(nodes(), bench[edge].arrivals, sta[edge].arrivals):
            print(f"{edge:<5} {node:<5} {spice * 1e12:11.2f} {timing * 1e12:9.2f} {timing / spice:7.4f}")


def check(bench, sta, tolerance=TOLERANCE):
    for name, found in (("ngspice", bench), ("sta", sta)):
        for edge in edges():
            values = found[edge].arrivals
            if not all(math.isfinite(value) and value > 0 for value in values):
                listed = ", ".join(f"{value:g}" for value in values)
                raise CrossError(f"{name}: {edge} arrivals {listed} s are not all positive")
    stage_table(bench, sta)
    agree = [compare(f"ci0 {edge} to co{BITS - 1}", bench[edge].delay, sta[edge].delay, tolerance,
                     ("ngspice", "sta")) for edge in edges()]
    gap = edge_gap(sta)
    print(f"rise and fall chain delays are {100 * gap:.1f} % apart, tolerance {100 * tolerance:g} %"
          f"{'' if gap > tolerance else ', so a swapped edge would pass'}")
    return all(agree)


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"{CELL} carry chain delay, OpenSTA against ngspice")
    parser.add_argument("--liberty", default=LIBERTY, type=Path)
    parser.add_argument("--netlist", default=NETLIST, type=Path)
    parser.add_argument("--signoff", default=ROOT / "build" / "signoff" / "sumcell", type=Path)
    parser.add_argument("--scratch", default=ROOT / "build" / "ripple", type=Path)
    args = parser.parse_args(argv)
    try:
        for path, what in ((args.liberty, "Liberty file"), (args.netlist, "netlist")):
            if not path.is_file():
                raise CrossError(f"{path}: no such {what}")
        deck = sweep_run(args.signoff) / "run.sp"
        header = kit_header(deck)
        supply_param(deck.parent, SWEEP_VDD)
        print(f"{CELL} x{BITS} at {SWEEP_CORNER}: ci0 slew {SLEW * 1e12:g} ps (ramp {ramp() * 1e12:.4g} ps), "
              f"co{BITS - 1} load {LOAD * 1e15:g} fF, A={HELD['A']} B={HELD['B']}, within {100 * TOLERANCE:g} %")
        sta = run_sta(args.liberty, args.scratch / "sta")
        bench = run_bench(header, args.netlist, args.scratch / "ngspice")
        result = check(bench, sta)
    except (CrossError, OSError) as error:
        print(f"ripple_check: {error}", file=sys.stderr)
        print("ripple_check: FAIL")
        return 2
    print(f"ripple_check: {'PASS' if result else 'FAIL'}")
    return 0 if result else 1


if __name__ == "__main__":
    sys.exit(main())
