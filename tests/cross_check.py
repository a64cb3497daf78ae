# ==========================================================================
# cross_check.py  second simulation of the reported bench figures
# ==========================================================================

import argparse
import concurrent.futures
import contextlib
import csv
import io
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_SPICEINIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
TIMEOUT = 900

# sweep bench sequence and time grid
PAIRS = "00 01 00 10 00 11 01 10 01 11 10 11 00".split()
STEP = 10e-9
GRID = STEP / 2000
SWEEP_CORNER = "typ_1p20V_25C"
SWEEP_VDD = 1.2

# circuits of the sweep and kit benches: roles a, b, x, xn to nodes, then supply node and source
SWEEP_NODES = ({"a": "a", "b": "b", "x": "x", "xn": "xn"}, "vdd", "VDD")
PAPER_NODES = ({"a": "pa", "b": "pb", "x": "px", "xn": "pxn"}, "vddp", "VDDP")
KIT_CIRCUITS = {
    "xnx":  ({"a": "a", "b": "b", "x": "x", "xn": "xn"}, "vxnx", "VXNX"),
    "xor":  ({"a": "xor_a", "b": "xor_b", "x": "xor_x"}, "vxor", "VXOR"),
    "xnor": ({"a": "xnor_a", "b": "xnor_b", "xn": "xnor_y"}, "vxnor", "VXNOR"),
}
KIT_CORNER = "typ_1p20V_25C"
KIT_VDD = 1.2

# adder bench sequence, each single-input transition of the truth table once
TRIPLES = ("000 010 000 100 110 100 000 001 011 001 101 111 011 "
           "111 110 010 011 010 110 111 101 100 101 001 000").split()
ADDER_CORNER = "typ_1p20V_25C"
ADDER_VDD = 1.2

# adders of the adder and kit benches: roles a, b, ci, s (sn where the node is !S) and co to nodes
ADDER_NODES = ({"a": "a", "b": "b", "ci": "ci", "s": "s", "co": "co"}, "vdd", "VDD")
PAPER_ADDER_NODES = ({"a": "pa", "b": "pb", "ci": "pc", "sn": "psn", "co": "pco"}, "vddp", "VDDP")
KIT_ADDERS = {
    "fa":    ({"a": "fa_a", "b": "fa_b", "ci": "fa_ci", "s": "fa_s", "co": "fa_co"}, "vfa", "VFA"),
    "adder": ({"a": "adder_a", "b": "adder_b", "ci": "adder_ci", "s": "adder_s", "co": "adder_co"}, "vadder",
              "VADDER"),
}

# level bench instances, one per input pair
LEVEL_CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
LEVEL_INSTANCES = ("x00", "x01", "x10", "x11")

# hand values of the stand-in cells in tests/cases
LEVELS_FIXTURE = {"low_pct": 23.0, "high_pct": 64.0}
SWEEP_FIXTURE_DELAY_PS = 213.0
STUCK_ERRORS = sum(pair.count("1") == 1 for pair in PAIRS)
ADDER_FIXTURE_DELAY_PS = 263.0
ADDER_STUCK_ERRORS = sum(triple.count("1") % 2 for triple in TRIPLES)

# stand-in of each cell: one with known delays, one with a stuck output, and their figures
STAND_INS = {
    "su_xnx2_1": ("cross_sweep_fixture.sp", "cross_sweep_stuck.sp", SWEEP_FIXTURE_DELAY_PS, STUCK_ERRORS),
    "su_fa_1":   ("cross_fa_fixture.sp", "cross_fa_stuck.sp", ADDER_FIXTURE_DELAY_PS, ADDER_STUCK_ERRORS),
}


class CrossError(Exception):
    pass


# --------------------------------------------------------------------------
# Reported figures
# --------------------------------------------------------------------------

def number(value, where):
    if isinstance(value, bool):
        raise CrossError(f"{where}: {value!r} is not a number")
    try:
        result = float(value)
    except (TypeError, ValueError):
        raise CrossError(f"{where}: {value!r} is not a number")
    if not math.isfinite(result):
        raise CrossError(f"{where}: {value!r} is not a finite number")
    return result


def spec_rows(limits):
    try:
        table = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossError(f"{limits}: {error}")
    return {row["figure"]: row["name"] for row in table.get("spec", []) if "figure" in row and "name" in row}


