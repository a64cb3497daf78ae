# ==========================================================================
# sta_check.py  OpenSTA delay of su_xnx2_1 against the sweep bench
# ==========================================================================

import argparse
import math
import re
import shutil
import subprocess
import sys
from collections import namedtuple
from pathlib import Path

from cross_check import (PAIRS, PDK_ROOT, ROOT, STEP, SWEEP_CORNER, SWEEP_VDD, CrossError, bench_figure,
                         measure_names, ngspice, printed, replace_cell, replace_control, scratch_copy, supply_param,
                         sweep_measures, sweep_run, transitions)

LIBERTY = ROOT / "lib" / f"sumcell_{SWEEP_CORNER}.lib"
KIT = "ihp-sg13g2"
TOP = "xnx_top"
TIMEOUT = 300

# The worst delays must agree within 5 %, so a factor of 2 fails. When
# this check was written, the rise and fall delays of the worst arc (A to
# X with B low) were 330.5 ps and 167.2 ps, 98 % apart, so a rise table
# read for a fall fails as well. STA was then 3.0 % below the bench
# (330.5 ps against 340.7 ps). About 1 % of that is the linear load
# interpolation of the table and about 2 % the buffer's edge, which is
# slower near its ends than the straight ramp of equal 20 to 80 % slew
# that the tables were made with. With the widths of the re-sizing study,
# STA is 4.4 % below the bench (220.5 ps against 230.6 ps), inside the
# tolerance by 0.6 %; the cause of the larger gap has not been analysed.
TOLERANCE = 0.05

# ngspice re-run against the reported figure, as in cross_check
RERUN_TOLERANCE = 0.03

# edge delays of the stand-in cell in tests/cases, and their tolerance
FIXTURE = "cross_sweep_fixture.sp"
FIXTURE_DELAYS = {("X", "rise"): 143e-12, ("X", "fall"): 91e-12, ("XN", "rise"): 57e-12, ("XN", "fall"): 213e-12}
FIXTURE_TOLERANCE = 0.02

# a 0 to 100 % linear ramp spends 60 % of its time between 20 % and 80 %
SLEW_SHARE = 0.6

SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
               "f": 1e-15, "a": 1e-18}

# one timing arc of su_xnx2_1: input pin, value of the other input, output pin, output edge
Arc = namedtuple("Arc", "pin side output edge")
Timing = namedtuple("Timing", "delay rising slew")


def arcs():
    return [Arc(pin, side, output, edge) for pin in "AB" for side in (0, 1) for output in ("X", "XN")
            for edge in ("rise", "fall")]


def arc_name(arc):
    other = "B" if arc.pin == "A" else "A"
    return f"{arc.pin}->{arc.output} {arc.edge} ({other}={arc.side})"


def opposite(arc):
    return arc._replace(edge="fall" if arc.edge == "rise" else "rise")


def worst(delays):
    if not delays:
        raise CrossError("no delays to take the worst of")
    return max(delays, key=lambda arc: delays[arc].delay)


# --------------------------------------------------------------------------
# Bench deck
# --------------------------------------------------------------------------

def spice_number(text, where):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not match:
        raise CrossError(f"{where}: {text!r} is not a SPICE number")
    return float(match.group(1)) * SPICE_SCALE.get(match.group(2), 1.0)


