# ==========================================================================
# latbit_check.py  second evaluation of the su_latbit_1 bench figures
# ==========================================================================

import argparse
import math
import re
import sys
import tomllib
from collections import namedtuple
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cross_check  # noqa: E402
import hand_power  # noqa: E402
from cross_check import CrossError, compare, number  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "sumcell.toml"
EXTRACTED = ROOT / "build" / "extracted" / "su_latbit_1.spice"
CORNER = "typ_1p20V_25C"
SUPPLY = 1.2

# read bench waveform, written by the copy of the deck
WAVE = "read_wave.txt"
VECTORS = ("v(vdd)", "v(d)", "v(we)", "v(re)", "v(pre)", "v(rbl)", "v(xdut.qn)", "v(xdut.q)")

# The read figures come from the same run as the bench's, so the waveform
# must give them almost exactly. The extremes lie inside both windows. The
# levels are taken here where RE leaves its rail (1 % of VDD from it), and
# in the bench over the 50 ps before the source edge, so that the RE edge
# has not yet coupled onto RBL in either. A factor of 2, a swapped node or a
# swapped phase changes the excursions by far more than 3 % and the levels
# by tens of percent of VDD.
DISTURB_TOLERANCE = 0.03        # relative
LEVEL_TOLERANCE   = 0.5         # % of VDD
RE_LEAVES         = 0.01        # of VDD from the rail

# The hand excursion is the charge that the precharge edge couples onto the
# storage node through its wiring to RBL, against the node's whole
# capacitance. The feedback restores the node during the edge, so the
# simulated excursion is expected below the hand figure. When this check
# was written it was 5.91 % against 6.40 % for q. The ratio must lie within
# a factor of 1.5 either way, so a factor of 2 fails.
HAND_TOLERANCE = 1.5

# kit comparison sequence of benches/kit_compare.sp, one level a step
LATCH_STEP = 2e-9
LATCH_D    = (0, 0, 1, 0, 0, 1, 1, 1, 0, 0, 0, 0)
LATCH_WE   = (0, 1, 1, 1, 0, 0, 1, 0, 0, 1, 0, 0)
LATCH_RE   = (0, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 0)
ENERGY_STEPS = (5, 11)
LATCHES = {
    "latbit": ("lat_d", "lat_rbl", "VLATBIT", "vlatbit"),
    "dlhq":   ("dlhq_d", "dlhq_q", "VDLHQ", "vdlhq"),
}

# The .meas delays and charges are taken from a transient of their own, so
# they agree within the usual 3 % of the other cross-checks.
KIT_TOLERANCE = 0.03

# The held transient settles the stored state of the end of the sequence
# (stored 0, D 0, enables low) for 1 ms with gear integration. When this
# check was written it agreed with the operating points within 0.03 %. The
# floating stack and RBL nodes settle over tens of microseconds, and a hold
# of 10 us read su_latbit_1 10 % low.
HOLD = 1e-3
HOLD_STEP = 10e-6
LEAK_TOLERANCE = 0.03

Read = namedtuple("Read", "bit rise fall close")


# --------------------------------------------------------------------------
# Reported figures
# --------------------------------------------------------------------------

def load_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise CrossError(f"{path}: {error}")


def spec_rows(config=CONFIG):
    # rows of the configuration and of the limits file that it includes
    table = load_toml(config)
    tables = [table]
    if "include" in table:
        tables.append(load_toml(ROOT / table["include"]))
    return {row["figure"]: row["name"] for part in tables for row in part.get("spec", [])
            if "figure" in row and "name" in row}


def run_folder(signoff, bench):
    return Path(signoff) / "spec" / bench / CORNER


# --------------------------------------------------------------------------
# Waveform
# --------------------------------------------------------------------------