def report_figure(report, row):
    try:
        figures = json.loads(Path(report).read_text())["figures"]
    except (OSError, json.JSONDecodeError, KeyError, TypeError) as error:
        raise CrossError(f"{report}: unreadable ({error})")
    if not isinstance(figures, dict) or f"spec.{row}" not in figures:
        raise CrossError(f"{report}: no figure spec.{row}")
    return number(figures[f"spec.{row}"], f"{report}: spec.{row}")


def point_figures(values, row):
    try:
        with open(values, newline="") as stream:
            table = list(csv.DictReader(stream))
    except (OSError, csv.Error) as error:
        raise CrossError(f"{values}: unreadable ({error})")
    return {line.get("where"): number(line.get("value"), f"{values}: {row} at {line.get('where')}")
            for line in table if line.get("row") == row}


def bench_figure(signoff, figure, where, rows=None):
    # The report holds one value per row, the worst over corners and
    # supplies, so the value at one point is read from the value table.
    if rows is None:
        rows = spec_rows(ROOT / "signoff" / "sumcell.limits.toml")
    if figure not in rows:
        raise CrossError(f"no spec row has the figure {figure}")
    row = rows[figure]
    worst = report_figure(Path(signoff) / "report.json", row)
    points = point_figures(Path(signoff) / "spec" / "values.csv", row)
    if where not in points:
        raise CrossError(f"{signoff}: no value of {figure} at {where}")
    if not any(math.isclose(worst, value, rel_tol=1e-5, abs_tol=1e-12) for value in points.values()):
        raise CrossError(f"{signoff}: report value {worst:g} of {figure} is none of the table's values")
    return points[where]


# --------------------------------------------------------------------------
# Comparison
# --------------------------------------------------------------------------

def compare(label, bench, cross, relative=None, absolute=None):
    difference = abs(bench - cross)
    if relative is not None:
        agree = difference <= relative * min(abs(bench), abs(cross))
        limit = f"{100 * relative:g} %"
    else:
        agree = difference <= absolute
        limit = f"{absolute:g}"
    print(f"{label:<52} bench {bench:<12.7g} check {cross:<12.7g} within {limit:<6} "
          f"{'ok' if agree else 'MISMATCH'}")
    return agree


def control_block(deck):
    try:
        text = Path(deck).read_text()
    except OSError as error:
        raise CrossError(f"{deck}: {error}")
    block = re.search(r"^\.control\b.*?^\.endc\b", text, re.M | re.S | re.I)
    if not block:
        raise CrossError(f"{deck}: no .control block")
    lines = (line.strip() for line in block.group(0).splitlines())
    return [line for line in lines if line and not line.startswith("*")]


def same_control(bench, deck):
    same = control_block(bench) == control_block(deck)
    label = f"{Path(bench).name} .control in {Path(deck).parent.name}/run.sp"
    print(f"{label:<52} {'same' if same else 'differs':<40} {'ok' if same else 'MISMATCH'}")
    return same


# --------------------------------------------------------------------------
# Decks and runs
# --------------------------------------------------------------------------

def scratch_copy(source, target):
    if not (Path(source) / "run.sp").is_file():
        raise CrossError(f"{source}: no bench run (run.sp missing)")
    shutil.rmtree(target, ignore_errors=True)
    shutil.copytree(source, target)
    return Path(target)


def replace_control(folder, lines):
    deck = folder / "run.sp"
    text, count = re.subn(r"^\.control\b.*?^\.endc\b[^\n]*\n", "\n".join(lines) + "\n", deck.read_text(),
                          flags=re.M | re.S | re.I)
    if count != 1:
        raise CrossError(f"{deck}: {count} .control blocks, expected one")
    deck.write_text(text)


def replace_cell(folder, fixture, cell="su_xnx2_1"):
    cells = folder / "cells.spice"
    text, count = re.subn(rf"^\.subckt\s+{cell}\b.*?^\.ends\b[^\n]*\n?", f".include {fixture}\n",
                          cells.read_text(), flags=re.M | re.S | re.I)
    if count != 1:
        raise CrossError(f"{cells}: {count} definitions of {cell}, expected one")
    cells.write_text(text)


