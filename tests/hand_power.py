# ==========================================================================
# hand_power.py  hand estimate of the su_xnx2_1 sweep power
# ==========================================================================

import argparse
import csv
import math
import re
import sys
from collections import namedtuple
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
VALUES = ROOT / "build" / "signoff" / "sumcell" / "spec" / "values.csv"
DECK = ROOT / "benches" / "xnx_sweep.sp"
SCHEMATIC = ROOT / "cells" / "su_xnx2_1.cdl"
EXTRACTED = ROOT / "build" / "extracted" / "su_xnx2_1.spice"

ROW = "xnx_sweep_power"
WHERE = "typ_1p20V_25C vdd=1.2"
UNIT = "uW"
SUPPLY = 1.2

# The simulated figure must lie within a factor of 1.5 of the hand figure,
# so a factor of 2 either way fails. When this check was written, the hand
# figure was 1.587 uW against 2.052 uW simulated (ratio 1.29), and the
# contention described below accounts for most of the gap. With the wiring of
# the cell as the layout engine draws it, the figures were 1.548 uW and
# 1.958 uW (ratio 1.27), and with the widths of the re-sizing study they are
# 1.777 uW and 2.091 uW (ratio 1.18).
TOLERANCE = 1.5

# The written wiring of a node may differ this much from the extraction
# before the table counts as out of date.
WIRING_DRIFT = 0.03


class HandError(Exception):
    pass


# --------------------------------------------------------------------------
# Kit figures
# --------------------------------------------------------------------------

# sg13g2_lv_nmos_psp and sg13g2_lv_pmos_psp of sg13g2_moslv_parm.lib at
# mos_tt, with pre_layout=0 as in the extracted netlist. Lengths in um,
# junction terms as (capacitance at zero bias, built-in voltage, grading).
#   channel  CV length LEcv = L + LVARO (1 + LVARL um / L) - 2 LAP + DLQ
#   overlap  LOV
#   fringe   CFRW, outer fringe per um of width and side, fF
Card = namedtuple("Card", "oxide channel overlap fringe bottom isolation gate_edge")

EPSILON_OXIDE = 3.9 * 8.854e-3                  # fF/um
LENGTH = 0.130
DIFFUSION = 0.34                                # z1 of the kit's MOS subcircuits

CARDS = {
    "n": Card(oxide     = 2.2404e-3,
              channel   = LENGTH - 2 * 0.029423 - 0.013721 - 0.020,
              overlap   = 0.029423 - 0.009,
              fringe    = 0.200,
              bottom    = (0.97636, 0.70829, 0.31309),      # fF/um2
              isolation = (0.025279, 0.79368, 0.27362),     # fF/um
              gate_edge = (0.030, 2.0, 0.5424)),            # fF/um
    "p": Card(oxide     = 1.9704e-3,
              channel   = LENGTH + 0.09695 * (1 - 0.03438 / LENGTH) - 2 * 0.025254 - 0.095922 - 0.030,
              overlap   = 0.025254 - 0.00885,
              fringe    = 0.100,
              bottom    = (0.86306, 0.7686, 0.3618),
              isolation = (0.031915, 1.7036, 0.2548),
              gate_edge = (0.027474, 1.399, 0.6475)),
}


def swing(junction):
    # charge over a 0 to SUPPLY reverse swing, divided by the swing
    zero, built_in, grading = junction
    rise = (1 + SUPPLY / built_in) ** (1 - grading) - 1
    return zero * built_in * rise / ((1 - grading) * SUPPLY)


def channel(kind, width):
    card = CARDS[kind]
    return EPSILON_OXIDE / card.oxide * card.channel * width


def side(kind, width):
    card = CARDS[kind]
    return (EPSILON_OXIDE / card.oxide * card.overlap + card.fringe) * width


def junction(kind, width):
    card = CARDS[kind]
    return (swing(card.bottom) * width * DIFFUSION
            + swing(card.isolation) * (width + 2 * DIFFUSION)
            + swing(card.gate_edge) * width)


# --------------------------------------------------------------------------
# Schematic
# --------------------------------------------------------------------------

# devices of cells/su_xnx2_1.cdl, widths in um, every length 0.13 um
Device = namedtuple("Device", "name kind width drain gate source")