def deck_stimulus(deck):
    # The input edge and the output loads are read from the deck that was
    # simulated, so the timing run follows a change of the bench.
    try:
        text = Path(deck).read_text()
    except OSError as error:
        raise CrossError(f"{deck}: {error}")
    edge = re.findall(r"^\.param\s+tedge\s*=\s*(\S+)\s*$", text, re.M | re.I)
    if len(edge) != 1:
        raise CrossError(f"{deck}: {len(edge)} lines '.param tedge = value', expected one")
    loads = {}
    for name, node in (("CX", "x"), ("CXN", "xn")):
        found = re.findall(rf"^{name}\s+{node}\s+vss\s+(\S+)\s*$", text, re.M | re.I)
        if len(found) != 1:
            raise CrossError(f"{deck}: {len(found)} lines '{name} {node} vss value', expected one")
        loads[node] = spice_number(found[0], f"{deck}: {name}")
    if loads["x"] != loads["xn"]:
        raise CrossError(f"{deck}: loads {loads['x']:g} and {loads['xn']:g} on x and xn differ")
    edge = spice_number(edge[0], f"{deck}: tedge")
    if edge <= 0 or loads["x"] <= 0:
        raise CrossError(f"{deck}: edge {edge:g} s or load {loads['x']:g} F is not positive")
    return edge, loads["x"]


# --------------------------------------------------------------------------
# Bench re-run
# --------------------------------------------------------------------------

def slew_measures(vdd):
    lines = []
    for k, pin, rising, _ in transitions():
        first, last = (0.2, 0.8) if rising else (0.8, 0.2)
        edge = "RISE" if rising else "FALL"
        lines.append(f".meas tran slew_{k} TRIG v({pin}) VAL={first * vdd:.6g} {edge}=1 TD={k * STEP:.6e} "
                     f"TARG v({pin}) VAL={last * vdd:.6g} {edge}=1 TD={k * STEP:.6e}")
    return lines


def bench_arcs(results):
    delays = {}
    for k, pin, rising, odd in transitions():
        index = "ab".index(pin)
        side = int(PAIRS[k][1 - index])
        for output, high in (("X", odd), ("XN", not odd)):
            arc = Arc(pin.upper(), side, output, "rise" if high else "fall")
            name = f"delay_{output.lower()}_{k}"
            if name not in results or f"slew_{k}" not in results:
                raise CrossError(f"no result {name} or slew_{k} for {arc_name(arc)}")
            if arc in delays:
                raise CrossError(f"the sequence makes {arc_name(arc)} twice")
            delays[arc] = Timing(results[name], rising, results[f"slew_{k}"])
    missing = [arc_name(arc) for arc in arcs() if arc not in delays]
    if missing:
        raise CrossError(f"the sequence misses {', '.join(missing)}")
    return delays


def rerun(signoff, scratch, fixture=None):
    folder = scratch_copy(sweep_run(signoff), Path(scratch) / ("fixture" if fixture else "sweep"))
    supply_param(folder, SWEEP_VDD)
    if fixture:
        replace_cell(folder, fixture)
    lines = sweep_measures(SWEEP_VDD) + slew_measures(SWEEP_VDD)
    replace_control(folder, lines)
    results = printed(ngspice(folder), measure_names(lines), folder / "run.sp")
    return bench_arcs(results)


# --------------------------------------------------------------------------
# Timing run
# --------------------------------------------------------------------------

def netlist():
    return "\n".join([
        f"module {TOP} (in_a, in_b, x, xn);",
        "  input in_a;",
        "  input in_b;",
        "  output x;",
        "  output xn;",
        "  wire a;",
        "  wire b;",
        "  sg13g2_buf_1 driver_a (.X(a), .A(in_a));",
        "  sg13g2_buf_1 driver_b (.X(b), .A(in_b));",
        "  su_xnx2_1 dut (.X(x), .XN(xn), .A(a), .B(b));",
        "endmodule",
        "",
    ])