def ngspice(folder):
    # OMP_NUM_THREADS does not reach the thread count of ngspice itself, so
    # the copied kit file gets the house's single thread appended.
    try:
        spiceinit = KIT_SPICEINIT.read_text()
    except OSError as error:
        raise CrossError(f"kit .spiceinit: {error}")
    (folder / ".spiceinit").write_text(spiceinit + "\nset num_threads=1\n")
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT), OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True,
                                text=True, errors="replace", timeout=TIMEOUT)
    except FileNotFoundError:
        raise CrossError("ngspice is not on the PATH")
    except subprocess.TimeoutExpired:
        raise CrossError(f"{folder}/run.sp: no result within {TIMEOUT} s")
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise CrossError(f"{folder}/run.sp: ngspice exit status {result.returncode}, see run.log")
    return result.stdout


def printed(output, names, where):
    found = dict(re.findall(r"^\s*(\w+)\s*=\s*(\S+)", output, re.M))
    missing = [name for name in names if name not in found]
    if missing:
        raise CrossError(f"{where}: no result for {', '.join(missing)}")
    return {name: number(found[name], f"{where}: {name}") for name in names}


def logged_figures(folder, names):
    # Figures that no spec row holds are read from the run's own log, where
    # each must be printed exactly once.
    log = Path(folder) / "run.log"
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        raise CrossError(f"{log}: {error}")
    lines = re.findall(r"^\s*(\w+)\s*=\s*(\S+)", text, re.M)
    twice = sorted({name for name, _ in lines if name in names and sum(found == name for found, _ in lines) > 1})
    if twice:
        raise CrossError(f"{log}: {', '.join(twice)} printed more than once")
    return printed(text, names, log)


def operating_point(output, where):
    values = {}
    lines = output.splitlines()
    for index, line in enumerate(lines):
        if line.startswith("Index") and index + 2 < len(lines):
            names = line.split()[1:]
            row = lines[index + 2].split()
            if len(row) != len(names) + 1 or row[0] != "0":
                raise CrossError(f"{where}: unparsed table row {lines[index + 2]!r}")
            values.update((name, number(value, f"{where}: {name}")) for name, value in zip(names, row[1:]))
    return values


# --------------------------------------------------------------------------
# Sweep bench
# --------------------------------------------------------------------------

def transitions():
    for k in range(1, len(PAIRS)):
        changed = [i for i in range(2) if PAIRS[k][i] != PAIRS[k - 1][i]]
        if len(changed) == 1:
            rising = PAIRS[k][changed[0]] == "1"
            odd = PAIRS[k].count("1") == 1
            yield k, "ab"[changed[0]], rising, odd


def supply_param(folder, vdd):
    if not re.search(rf"^\.param\s+vdd\s*=\s*{vdd:g}\s*$", (Path(folder) / "run.sp").read_text(), re.M):
        raise CrossError(f"{folder}/run.sp: no .param vdd={vdd:g}")


def sweep_run(signoff):
    return Path(signoff) / "spec" / "xnx_sweep" / f"{SWEEP_CORNER}_vdd_{SWEEP_VDD:g}"


def transient(steps=len(PAIRS)):
    return f".tran {GRID:.6e} {steps * STEP:.6e}"


def step_measures(vdd, circuit, prefix, steps, roles, crossings):
    """End levels of every step, 50 % delays of the crossings (step, pin, rising, {output: rising}) and the
    supply power after the settling step."""
    nodes, supply, source = circuit
    half = vdd / 2
    lines = []

    # levels at the end of each step
    for k in range(steps):
        for role in roles:
            if role in nodes:
                at = (k + 1) * STEP - GRID
                lines.append(f".meas tran {prefix}end_{role}_{k} FIND v({nodes[role]}) AT={at:.6e}")

    # 50 % crossings of each output that switches
    for k, pin, rising, edges in crossings:
        trigger = f"TRIG v({nodes[pin]}) VAL={half:.6g} {'RISE' if rising else 'FALL'}=1 TD={k * STEP:.6e}"
        for role, high in edges.items():
            if role in nodes:
                target = f"TARG v({nodes[role]}) VAL={half:.6g} {'RISE' if high else 'FALL'}=1 TD={k * STEP:.6e}"
                lines.append(f".meas tran {prefix}delay_{role}_{k} {trigger} {target}")

    # supply power over the transitions, without the settling step
    lines.append(f".meas tran {prefix}power AVG par('-v({supply})*i({source})') "
                 f"FROM={STEP:.6e} TO={steps * STEP:.6e}")
    return lines