DEVICES = (
    Device("MPA1", "p", 1.12, "an",      "A",       "VDD"),
    Device("MNA1", "n", 0.90, "an",      "A",       "VSS"),
    Device("MPA2", "p", 1.00, "ab",      "an",      "VDD"),
    Device("MNA2", "n", 0.90, "ab",      "an",      "VSS"),
    Device("MT1",  "p", 1.00, "x_core",  "B",       "ab"),
    Device("MT2",  "n", 0.74, "x_core",  "B",       "an"),
    Device("MT3",  "p", 1.00, "xn_core", "B",       "an"),
    Device("MT4",  "n", 0.74, "xn_core", "B",       "ab"),
    Device("MT5",  "p", 0.30, "xn_core", "x_core",  "VDD"),
    Device("MT8",  "n", 0.15, "xn_core", "x_core",  "VSS"),
    Device("MT7",  "p", 0.30, "x_core",  "xn_core", "VDD"),
    Device("MT6",  "n", 0.15, "x_core",  "xn_core", "VSS"),
    Device("MPX",  "p", 0.90, "X",       "xn_core", "VDD"),
    Device("MNX",  "n", 0.60, "X",       "xn_core", "VSS"),
    Device("MPXN", "p", 0.90, "XN",      "x_core",  "VDD"),
    Device("MNXN", "n", 0.60, "XN",      "x_core",  "VSS"),
)

# Pins A and B are driven from the bench's own driver supply, so only the
# cell's inner nodes and outputs draw from VDD.
LEVELS = {
    "an":      lambda a, b: 1 - a,
    "ab":      lambda a, b: a,
    "x_core":  lambda a, b: a ^ b,
    "xn_core": lambda a, b: 1 - (a ^ b),
    "X":       lambda a, b: a ^ b,
    "XN":      lambda a, b: 1 - (a ^ b),
}

# x_core and xn_core swing together in opposite directions, so a coupling
# between them counts twice on each. Every other coupling counts once on
# each switched node it touches.
OPPOSED = frozenset(("x_core", "xn_core"))


def factor(node, other):
    return 2 if frozenset((node, other)) == OPPOSED else 1


# --------------------------------------------------------------------------
# Node table
# --------------------------------------------------------------------------

# Capacitance of each switched node in fF, and its rises over the averaged
# steps of benches/xnx_sweep.sp (pairs 00 01 00 10 00 11 01 10 01 11 10 11
# 00, steps 1 to 12, 120 ns). Columns and their sources:
#   load      CX and CXN of the bench
#   wiring    Cw of build/extracted/su_xnx2_1.spice on the node, compared
#             with the extraction on every run
#   gate      Cox over LEcv for each gate on the node, with overlap and
#             fringe at both sides, plus overlap and fringe of the gate side
#             of each diffusion on the node
#   junction  area W z1 and STI edge W + 2 z1 of each diffusion on the node,
#             with the JUNCAP2 grading taken as charge over the swing
#   channel   half the channel of each pass device on the node (gate B)
#
# Full Cox over the whole swing overstates the gate charge. A transient of
# one 1 um device in the kit's models gives 1.27 fF (NMOS) and 0.92 fF
# (PMOS) against 1.60 fF and 1.21 fF by the formula, about 0.07 uW over the
# cell. A drain swept with its gate on a rail gives 0.80 fF (NMOS) and
# 0.63 fF (PMOS) against 0.86 fF and 0.70 fF.
Node = namedtuple("Node", "name load wiring gate junction channel rises")

NODES = (
    #    node       load   wiring  gate   junction  channel  rises
    Node("an",      0.000, 1.957,  4.322, 1.229,    0.431,   4),  # gates MPA2 MNA2, diffusions MPA1 MNA1 MT2 MT3
    Node("ab",      0.000, 0.894,  1.619, 1.194,    0.431,   4),  # diffusions MPA2 MNA2 MT1 MT4
    Node("x_core",  0.000, 3.610,  4.007, 0.743,    0.431,   4),  # gates MT5 MT8 MPXN MNXN, diffusions MT1 MT2 MT7 MT6
    Node("xn_core", 0.000, 3.127,  4.007, 0.743,    0.431,   4),  # gates MT7 MT6 MPX MNX, diffusions MT3 MT4 MT5 MT8
    Node("X",       2.100, 0.488,  0.658, 0.496,    0.000,   4),  # diffusions MPX MNX
    Node("XN",      2.100, 0.851,  0.658, 0.496,    0.000,   4),  # diffusions MPXN MNXN
)

# Left out of the hand figure:
#   contention  the feedback pair opposes the pass devices until the core
#               flips. With a 0 V probe in series with every rail device in
#               a copy of the bench, the feedback devices carry 35.6 fC over
#               the window while their node is driven the other way, about
#               0.36 uW.
#   glitches    the core nodes move part way when both inputs change (up to
#               0.27 V), about 4 fC or 0.04 uW.
#   short       short-circuit current of the inverters, too small for the
#               probes to separate from gate coupling (under 1 fC an edge).
#   leakage     about 0.2 nW before the first edge.


def total(node):
    return node.load + node.wiring + node.gate + node.junction + node.channel