def parse_wave(text, where):
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise CrossError(f"{where}: empty")
    names = lines[0]
    if names[0] != "time" or len(set(names)) != len(names):
        raise CrossError(f"{where}: header {' '.join(names)!r} does not start with time")
    missing = [name for name in VECTORS if name not in names]
    if missing:
        raise CrossError(f"{where}: no column for {', '.join(missing)}")
    columns = {name: [] for name in names}
    for index, row in enumerate(lines[1:], start=2):
        if len(row) != len(names):
            raise CrossError(f"{where}: line {index} has {len(row)} values, expected {len(names)}")
        for name, value in zip(names, row):
            columns[name].append(number(value, f"{where}: line {index}"))
    time = columns["time"]
    if len(time) < 2:
        raise CrossError(f"{where}: fewer than two time points")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise CrossError(f"{where}: time does not increase")
    return columns


def crossings(time, values, level, rising):
    # times at which values cross level in the given sense, interpolated
    found = []
    for k in range(1, len(time)):
        before, after = values[k - 1] - level, values[k] - level
        if (rising and before < 0 <= after) or (not rising and before > 0 >= after):
            found.append(time[k - 1] + (time[k] - time[k - 1]) * before / (before - after))
    return found


def departure(time, values, instant, level, rising):
    # last time point before instant at which values still lay beyond level, on the side they left
    for k in range(len(time) - 1, -1, -1):
        if time[k] <= instant and (values[k] <= level if rising else values[k] >= level):
            return time[k]
    raise CrossError(f"values never lay {'below' if rising else 'above'} {level:g} before {instant:g} s")


def value_at(time, values, instant):
    if not time[0] <= instant <= time[-1]:
        raise CrossError(f"instant {instant:g} s lies outside the waveform")
    for k in range(1, len(time)):
        if time[k] >= instant:
            share = (instant - time[k - 1]) / (time[k] - time[k - 1])
            return values[k - 1] + share * (values[k] - values[k - 1])
    return values[-1]


# --------------------------------------------------------------------------
# Read bench
# --------------------------------------------------------------------------

def read_cycles(wave):
    """Each read with the bit stored before it, the instants where RE leaves its rail and the end of
    its cycle. A write is taken where WE falls, with D's level at that instant, and a cycle ends where
    the next precharge starts, where D next changes, or where the waveform ends."""
    time = wave["time"]
    supply = wave["v(vdd)"][0]
    half = supply / 2
    writes = crossings(time, wave["v(we)"], half, False)
    rises = [departure(time, wave["v(re)"], edge, RE_LEAVES * supply, True)
             for edge in crossings(time, wave["v(re)"], half, True)]
    falls = [departure(time, wave["v(re)"], edge, (1 - RE_LEAVES) * supply, False)
             for edge in crossings(time, wave["v(re)"], half, False)]
    precharges = crossings(time, wave["v(pre)"], half, True)
    changes = (crossings(time, wave["v(d)"], half, True) + crossings(time, wave["v(d)"], half, False)
               + crossings(time, wave["v(we)"], half, True))
    if not writes or len(rises) != len(falls) or not rises:
        raise CrossError(f"{len(writes)} writes, {len(rises)} RE rises and {len(falls)} RE falls")

    reads = []
    for rise, fall in zip(rises, falls):
        if fall <= rise:
            raise CrossError(f"RE falls at {fall:g} s before it rises at {rise:g} s")
        earlier = [write for write in writes if write < rise]
        if not earlier:
            raise CrossError(f"read at {rise:g} s before any write")
        bit = int(value_at(time, wave["v(d)"], earlier[-1]) > half)
        ends = [edge for edge in precharges + changes if edge > fall] + [time[-1]]
        reads.append(Read(bit, rise, fall, min(ends)))
    return reads


def phases(wave, reads):
    """Window of the reads of each stored bit, from the precharge of its first read to the end of its
    last cycle."""
    time = wave["time"]
    precharges = crossings(time, wave["v(pre)"], wave["v(vdd)"][0] / 2, True)
    windows = {}
    for bit in (0, 1):
        own = [read for read in reads if read.bit == bit]
        if not own:
            raise CrossError(f"no read of a stored {bit}")
        starts = [edge for edge in precharges if edge < own[0].rise]
        if not starts:
            raise CrossError(f"no precharge before the first read of a stored {bit}")
        windows[bit] = (starts[-1], own[-1].close)
    return windows