def circuit_measures(vdd, circuit, prefix=""):
    crossings = ((k, pin, rising, {"x": odd, "xn": not odd}) for k, pin, rising, odd in transitions())
    return step_measures(vdd, circuit, prefix, len(PAIRS), ("a", "b", "x", "xn"), crossings)


def sweep_measures(vdd):
    return [transient()] + circuit_measures(vdd, SWEEP_NODES)


def measure_names(lines):
    return [line.split()[2] for line in lines if line.startswith(".meas")]


def worst_delay(results, prefix=""):
    delays = [value for name, value in results.items()
              if re.fullmatch(rf"{re.escape(prefix)}delay_(xn?|sn?|co)_\d+", name)]
    if not delays:
        raise CrossError(f"no delay measured for {prefix or 'the cell'}")
    return max(delays)


def sweep_misses(levels, vdd, prefix="", outputs=("x", "xn")):
    def end(role, k):
        if f"{prefix}end_{role}_{k}" not in levels:
            raise CrossError(f"no level {prefix}end_{role}_{k}")
        return levels[f"{prefix}end_{role}_{k}"]

    misses = 0
    for k, pair in enumerate(PAIRS):
        for node, level in zip("ab", pair):
            if abs(end(node, k) - int(level) * vdd) > 0.1 * vdd:
                raise CrossError(f"input {prefix}{node} at the end of step {k} is not the sequence's {level}")
        odd = pair.count("1") == 1
        if "x" in outputs:
            misses += abs(end("x", k) - odd * vdd) > 0.1 * vdd
        if "xn" in outputs:
            misses += abs(end("xn", k) - (not odd) * vdd) > 0.1 * vdd
    return misses


def check_sweep(signoff, scratch):
    where = f"{SWEEP_CORNER} vdd={SWEEP_VDD:g}"
    bench = {name: bench_figure(signoff, f"xnx_sweep.{name}", where)
             for name in ("errors", "delay_ps", "power_uw", "pdp_fj")}
    folder = scratch_copy(sweep_run(signoff), Path(scratch) / "sweep")
    supply_param(folder, SWEEP_VDD)

    lines = sweep_measures(SWEEP_VDD)
    replace_control(folder, lines)
    results = printed(ngspice(folder), measure_names(lines), folder / "run.sp")

    delays = [value for name, value in results.items() if name.startswith("delay_")]
    delay_ps = 1e12 * worst_delay(results)
    power_uw = 1e6 * results["power"]
    misses = sweep_misses(results, SWEEP_VDD)
    print(f"xnx_sweep {where}: {len(delays)} delays over {len(delays) // 2} single-input transitions")
    return all([
        compare(f"xnx_sweep.errors {where}", bench["errors"], 0, absolute=0),
        compare(f"xnx_sweep.errors {where} end levels", bench["errors"], misses, absolute=0),
        compare(f"xnx_sweep.delay_ps {where}", bench["delay_ps"], delay_ps, relative=0.03),
        compare(f"xnx_sweep.power_uw {where}", bench["power_uw"], power_uw, relative=0.03),
        compare(f"xnx_sweep.pdp_fj {where} delay*power", bench["pdp_fj"],
                bench["delay_ps"] * bench["power_uw"] * 1e-3, relative=0.005),
    ])


def check_stand_ins(source, bench, prefixes, label, scratch):
    # The stand-in cells of tests/cases in the run deck of a bench: one run
    # with a known worst delay for each cell, and one with stuck outputs.
    agree = [same_control(ROOT / "benches" / f"{bench}.sp", source / "run.sp")]
    for kind in ("fixture", "stuck"):
        name = f"{label}_{kind}"
        folder = scratch_copy(source, Path(scratch) / name)
        for cell in prefixes:
            fixture, stuck, _, _ = STAND_INS[cell]
            replace_cell(folder, ROOT / "tests" / "cases" / (fixture if kind == "fixture" else stuck), cell)
        figures = [f"{prefix}{figure}" for prefix in prefixes.values() for figure in ("errors", "delay_ps")]
        results = printed(ngspice(folder), figures, folder / "run.sp")
        for cell, prefix in prefixes.items():
            _, _, delay_ps, stuck_errors = STAND_INS[cell]
            errors, delay = f"{prefix}errors", f"{prefix}delay_ps"
            if kind == "fixture":
                agree.append(compare(f"{bench}.{errors} {name}", results[errors], 0, absolute=0))
                agree.append(compare(f"{bench}.{delay} {name}", results[delay], delay_ps, relative=0.02))
            else:
                agree.append(compare(f"{bench}.{errors} {name}", results[errors], stuck_errors, absolute=0))
    return all(agree)