def sta_script(liberties, verilog, slew, load):
    # Case analysis on the other input selects the arc whose when condition
    # holds, so each side state is timed alone. Times are in ns, loads in pF.
    lines = [f"read_liberty {{{path}}}" for path in liberties]
    lines += [
        f"read_verilog {{{verilog}}}",
        f"link_design {TOP}",
        "set_cmd_units -time ns -capacitance pF",
        f"set_input_transition {slew * 1e9:.6g} [get_ports {{in_a in_b}}]",
        f"set_load {load * 1e12:.6g} [get_ports {{x xn}}]",
    ]
    for pin in "AB":
        other = "b" if pin == "A" else "a"
        for side in (0, 1):
            lines.append(f"set_case_analysis {side} [get_ports in_{other}]")
            for output in ("X", "XN"):
                for edge in ("rise", "fall"):
                    lines.append(f'puts "arc {pin} {side} {output} {edge}"')
                    lines.append(f"report_checks -unconstrained -from [get_ports in_{pin.lower()}] "
                                 f"-{edge}_to [get_ports {output.lower()}] -fields {{slew cap input_pins}} -digits 6")
            lines.append(f"unset_case_analysis [get_ports in_{other}]")
    lines += ['puts "done"', "exit", ""]
    return "\n".join(lines)


NUMBER = r"[-+]?\d+\.\d+(?:e[-+]?\d+)?"
MARKER = re.compile(r"^arc ([AB]) ([01]) (X|XN) (rise|fall)$")
ROW = re.compile(rf"^\s*(?:(?P<cap>{NUMBER})\s+)?(?P<slew>{NUMBER})\s+(?P<delay>{NUMBER})\s+(?P<time>{NUMBER})"
                 rf"\s+(?P<edge>[\^v])\s+(?P<pin>\S+)\s+\((?P<cell>[^)]+)\)\s*$")
OTHER_LINES = (
    re.compile(r"^\s*$"),
    re.compile(r"^-+$"),
    re.compile(r"^(Startpoint|Endpoint): \S+ \((input|output) port\)$"),
    re.compile(r"^Path Group: unconstrained$"),
    re.compile(r"^Path Type: max$"),
    re.compile(r"^\s*Cap\s+Slew\s+Delay\s+Time\s+Description$"),
    re.compile(rf"^\s*{NUMBER}\s+{NUMBER}\s+[\^v] input external delay$"),
    re.compile(rf"^\s*{NUMBER}\s+data arrival time$"),
    re.compile(r"^\(Path is unconstrained\)$"),
)


def path_timing(arc, lines, load):
    # delay from the cell's input pin to its output pin, in seconds
    where = f"sta, {arc_name(arc)}"
    rows = {}
    ends = {}
    for line in lines:
        row = ROW.match(line)
        if row:
            rows.setdefault(row.group("pin"), []).append(row)
            continue
        if line.startswith("No paths found"):
            raise CrossError(f"{where}: no path found")
        if not any(pattern.match(line) for pattern in OTHER_LINES):
            raise CrossError(f"{where}: unparsed line {line!r}")
        end = re.match(r"^(Startpoint|Endpoint): (\S+)", line)
        if end:
            ends.setdefault(end.group(1), []).append(end.group(2))

    if ends != {"Startpoint": [f"in_{arc.pin.lower()}"], "Endpoint": [arc.output.lower()]}:
        raise CrossError(f"{where}: path from {ends.get('Startpoint')} to {ends.get('Endpoint')}")
    pins = []
    for name in (arc.pin, arc.output):
        found = rows.get(f"dut/{name}", [])
        if len(found) != 1 or found[0].group("cell") != "su_xnx2_1":
            raise CrossError(f"{where}: {len(found)} rows for su_xnx2_1 pin dut/{name}, expected one")
        pins.append(found[0])
    start, end = pins

    expected = "^" if arc.edge == "rise" else "v"
    if end.group("edge") != expected:
        raise CrossError(f"{where}: output edge {end.group('edge')} at dut/{arc.output}")
    delay = float(end.group("delay"))
    if abs(float(end.group("time")) - float(start.group("time")) - delay) > 2e-6:
        raise CrossError(f"{where}: arrival times do not add up to the cell delay {delay:g} ns")
    if end.group("cap") is None or abs(float(end.group("cap")) - load * 1e12) > 1e-6:
        raise CrossError(f"{where}: load {end.group('cap')} pF at dut/{arc.output}, expected {load * 1e12:g} pF "
                         "with no wire load")
    return Timing(delay * 1e-9, start.group("edge") == "^", float(start.group("slew")) * 1e-9)