def excursion(wave, bit, window):
    # worst distance of qn and q from their rails toward the other side, in V
    supply = wave["v(vdd)"][0]
    start, end = window
    worst = -math.inf
    for k, instant in enumerate(wave["time"]):
        if start <= instant < end:
            qn, q = wave["v(xdut.qn)"][k], wave["v(xdut.q)"][k]
            toward = (supply - qn, q) if bit == 0 else (qn, supply - q)
            worst = max(worst, *toward)
    if worst == -math.inf:
        raise CrossError(f"no time point in the window {start:g} to {end:g} s")
    return worst


def read_figures(wave):
    supply = wave["v(vdd)"][0]
    half = supply / 2
    time = wave["time"]
    reads = read_cycles(wave)
    windows = phases(wave, reads)

    flips = 0
    levels = {"precharge": {0: [], 1: []}, "rbl": {0: [], 1: []}}
    for read in reads:
        qn = value_at(time, wave["v(xdut.qn)"], read.close)
        q = value_at(time, wave["v(xdut.q)"], read.close)
        flips += (qn > half) == bool(read.bit) or (q > half) != bool(read.bit)
        levels["precharge"][read.bit].append(value_at(time, wave["v(rbl)"], read.rise))
        levels["rbl"][read.bit].append(value_at(time, wave["v(rbl)"], read.fall))

    zero, one = (excursion(wave, bit, windows[bit]) for bit in (0, 1))
    precharge_high, precharge_low = min(levels["precharge"][0]), max(levels["precharge"][1])
    rbl_low, rbl_high = max(levels["rbl"][0]), min(levels["rbl"][1])
    return {
        "reads": len(reads),
        "read_flips": flips,
        "read_disturb_pct": 100 * max(zero, one) / supply,
        "read_disturb_zero_pct": 100 * zero / supply,
        "read_disturb_one_pct": 100 * one / supply,
        "read_rbl_low_pct": 100 * rbl_low / supply,
        "read_rbl_high_pct": 100 * rbl_high / supply,
        "read_rbl_miss_pct": 100 * max(rbl_low, supply - rbl_high) / supply,
        "read_precharge_high_pct": 100 * precharge_high / supply,
        "read_precharge_low_pct": 100 * precharge_low / supply,
        "read_precharge_miss_pct": 100 * max(supply - precharge_high, precharge_low) / supply,
    }


def add_wrdata(folder):
    deck = folder / "run.sp"
    text, count = re.subn(r"^(tran\b[^\n]*\n)", r"\1set wr_singlescale\nset wr_vecnames\n"
                          rf"wrdata {WAVE} {' '.join(VECTORS)}\n", deck.read_text(), flags=re.M)
    if count != 1:
        raise CrossError(f"{deck}: {count} tran lines in the control block, expected one")
    deck.write_text(text)


ROW_FIGURES = ("read_flips", "read_disturb_pct", "read_rbl_miss_pct", "read_precharge_miss_pct")

# stand-in cell with a pass-gate read port, and the rows that it must fail
STAND_IN = ROOT / "tests" / "cases" / "latbit_read_passgate.sp"
STAND_IN_FIGURES = ("read_flips", "read_disturb_pct", "read_rbl_miss_pct")
LOGGED_FIGURES = ("read_disturb_zero_pct", "read_disturb_one_pct", "read_rbl_low_pct", "read_rbl_high_pct",
                  "read_precharge_high_pct", "read_precharge_low_pct")