def check_sweep_fixtures(signoff, scratch):
    return check_stand_ins(sweep_run(signoff), "xnx_sweep", {"su_xnx2_1": ""}, "sweep", scratch)


def check_paper(signoff, scratch):
    where = f"{SWEEP_CORNER} vdd={SWEEP_VDD:g}"
    source = sweep_run(signoff)
    bench = logged_figures(source, ["paper_errors", "paper_delay_ps", "paper_power_uw", "paper_pdp_fj"])
    folder = scratch_copy(source, Path(scratch) / "paper")
    supply_param(folder, SWEEP_VDD)

    lines = [transient()] + circuit_measures(SWEEP_VDD, PAPER_NODES, "paper_")
    replace_control(folder, lines)
    results = printed(ngspice(folder), measure_names(lines), folder / "run.sp")

    delay_ps = 1e12 * worst_delay(results, "paper_")
    power_uw = 1e6 * results["paper_power"]
    misses = sweep_misses(results, SWEEP_VDD, "paper_")
    return all([
        compare(f"xnx_sweep.paper_errors {where} end levels", bench["paper_errors"], misses, absolute=0),
        compare(f"xnx_sweep.paper_delay_ps {where}", bench["paper_delay_ps"], delay_ps, relative=0.03),
        compare(f"xnx_sweep.paper_power_uw {where}", bench["paper_power_uw"], power_uw, relative=0.03),
        compare(f"xnx_sweep.paper_pdp_fj {where} delay*power", bench["paper_pdp_fj"],
                bench["paper_delay_ps"] * bench["paper_power_uw"] * 1e-3, relative=0.005),
    ])


# --------------------------------------------------------------------------
# Adder bench
# --------------------------------------------------------------------------

def adder_outputs(triple):
    ones = triple.count("1")
    return {"s": ones % 2, "sn": 1 - ones % 2, "co": int(ones >= 2)}


def adder_transitions():
    # The sum switches at every step, the carry only where the majority
    # changes. Each output that switches is given with its new level.
    for k in range(1, len(TRIPLES)):
        changed = [i for i in range(3) if TRIPLES[k][i] != TRIPLES[k - 1][i]]
        if len(changed) == 1:
            old, new = adder_outputs(TRIPLES[k - 1]), adder_outputs(TRIPLES[k])
            edges = {role: bool(level) for role, level in new.items() if level != old[role]}
            yield k, ("a", "b", "ci")[changed[0]], TRIPLES[k][changed[0]] == "1", edges


def adder_run(signoff):
    return Path(signoff) / "spec" / "fa_sweep" / f"{ADDER_CORNER}_vdd_{ADDER_VDD:g}"


def adder_measures(vdd, circuit, prefix=""):
    return step_measures(vdd, circuit, prefix, len(TRIPLES), ("a", "b", "ci", "s", "sn", "co"), adder_transitions())


def adder_misses(levels, vdd, prefix="", outputs=("s", "co")):
    def end(role, k):
        if f"{prefix}end_{role}_{k}" not in levels:
            raise CrossError(f"no level {prefix}end_{role}_{k}")
        return levels[f"{prefix}end_{role}_{k}"]

    misses = 0
    for k, triple in enumerate(TRIPLES):
        for node, level in zip(("a", "b", "ci"), triple):
            if abs(end(node, k) - int(level) * vdd) > 0.1 * vdd:
                raise CrossError(f"input {prefix}{node} at the end of step {k} is not the sequence's {level}")
        wanted = adder_outputs(triple)
        misses += sum(abs(end(role, k) - wanted[role] * vdd) > 0.1 * vdd for role in outputs)
    return misses