def from_devices(node):
    # gate, junction and channel of one node from the device table
    gate = junction_sum = channel_sum = 0.0
    for device in DEVICES:
        if device.gate == node:
            gate += channel(device.kind, device.width)
            for terminal in (device.drain, device.source):
                gate += side(device.kind, device.width) * (factor(node, terminal) if terminal in LEVELS else 1)
        for terminal in (device.drain, device.source):
            if terminal != node:
                continue
            junction_sum += junction(device.kind, device.width)
            if device.gate in LEVELS:
                gate += side(device.kind, device.width) * factor(node, device.gate)
            else:
                gate += side(device.kind, device.width)
            if device.gate == "B":
                channel_sum += channel(device.kind, device.width) / 2
    return gate, junction_sum, channel_sum


def hand_power(nodes, window_ns):
    energy = sum(total(node) * node.rises * SUPPLY ** 2 for node in nodes)
    return energy / window_ns


# --------------------------------------------------------------------------
# Inputs
# --------------------------------------------------------------------------

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text, where):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise HandError(f"{where}: {text!r} is not a number")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def read(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise HandError(f"{path}: {error}")


def simulated(values, row=ROW, where=WHERE):
    try:
        with open(values, newline="") as stream:
            table = list(csv.DictReader(stream))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise HandError(f"{values}: unreadable ({error})")
    lines = [line for line in table if line.get("row") == row and line.get("where") == where]
    if len(lines) != 1:
        raise HandError(f"{values}: {len(lines)} values of {row} at {where}, expected one")
    line = lines[0]
    if line.get("unit") != UNIT:
        raise HandError(f"{values}: {row} at {where} is in {line.get('unit')!r}, expected {UNIT}")
    try:
        value = float(line.get("value"))
    except (TypeError, ValueError):
        raise HandError(f"{values}: {row} at {where} is {line.get('value')!r}, not a number")
    if not math.isfinite(value) or value <= 0:
        raise HandError(f"{values}: {row} at {where} is {value}, not a positive power")
    return value


def sequence(deck):
    # input sequence and averaging window of the bench, window in ns
    text = read(deck)
    step = re.search(r"^\.param\s+tstep\s*=\s*(\S+)", text, re.M | re.I)
    pattern = r"^[ \t]*compose[ \t]+{}[ \t]+values[ \t]+([01](?:[ \t]+[01])*)[ \t]*$"
    inputs = [re.search(pattern.format(name), text, re.M | re.I) for name in ("seqa", "seqb")]
    window = re.search(r"mean\(\s*i\(VDD\)\[\s*(?:(\d+)\s*\*\s*)?points\s*,\s*(\d+)\s*\*\s*points\s*-\s*1\s*\]\s*\)",
                       text, re.I)
    if not step or not all(inputs) or not window:
        raise HandError(f"{deck}: no tstep, seqa, seqb or averaged i(VDD) window found")
    a, b = ([int(level) for level in match.group(1).split()] for match in inputs)
    first, last = int(window.group(1) or 1), int(window.group(2))
    if len(a) != len(b) or not 1 <= first < last <= len(a):
        raise HandError(f"{deck}: sequences of {len(a)} and {len(b)} steps do not hold the window "
                        f"{first} to {last - 1}")
    return a, b, first, last, (last - first) * spice_number(step.group(1), f"{deck}: tstep") * 1e9


def rises(a, b, first, last):
    count = {}
    for node, level in LEVELS.items():
        trace = [level(a[k], b[k]) for k in range(first - 1, last)]
        up = sum(new > old for old, new in zip(trace, trace[1:]))
        down = sum(new < old for old, new in zip(trace, trace[1:]))
        if up != down:
            raise HandError(f"node {node} rises {up} and falls {down} times in the window, so C V^2 per rise "
                            f"does not hold")
        count[node] = up
    return count


def schematic_devices(cdl):
    text = read(cdl)
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("M"):
            continue
        width = re.search(r"\bw=(\S+)", line, re.I)
        model = re.search(r"\bsg13_lv_([np])mos\b", line, re.I)
        if len(fields) < 6 or not width or not model:
            raise HandError(f"{cdl}: unparsed device line {line.strip()!r}")
        found[fields[0]] = (model.group(1).lower(), spice_number(width.group(1), f"{cdl}: {fields[0]} w") * 1e6,
                            fields[1], fields[2], fields[3])
    if not found:
        raise HandError(f"{cdl}: no devices")
    return found


def stale_devices(found):
    problems = []
    table = {device.name: device for device in DEVICES}
    for name in sorted(set(table) ^ set(found)):
        problems.append(f"{name} is in {'the table' if name in table else 'the schematic'} only")
    for name in sorted(set(table) & set(found)):
        device = table[name]
        kind, width, drain, gate, source = found[name]
        if kind != device.kind or not math.isclose(width, device.width, abs_tol=1e-6):
            problems.append(f"{name} is {kind} {width:g} um in the schematic, {device.kind} {device.width:g} um "
                            f"in the table")
        if gate != device.gate or {drain, source} != {device.drain, device.source}:
            problems.append(f"{name} joins {drain} {gate} {source} in the schematic, {device.drain} {device.gate} "
                            f"{device.source} in the table")
    return problems


def extracted_wiring(netlist):
    text = read(netlist)
    body = re.search(r"^\.subckt\s+su_xnx2_1\b.*?^\.ends\b", text, re.M | re.S | re.I)
    if not body:
        raise HandError(f"{netlist}: no subcircuit su_xnx2_1")
    names = {node.lower(): node for node in LEVELS}
    wiring = dict.fromkeys(LEVELS, 0.0)
    count = 0
    for line in body.group(0).splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("C"):
            continue
        if len(fields) < 4:
            raise HandError(f"{netlist}: unparsed capacitor line {line.strip()!r}")
        value = spice_number(fields[3], f"{netlist}: {fields[0]}") * 1e15
        ends = [names.get(field.lower(), field) for field in fields[1:3]]
        for node, other in (ends, ends[::-1]):
            if node in wiring:
                wiring[node] += value * factor(node, other)
        count += 1
    if not count:
        raise HandError(f"{netlist}: no wiring capacitance")
    return wiring


def stale_wiring(wiring, nodes=NODES):
    problems = []
    for node in nodes:
        extracted = wiring[node.name]
        if abs(extracted - node.wiring) > WIRING_DRIFT * max(extracted, node.wiring):
            problems.append(f"wiring of {node.name} is {extracted:.3f} fF in the extraction, {node.wiring:.3f} fF "
                            f"in the table")
    return problems


def stale_rises(count, nodes=NODES):
    return [f"{node.name} rises {count[node.name]} times in the bench, {node.rises} in the table"
            for node in nodes if count[node.name] != node.rises]


# --------------------------------------------------------------------------
# Comparison
# --------------------------------------------------------------------------

def agree(simulated_uw, hand_uw, tolerance=TOLERANCE):
    ratio = simulated_uw / hand_uw
    return ratio, 1 / tolerance <= ratio <= tolerance


def report(nodes, window_ns, hand_uw, simulated_uw, ratio, met):
    print(f"{'node':<9}{'load':>7}{'wiring':>8}{'gate':>7}{'junction':>10}{'channel':>9}{'total':>8}"
          f"{'rises':>7}{'energy':>9}")
    print(f"{'':<9}{'fF':>7}{'fF':>8}{'fF':>7}{'fF':>10}{'fF':>9}{'fF':>8}{'':>7}{'fJ':>9}")
    for node in nodes:
        energy = total(node) * node.rises * SUPPLY ** 2
        print(f"{node.name:<9}{node.load:>7.3f}{node.wiring:>8.3f}{node.gate:>7.3f}{node.junction:>10.3f}"
              f"{node.channel:>9.3f}{total(node):>8.3f}{node.rises:>7d}{energy:>9.2f}")
    print(f"hand       {hand_uw:.4g} uW  (C V^2 per rise at {SUPPLY:g} V over {window_ns:g} ns)")
    print(f"simulated  {simulated_uw:.4g} uW  ({ROW} at {WHERE})")
    print(f"ratio      {ratio:.3f}  (simulated over hand, within 1/{TOLERANCE:g} to {TOLERANCE:g})  "
          f"{'ok' if met else 'MISMATCH'}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="hand estimate of the su_xnx2_1 sweep power against the bench")
    parser.add_argument("--values", default=str(VALUES), help="signoff's spec/values.csv")
    parser.add_argument("--deck", default=str(DECK))
    parser.add_argument("--schematic", default=str(SCHEMATIC))
    parser.add_argument("--extracted", default=str(EXTRACTED))
    args = parser.parse_args(argv)
    try:
        a, b, first, last, window_ns = sequence(args.deck)
        problems = (stale_rises(rises(a, b, first, last))
                    + stale_devices(schematic_devices(args.schematic))
                    + stale_wiring(extracted_wiring(args.extracted)))
        if problems:
            raise HandError("the hand table is out of date: " + "; ".join(problems))
        simulated_uw = simulated(args.values)
    except HandError as error:
        print(f"hand power: {error}", file=sys.stderr)
        return 2
    hand_uw = hand_power(NODES, window_ns)
    ratio, met = agree(simulated_uw, hand_uw)
    report(NODES, window_ns, hand_uw, simulated_uw, ratio, met)
    return 0 if met else 1


if __name__ == "__main__":
    sys.exit(main())