def check_read(signoff, scratch):
    rows = spec_rows()
    bench = {name: cross_check.bench_figure(signoff, f"latbit_read.{name}", CORNER, rows) for name in ROW_FIGURES}
    source = run_folder(signoff, "latbit_read")
    bench.update(cross_check.logged_figures(source, LOGGED_FIGURES))
    agree = [cross_check.same_control(ROOT / "benches" / "latbit_read.sp", source / "run.sp")]
    folder = cross_check.scratch_copy(source, Path(scratch) / "latbit_read")
    cross_check.supply_param(folder, SUPPLY)
    add_wrdata(folder)
    cross_check.ngspice(folder)
    try:
        text = (folder / WAVE).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CrossError(f"{folder / WAVE}: {error}")
    cross = read_figures(parse_wave(text, folder / WAVE))
    print(f"latbit_read {CORNER}: {cross['reads']} reads in the waveform")

    agree.append(compare(f"latbit_read.reads {CORNER}", cross["reads"], 16, absolute=0))
    agree.append(compare(f"latbit_read.read_flips {CORNER}", bench["read_flips"], cross["read_flips"], absolute=0))
    for name in ("read_disturb_pct", "read_disturb_zero_pct", "read_disturb_one_pct"):
        agree.append(compare(f"latbit_read.{name} {CORNER}", bench[name], cross[name], relative=DISTURB_TOLERANCE))
    for name in ("read_rbl_low_pct", "read_rbl_high_pct", "read_rbl_miss_pct", "read_precharge_high_pct",
                 "read_precharge_low_pct", "read_precharge_miss_pct"):
        agree.append(compare(f"latbit_read.{name} {CORNER}", bench[name], cross[name], absolute=LEVEL_TOLERANCE))
    return all(agree)


def row_limits(config=CONFIG):
    # the max of each spec row, by figure
    table = load_toml(config)
    tables = [table] + ([load_toml(ROOT / table["include"])] if "include" in table else [])
    return {row["figure"]: row["max"] for part in tables for row in part.get("spec", [])
            if "figure" in row and "max" in row}


def past_limits(figures, limits, names=STAND_IN_FIGURES):
    # the figures of the stand-in that its row passes, which must be none
    missing = [name for name in names if f"latbit_read.{name}" not in limits]
    if missing:
        raise CrossError(f"no row limits {', '.join(missing)}")
    return [name for name in names if figures[name] <= limits[f"latbit_read.{name}"]]


def check_read_stand_in(signoff, scratch):
    # the bench on a cell whose read port overturns a stored 1
    source = run_folder(signoff, "latbit_read")
    folder = cross_check.scratch_copy(source, Path(scratch) / "latbit_read_stand_in")
    cross_check.replace_cell(folder, STAND_IN, "su_latbit_1")
    figures = cross_check.printed(cross_check.ngspice(folder), STAND_IN_FIGURES, folder / "run.sp")
    passed = past_limits(figures, row_limits())
    for name in STAND_IN_FIGURES:
        label = f"latbit_read.{name} {STAND_IN.stem}"
        print(f"{label:<52} bench {figures[name]:<12.7g} must fail its row         "
              f"{'MISMATCH' if name in passed else 'ok'}")
    return not passed


# --------------------------------------------------------------------------
# Hand estimate of the read disturb
# --------------------------------------------------------------------------

Device = namedtuple("Device", "name kind width drain gate source")


def extracted_cell(netlist, cell="su_latbit_1"):
    """Devices and wiring capacitances of one extracted cell, widths in um, capacitances in fF."""
    try:
        text = Path(netlist).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CrossError(f"{netlist}: {error}")
    body = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends\b", text, re.M | re.S | re.I)
    if not body:
        raise CrossError(f"{netlist}: no subcircuit {cell}")
    devices, wiring = [], {}
    for line in body.group(0).splitlines()[1:-1]:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        try:
            if fields[0].upper().startswith("X"):
                model = re.fullmatch(r"sg13_lv_([np])mos", fields[5].lower())
                width = re.search(r"\bw=(\S+)", line, re.I)
                if not model or not width:
                    raise CrossError(f"{netlist}: unparsed device line {line.strip()!r}")
                devices.append(Device(fields[0], model.group(1), hand_power.spice_number(width.group(1), "w") * 1e6,
                                      fields[1], fields[2], fields[3]))
            elif fields[0].upper().startswith("C"):
                value = hand_power.spice_number(fields[3], fields[0]) * 1e15
                for node, other in ((fields[1], fields[2]), (fields[2], fields[1])):
                    wiring.setdefault(node, {})
                    wiring[node][other] = wiring[node].get(other, 0.0) + value
            else:
                raise CrossError(f"{netlist}: unparsed line {line.strip()!r}")
        except (IndexError, hand_power.HandError) as error:
            raise CrossError(f"{netlist}: unparsed line {line.strip()!r} ({error})")
    if not devices or not wiring:
        raise CrossError(f"{netlist}: {len(devices)} devices and {len(wiring)} wired nodes")
    return devices, wiring