def check_adder(signoff, scratch):
    # The cell and the paper's adder are measured in one run.
    where = f"{ADDER_CORNER} vdd={ADDER_VDD:g}"
    bench = {name: bench_figure(signoff, f"fa_sweep.{name}", where)
             for name in ("errors", "delay_ps", "power_uw", "pdp_fj")}
    source = adder_run(signoff)
    paper = logged_figures(source, ["paper_errors", "paper_delay_ps", "paper_power_uw", "paper_pdp_fj"])
    folder = scratch_copy(source, Path(scratch) / "adder")
    supply_param(folder, ADDER_VDD)

    lines = ([transient(len(TRIPLES))] + adder_measures(ADDER_VDD, ADDER_NODES)
             + adder_measures(ADDER_VDD, PAPER_ADDER_NODES, "paper_"))
    replace_control(folder, lines)
    results = printed(ngspice(folder), measure_names(lines), folder / "run.sp")

    delays = [name for name in results if name.startswith("delay_")]
    delay_ps = 1e12 * worst_delay(results)
    power_uw = 1e6 * results["power"]
    misses = adder_misses(results, ADDER_VDD)
    paper_delay_ps = 1e12 * worst_delay(results, "paper_")
    paper_power_uw = 1e6 * results["paper_power"]
    paper_misses = adder_misses(results, ADDER_VDD, "paper_", ("sn", "co"))
    print(f"fa_sweep {where}: {len(delays)} delays over {len(TRIPLES) - 1} single-input transitions")
    return all([
        compare(f"fa_sweep.errors {where}", bench["errors"], 0, absolute=0),
        compare(f"fa_sweep.errors {where} end levels", bench["errors"], misses, absolute=0),
        compare(f"fa_sweep.delay_ps {where}", bench["delay_ps"], delay_ps, relative=0.03),
        compare(f"fa_sweep.power_uw {where}", bench["power_uw"], power_uw, relative=0.03),
        compare(f"fa_sweep.pdp_fj {where} delay*power", bench["pdp_fj"],
                bench["delay_ps"] * bench["power_uw"] * 1e-3, relative=0.005),
        compare(f"fa_sweep.paper_errors {where} end levels", paper["paper_errors"], paper_misses, absolute=0),
        compare(f"fa_sweep.paper_delay_ps {where}", paper["paper_delay_ps"], paper_delay_ps, relative=0.03),
        compare(f"fa_sweep.paper_power_uw {where}", paper["paper_power_uw"], paper_power_uw, relative=0.03),
        compare(f"fa_sweep.paper_pdp_fj {where} delay*power", paper["paper_pdp_fj"],
                paper["paper_delay_ps"] * paper["paper_power_uw"] * 1e-3, relative=0.005),
    ])


def check_adder_fixtures(signoff, scratch):
    return check_stand_ins(adder_run(signoff), "fa_sweep", {"su_fa_1": ""}, "adder", scratch)


# --------------------------------------------------------------------------
# Kit comparison bench
# --------------------------------------------------------------------------

def kit_ratios(delays, energies):
    slower = max(delays["xor"], delays["xnor"])
    pair = energies["xor"] + energies["xnor"]
    if slower <= 0 or pair <= 0:
        raise CrossError(f"kit delay {slower:g} or kit energy {pair:g} is not positive")
    return delays["xnx"] / slower, energies["xnx"] / pair


def adder_ratios(delays, energies):
    if delays["adder"] <= 0 or energies["adder"] <= 0:
        raise CrossError(f"kit adder delay {delays['adder']:g} or energy {energies['adder']:g} is not positive")
    return delays["fa"] / delays["adder"], energies["fa"] / energies["adder"]


def kit_run(signoff):
    return Path(signoff) / "spec" / "kit_compare" / KIT_CORNER