def sta_arcs(output, load):
    blocks = {}
    current = None
    done = False
    for line in output.splitlines():
        if line.startswith(("Error", "Warning")):
            raise CrossError(f"sta: {line}")
        marker = MARKER.match(line)
        if marker:
            arc = Arc(marker.group(1), int(marker.group(2)), marker.group(3), marker.group(4))
            if arc in blocks:
                raise CrossError(f"sta: {arc_name(arc)} reported twice")
            current = blocks[arc] = []
        elif line == "done":
            done = True
            current = None
        elif current is not None:
            current.append(line)
        elif line.strip():
            raise CrossError(f"sta: unparsed line {line!r}")
    if not done:
        raise CrossError("sta: output ends before the last arc")
    missing = [arc_name(arc) for arc in arcs() if arc not in blocks]
    if missing:
        raise CrossError(f"sta: no report for {', '.join(missing)}")
    return {arc: path_timing(arc, lines, load) for arc, lines in blocks.items()}


def run_sta(liberties, slew, load, scratch):
    if shutil.which("sta") is None:
        raise CrossError("sta is not on the PATH")
    for path in liberties:
        if not Path(path).is_file():
            raise CrossError(f"{path}: no such Liberty file")
    folder = Path(scratch)
    folder.mkdir(parents=True, exist_ok=True)
    verilog = folder / f"{TOP}.v"
    verilog.write_text(netlist())
    script = folder / "run.tcl"
    script.write_text(sta_script(liberties, verilog.resolve(), slew, load))
    return sta_arcs(sta_output(script), load)