def node_capacitance(devices, wiring, node):
    # Every gate on the node counts its whole channel, on or off, so that the
    # estimate errs toward a smaller excursion.
    total = sum(wiring.get(node, {}).values())
    for device in devices:
        if device.gate == node:
            total += hand_power.channel(device.kind, device.width) + 2 * hand_power.side(device.kind, device.width)
        for terminal in (device.drain, device.source):
            if terminal == node:
                total += hand_power.junction(device.kind, device.width) + hand_power.side(device.kind, device.width)
    return total


def hand_excursion(devices, wiring, node, aggressor="RBL"):
    # share of an aggressor swing that its wiring couples onto the node, in % of the swing
    total = node_capacitance(devices, wiring, node)
    coupling = wiring.get(node, {}).get(aggressor, 0.0)
    if total <= 0 or coupling <= 0:
        raise CrossError(f"node {node} has {total:g} fF, {coupling:g} fF of it to {aggressor}")
    return 100 * coupling / total


def hand_agree(simulated, hand, tolerance=HAND_TOLERANCE):
    ratio = simulated / hand
    return ratio, 1 / tolerance <= ratio <= tolerance


def check_hand(signoff, scratch, netlist=EXTRACTED):
    bench = cross_check.bench_figure(signoff, "latbit_read.read_disturb_pct", CORNER, spec_rows())
    devices, wiring = extracted_cell(netlist)
    estimates = {node: hand_excursion(devices, wiring, node) for node in ("qn", "q")}
    worst = max(estimates, key=estimates.get)
    ratio, met = hand_agree(bench, estimates[worst])
    for node, value in estimates.items():
        print(f"latbit_read hand excursion of {node:<2} {value:.3f} % of VDD "
              f"({node_capacitance(devices, wiring, node):.3f} fF, "
              f"{wiring[node]['RBL']:.3f} fF to RBL)")
    label = f"latbit_read.read_disturb_pct {CORNER} over hand {worst}"
    print(f"{label:<52} bench {bench:<12.7g} check {estimates[worst]:<12.7g} ratio {ratio:.3f} within "
          f"{HAND_TOLERANCE:g}x {'ok' if met else 'MISMATCH'}")
    return met


# --------------------------------------------------------------------------
# Kit comparison
# --------------------------------------------------------------------------

def latch_outputs(data=LATCH_D, enable=LATCH_WE, start=0):
    # output of a latch, transparent while enabled, at the end of each step
    level, outputs = start, []
    for d, we in zip(data, enable):
        if we:
            level = d
        outputs.append(level)
    return outputs


def latch_measures(step=LATCH_STEP, vdd=SUPPLY):
    half = vdd / 2
    outputs = latch_outputs()
    lines = [f".tran {step / 400:.6e} {len(LATCH_D) * step:.6e}"]
    for cell, (pin, output, source, _) in LATCHES.items():
        for k in (2, 3):
            sense = "RISE" if LATCH_D[k] else "FALL"
            lines.append(f".meas tran {cell}_delay_{k} TRIG v({pin}) VAL={half:.6g} {sense}=1 TD={k * step:.6e} "
                         f"TARG v({output}) VAL={half:.6g} {sense}=1 TD={k * step:.6e}")
        for k in range(1, 11):
            if LATCH_RE[k]:
                lines.append(f".meas tran {cell}_end_{k} FIND v({output}) AT={(k + 1) * step - step / 400:.6e}")
        first, last = ENERGY_STEPS
        lines.append(f".meas tran {cell}_charge INTEG i({source}) FROM={first * step:.6e} TO={last * step:.6e}")
    return lines, outputs