def check_kit(signoff, scratch):
    where = KIT_CORNER
    ratios = {name: bench_figure(signoff, f"kit_compare.xnx_{name}_ratio", where) for name in ("delay", "energy")}
    adder = {name: bench_figure(signoff, f"kit_compare.fa_{name}_ratio", where) for name in ("delay", "energy")}
    source = kit_run(signoff)
    bench = logged_figures(source, [f"{cell}_{name}" for cell in (*KIT_CIRCUITS, *KIT_ADDERS)
                                    for name in ("errors", "delay_ps", "energy_fj")])
    folder = scratch_copy(source, Path(scratch) / "kit")
    supply_param(folder, KIT_VDD)

    # The adders run beside the gates, over the longer sequence.
    lines = [transient(max(len(PAIRS), len(TRIPLES)))]
    for cell, circuit in KIT_CIRCUITS.items():
        lines += circuit_measures(KIT_VDD, circuit, f"{cell}_")
    for cell, circuit in KIT_ADDERS.items():
        lines += adder_measures(KIT_VDD, circuit, f"{cell}_")
    replace_control(folder, lines)
    results = printed(ngspice(folder), measure_names(lines), folder / "run.sp")

    # energy over the twelve transitions, without the settling step
    span = (len(PAIRS) - 1) * STEP
    delays = {cell: worst_delay(results, f"{cell}_") for cell in KIT_CIRCUITS}
    energies = {cell: results[f"{cell}_power"] * span for cell in KIT_CIRCUITS}
    delay_ratio, energy_ratio = kit_ratios(delays, energies)
    logged_ratios = kit_ratios({cell: bench[f"{cell}_delay_ps"] for cell in KIT_CIRCUITS},
                               {cell: bench[f"{cell}_energy_fj"] for cell in KIT_CIRCUITS})
    print(f"kit_compare {where}: slower kit cell {max(('xor', 'xnor'), key=delays.get)}")

    agree = []
    for cell, (nodes, _, _) in KIT_CIRCUITS.items():
        misses = sweep_misses(results, KIT_VDD, f"{cell}_", [role for role in ("x", "xn") if role in nodes])
        agree += [
            compare(f"kit_compare.{cell}_errors {where}", bench[f"{cell}_errors"], 0, absolute=0),
            compare(f"kit_compare.{cell}_errors {where} end levels", bench[f"{cell}_errors"], misses, absolute=0),
            compare(f"kit_compare.{cell}_delay_ps {where}", bench[f"{cell}_delay_ps"], 1e12 * delays[cell],
                    relative=0.03),
            compare(f"kit_compare.{cell}_energy_fj {where}", bench[f"{cell}_energy_fj"], 1e15 * energies[cell],
                    relative=0.03),
        ]

    # energy over the 24 transitions of the adders
    adder_span = (len(TRIPLES) - 1) * STEP
    delays.update((cell, worst_delay(results, f"{cell}_")) for cell in KIT_ADDERS)
    energies.update((cell, results[f"{cell}_power"] * adder_span) for cell in KIT_ADDERS)
    adder_delay_ratio, adder_energy_ratio = adder_ratios(delays, energies)
    logged_adder_ratios = adder_ratios({cell: bench[f"{cell}_delay_ps"] for cell in KIT_ADDERS},
                                       {cell: bench[f"{cell}_energy_fj"] for cell in KIT_ADDERS})
    for cell in KIT_ADDERS:
        misses = adder_misses(results, KIT_VDD, f"{cell}_")
        agree += [
            compare(f"kit_compare.{cell}_errors {where}", bench[f"{cell}_errors"], 0, absolute=0),
            compare(f"kit_compare.{cell}_errors {where} end levels", bench[f"{cell}_errors"], misses, absolute=0),
            compare(f"kit_compare.{cell}_delay_ps {where}", bench[f"{cell}_delay_ps"], 1e12 * delays[cell],
                    relative=0.03),
            compare(f"kit_compare.{cell}_energy_fj {where}", bench[f"{cell}_energy_fj"], 1e15 * energies[cell],
                    relative=0.03),
        ]

    return all(agree + [
        compare(f"kit_compare.xnx_delay_ratio {where}", ratios["delay"], delay_ratio, relative=0.03),
        compare(f"kit_compare.xnx_energy_ratio {where}", ratios["energy"], energy_ratio, relative=0.03),
        compare(f"kit_compare.xnx_delay_ratio {where} from the log", ratios["delay"], logged_ratios[0],
                relative=0.005),
        compare(f"kit_compare.xnx_energy_ratio {where} from the log", ratios["energy"], logged_ratios[1],
                relative=0.005),
        compare(f"kit_compare.fa_delay_ratio {where}", adder["delay"], adder_delay_ratio, relative=0.03),
        compare(f"kit_compare.fa_energy_ratio {where}", adder["energy"], adder_energy_ratio, relative=0.03),
        compare(f"kit_compare.fa_delay_ratio {where} from the log", adder["delay"], logged_adder_ratios[0],
                relative=0.005),
        compare(f"kit_compare.fa_energy_ratio {where} from the log", adder["energy"], logged_adder_ratios[1],
                relative=0.005),
    ])


def check_kit_fixtures(signoff, scratch):
    return check_stand_ins(kit_run(signoff), "kit_compare", {"su_xnx2_1": "xnx_", "su_fa_1": "fa_"}, "kit", scratch)


# --------------------------------------------------------------------------
# Level bench
# --------------------------------------------------------------------------