def sta_output(script, timeout=TIMEOUT):
    """Standard output of OpenSTA on a script, run in the script's folder, which keeps run.log."""
    script = Path(script).resolve()
    try:
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], cwd=script.parent,
                                capture_output=True, text=True, errors="replace", timeout=timeout)
    except FileNotFoundError:
        raise CrossError("sta is not on the PATH")
    except subprocess.TimeoutExpired:
        raise CrossError(f"{script}: no result within {timeout} s")
    (script.parent / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise CrossError(f"{script}: sta exit status {result.returncode}, see run.log")
    if result.stderr.strip():
        raise CrossError(f"sta: {result.stderr.strip().splitlines()[0]}")
    return result.stdout


# --------------------------------------------------------------------------
# Comparison
# --------------------------------------------------------------------------

def compare(label, bench, sta, tolerance=TOLERANCE, names=("bench", "sta")):
    if not (math.isfinite(bench) and math.isfinite(sta)) or bench <= 0 or sta <= 0:
        raise CrossError(f"{label}: delay {bench:g} or {sta:g} is not a positive number")
    agree = abs(bench - sta) <= tolerance * min(bench, sta)
    print(f"{label:<44} {names[0]} {bench * 1e12:8.2f} ps  {names[1]} {sta * 1e12:8.2f} ps  "
          f"ratio {sta / bench:6.4f}  within {100 * tolerance:g} %  {'ok' if agree else 'MISMATCH'}")
    return agree


def same_edge(arc, bench, sta):
    same = bench.rising == sta.rising
    label = f"input edge of {arc_name(arc)}"
    print(f"{label:<44} bench {'rise' if bench.rising else 'fall':<11} sta {'rise' if sta.rising else 'fall':<11} "
          f"{'ok' if same else 'MISMATCH'}")
    return same


def arc_table(bench, sta):
    print(f"{'arc':<22} {'in':<5} {'bench ps':>9} {'sta ps':>9} {'ratio':>7} {'slew bench':>11} {'slew sta':>9}")
    for arc in arcs():
        print(f"{arc_name(arc):<22} {'rise' if bench[arc].rising else 'fall':<5} {bench[arc].delay * 1e12:9.2f} "
              f"{sta[arc].delay * 1e12:9.2f} {sta[arc].delay / bench[arc].delay:7.4f} "
              f"{bench[arc].slew * 1e12:11.2f} {sta[arc].slew * 1e12:9.2f}")


def edge_gap(sta, arc):
    # how far apart the two output edges of one arc are, over the smaller
    pair = sorted((sta[arc].delay, sta[opposite(arc)].delay))
    if pair[0] <= 0:
        raise CrossError(f"sta: delay of {arc_name(arc)} or its other edge is not positive")
    return pair[1] / pair[0] - 1


def check(reported, bench, sta):
    bench_worst = worst(bench)
    sta_worst = worst(sta)
    gap = edge_gap(sta, sta_worst)
    where = f"{SWEEP_CORNER} vdd={SWEEP_VDD:g}"
    arc_table(bench, sta)
    print(f"worst bench arc {arc_name(bench_worst)}, worst sta arc {arc_name(sta_worst)}")
    print(f"rise and fall of {arc_name(sta_worst)} are {100 * gap:.1f} % apart, tolerance {100 * TOLERANCE:g} %"
          f"{'' if gap > TOLERANCE else ', so a swapped edge would pass'}")
    return all([
        compare(f"worst delay {where} re-run", reported, bench[bench_worst].delay, RERUN_TOLERANCE,
                ("bench", "re-run")),
        compare(f"worst delay {where}", reported, sta[sta_worst].delay),
        compare(f"bench worst arc {arc_name(bench_worst)}", bench[bench_worst].delay, sta[bench_worst].delay),
        same_edge(bench_worst, bench[bench_worst], sta[bench_worst]),
    ])


def check_fixture(bench):
    # The stand-in cell's delay depends on the output and its edge alone, so
    # a transition credited to the wrong arc shows here.
    agree = [compare(f"stand-in {arc_name(arc)}", FIXTURE_DELAYS[arc.output, arc.edge], bench[arc].delay,
                     FIXTURE_TOLERANCE, ("stand-in", "re-run")) for arc in arcs()]
    return all(agree)


def main(argv=None):
    parser = argparse.ArgumentParser(description="OpenSTA delay of su_xnx2_1 against the sweep bench")
    parser.add_argument("--signoff", default=ROOT / "build" / "signoff" / "sumcell", type=Path)
    parser.add_argument("--scratch", default=ROOT / "build" / "sta", type=Path)
    parser.add_argument("--liberty", default=LIBERTY, type=Path)
    parser.add_argument("--kit-liberty", default=PDK_ROOT / KIT / "libs.ref" / "sg13g2_stdcell" / "lib"
                        / f"sg13g2_stdcell_{SWEEP_CORNER}.lib", type=Path)
    args = parser.parse_args(argv)
    try:
        where = f"{SWEEP_CORNER} vdd={SWEEP_VDD:g}"
        reported = 1e-12 * bench_figure(args.signoff, "xnx_sweep.delay_ps", where)
        edge, load = deck_stimulus(sweep_run(args.signoff) / "run.sp")
        sta = run_sta([args.kit_liberty, args.liberty], SLEW_SHARE * edge, load, args.scratch / "sta")
        print(f"sta: input slew {SLEW_SHARE * edge * 1e12:g} ps (20 to 80 % of a {edge * 1e12:g} ps edge), "
              f"load {load * 1e15:g} fF")
        fixture = check_fixture(rerun(args.signoff, args.scratch, ROOT / "tests" / "cases" / FIXTURE))
        bench = rerun(args.signoff, args.scratch)
        result = all([fixture, check(reported, bench, sta)])
    except (CrossError, OSError) as error:
        print(f"sta_check: {error}", file=sys.stderr)
        return 2
    return 0 if result else 1


if __name__ == "__main__":
    sys.exit(main())