def latch_results(results, outputs, vdd=SUPPLY):
    figures = {}
    writes = sum(LATCH_WE[k] and not LATCH_WE[k + 1] for k in range(ENERGY_STEPS[0], ENERGY_STEPS[1]))
    for cell in LATCHES:
        ends = {name: value for name, value in results.items() if name.startswith(f"{cell}_end_")}
        if not ends:
            raise CrossError(f"no end level of {cell}")
        misses = sum(abs(value - outputs[int(name.rsplit("_", 1)[1])] * vdd) > 0.1 * vdd
                     for name, value in ends.items())
        delays = [results[f"{cell}_delay_{k}"] for k in (2, 3)]
        figures[cell] = {"errors": misses, "delay_ps": 1e12 * max(delays),
                         "energy_fj": -1e15 * vdd * results[f"{cell}_charge"] / writes}
    for cell in LATCHES:
        if figures[cell]["delay_ps"] <= 0 or figures[cell]["energy_fj"] <= 0:
            raise CrossError(f"{cell} delay {figures[cell]['delay_ps']:g} ps or energy "
                             f"{figures[cell]['energy_fj']:g} fJ is not positive")
    return figures, {"delay": figures["latbit"]["delay_ps"] / figures["dlhq"]["delay_ps"],
                     "energy": figures["latbit"]["energy_fj"] / figures["dlhq"]["energy_fj"]}


def latch_part(folder):
    # the latches alone, as the deck's first runs hold them
    deck = folder / "run.sp"
    text, count = re.subn(r"^\.param\s+part\s*=\s*0\s*$", ".param part = 1", deck.read_text(), flags=re.M)
    step = re.search(r"^\.param\s+latch_step\s*=\s*(\S+)\s*$", text, re.M)
    if count != 1 or not step:
        raise CrossError(f"{deck}: no .param part = 0 or no latch_step")
    if not math.isclose(hand_power.spice_number(step.group(1), "latch_step"), LATCH_STEP):
        raise CrossError(f"{deck}: latch_step {step.group(1)}, expected {LATCH_STEP:g}")
    deck.write_text(text)


def check_kit(signoff, scratch):
    rows = spec_rows()
    ratios = {name: cross_check.bench_figure(signoff, f"kit_compare.latbit_{name}_ratio", CORNER, rows)
              for name in ("delay", "energy")}
    source = run_folder(signoff, "kit_compare")
    bench = cross_check.logged_figures(source, [f"{cell}_{name}" for cell in LATCHES
                                                for name in ("errors", "delay_ps", "energy_fj")])
    agree = [cross_check.same_control(ROOT / "benches" / "kit_compare.sp", source / "run.sp")]
    folder = cross_check.scratch_copy(source, Path(scratch) / "latbit_kit")
    cross_check.supply_param(folder, SUPPLY)
    latch_part(folder)
    lines, outputs = latch_measures()
    cross_check.replace_control(folder, lines)
    results = cross_check.printed(cross_check.ngspice(folder), cross_check.measure_names(lines), folder / "run.sp")
    figures, cross = latch_results(results, outputs)

    for cell in LATCHES:
        agree += [
            compare(f"kit_compare.{cell}_errors {CORNER}", bench[f"{cell}_errors"], 0, absolute=0),
            compare(f"kit_compare.{cell}_errors {CORNER} end levels", bench[f"{cell}_errors"],
                    figures[cell]["errors"], absolute=0),
            compare(f"kit_compare.{cell}_delay_ps {CORNER}", bench[f"{cell}_delay_ps"], figures[cell]["delay_ps"],
                    relative=KIT_TOLERANCE),
            compare(f"kit_compare.{cell}_energy_fj {CORNER}", bench[f"{cell}_energy_fj"],
                    figures[cell]["energy_fj"], relative=KIT_TOLERANCE),
        ]
    logged = {"delay": bench["latbit_delay_ps"] / bench["dlhq_delay_ps"],
              "energy": bench["latbit_energy_fj"] / bench["dlhq_energy_fj"]}
    for name in ("delay", "energy"):
        agree.append(compare(f"kit_compare.latbit_{name}_ratio {CORNER}", ratios[name], cross[name],
                             relative=KIT_TOLERANCE))
        agree.append(compare(f"kit_compare.latbit_{name}_ratio {CORNER} from the log", ratios[name], logged[name],
                             relative=0.005))
    return all(agree)