def core_levels(levels, instances):
    pairs = [(levels[f"v({name}.x_core)"], levels[f"v({name}.xn_core)"]) for name in instances]
    supply = levels["v(vdd)"]
    return {"low_pct": 100 * max(min(pair) for pair in pairs) / supply,
            "high_pct": 100 * min(max(pair) for pair in pairs) / supply}


def check_levels(signoff, scratch):
    agree = []
    for corner in LEVEL_CORNERS:
        bench = {name: bench_figure(signoff, f"xnx_levels.{name}", corner) for name in ("low_pct", "high_pct")}
        folder = scratch_copy(Path(signoff) / "spec" / "xnx_levels" / corner, Path(scratch) / f"levels_{corner}")
        lines = [".op"] + [f".print op v({name}.x_core) v({name}.xn_core)" for name in LEVEL_INSTANCES]
        replace_control(folder, lines + [".print op v(vdd)"])
        levels = operating_point(ngspice(folder), folder / "run.sp")
        wanted = [f"v({name}.{node})" for name in LEVEL_INSTANCES for node in ("x_core", "xn_core")] + ["v(vdd)"]
        missing = [name for name in wanted if name not in levels]
        if missing:
            raise CrossError(f"{folder}/run.sp: no operating point for {', '.join(missing)}")
        cross = core_levels(levels, LEVEL_INSTANCES)
        for name in ("low_pct", "high_pct"):
            agree.append(compare(f"xnx_levels.{name} {corner}", bench[name], cross[name], absolute=0.01))
    return all(agree)


def check_levels_fixture(signoff, scratch):
    source = Path(signoff) / "spec" / "xnx_levels" / LEVEL_CORNERS[0]
    agree = [same_control(ROOT / "benches" / "xnx_levels.sp", source / "run.sp")]
    folder = scratch_copy(source, Path(scratch) / "levels_fixture")
    replace_cell(folder, ROOT / "tests" / "cases" / "cross_levels_fixture.sp")
    results = printed(ngspice(folder), list(LEVELS_FIXTURE), folder / "run.sp")
    for name, value in LEVELS_FIXTURE.items():
        agree.append(compare(f"xnx_levels.{name} levels_fixture", results[name], value, absolute=0.01))
    return all(agree)


# --------------------------------------------------------------------------
# Checks
# --------------------------------------------------------------------------

CHECKS = (check_sweep, check_sweep_fixtures, check_paper, check_adder, check_adder_fixtures, check_kit,
          check_kit_fixtures, check_levels, check_levels_fixture)

# the longest checks start first, so that the pool's workers end together
RUN_FIRST = (check_kit_fixtures, check_kit, check_adder_fixtures, check_adder)


def run_order(checks):
    first = [check for check in RUN_FIRST if check in checks]
    return first + [check for check in checks if check not in first]


def run_check(check, signoff, scratch):
    # A check's lines are kept until it ends, so the report reads in the
    # order of the checks whichever finishes first.
    output = io.StringIO()
    try:
        with contextlib.redirect_stdout(output):
            agree = check(signoff, scratch)
    except (CrossError, OSError) as error:
        return output.getvalue(), False, f"{check.__name__}: {error}"
    return output.getvalue(), agree, None


def main(argv=None):
    parser = argparse.ArgumentParser(description="second simulation of the reported bench figures")
    parser.add_argument("--signoff", default=ROOT / "build" / "signoff" / "sumcell", type=Path)
    parser.add_argument("--scratch", default=ROOT / "build" / "cross", type=Path)
    parser.add_argument("--jobs", default=len(os.sched_getaffinity(0)), type=int,
                        help="checks run at once, one single-threaded ngspice each")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs takes 1 or more")

    if args.jobs == 1:
        outcomes = [run_check(check, args.signoff, args.scratch) for check in CHECKS]
    else:
        with concurrent.futures.ProcessPoolExecutor(max_workers=args.jobs) as pool:
            futures = {check: pool.submit(run_check, check, args.signoff, args.scratch) for check in run_order(CHECKS)}
            outcomes = [futures[check].result() for check in CHECKS]

    # A check that cannot run fails the whole, after every other has reported.
    errors = []
    for output, _, error in outcomes:
        print(output, end="")
        if error:
            errors.append(error)
    for error in errors:
        print(f"cross: {error}", file=sys.stderr)
    if errors:
        return 2
    return 0 if all(agree for _, agree, _ in outcomes) else 1


if __name__ == "__main__":
    sys.exit(main())