def hold_measures(hold=HOLD, vdd=SUPPLY):
    at = hold - HOLD_STEP
    lines = [".option method=gear", f".tran {LATCH_STEP / 400:.6e} {hold:.6e} 0 {HOLD_STEP:.6e}"]
    for cell, (_, _, source, supply) in LATCHES.items():
        lines.append(f".meas tran {cell}_hold FIND par('-v({supply})*i({source})') AT={at:.6e}")
    lines.append(f".meas tran latbit_stored FIND v(xlat.q) AT={at:.6e}")
    lines.append(f".meas tran dlhq_stored FIND v(dlhq_q) AT={at:.6e}")
    return lines


def check_leakage(signoff, scratch):
    # stored 0 and D 0 with the enables low, as the sequence leaves both latches
    # RBL floats once RE is low and drifts over the hold, so the stored node
    # q stands for the output of su_latbit_1.
    source = run_folder(signoff, "kit_compare")
    bench = cross_check.logged_figures(source, ["leak_state_misses", "latbit_leak_q0_d0_pw", "dlhq_leak_q0_d0_pw"])
    folder = cross_check.scratch_copy(source, Path(scratch) / "latbit_leak")
    cross_check.supply_param(folder, SUPPLY)
    latch_part(folder)
    lines = hold_measures()
    cross_check.replace_control(folder, lines)
    results = cross_check.printed(cross_check.ngspice(folder), cross_check.measure_names(lines), folder / "run.sp")
    held = [name for name in ("latbit_stored", "dlhq_stored") if abs(results[name]) > 0.1 * SUPPLY]
    if held:
        raise CrossError(f"{folder}/run.sp: {', '.join(held)} not low at the end of the hold, so the state is not "
                         f"stored 0")
    return all([
        compare(f"kit_compare.leak_state_misses {CORNER}", bench["leak_state_misses"], 0, absolute=0),
        compare(f"kit_compare.latbit_leak_q0_d0_pw {CORNER} held", bench["latbit_leak_q0_d0_pw"],
                1e12 * results["latbit_hold"], relative=LEAK_TOLERANCE),
        compare(f"kit_compare.dlhq_leak_q0_d0_pw {CORNER} held", bench["dlhq_leak_q0_d0_pw"],
                1e12 * results["dlhq_hold"], relative=LEAK_TOLERANCE),
    ])


# --------------------------------------------------------------------------
# Checks
# --------------------------------------------------------------------------

CHECKS = (check_read, check_read_stand_in, check_hand, check_kit, check_leakage)


def main(argv=None):
    parser = argparse.ArgumentParser(description="second evaluation of the su_latbit_1 bench figures")
    parser.add_argument("--signoff", default=ROOT / "build" / "signoff" / "sumcell", type=Path)
    parser.add_argument("--scratch", default=ROOT / "build" / "cross", type=Path)
    args = parser.parse_args(argv)

    # A check that cannot run fails the whole, after every other has reported.
    outcomes, errors = [], []
    for check in CHECKS:
        try:
            outcomes.append(check(args.signoff, args.scratch))
        except (CrossError, OSError) as error:
            errors.append(f"{check.__name__}: {error}")
    for error in errors:
        print(f"latbit: {error}", file=sys.stderr)
    if errors:
        return 2
    return 0 if all(outcomes) else 1


if __name__ == "__main__":
    sys.exit(main())
