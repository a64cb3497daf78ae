# ==========================================================================
# test_skew_probe.py  tests of the skewed-corner probe's judgement
# ==========================================================================

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "tests" / "skew_probe.sh"
CELLS = ["su_xnx2_1", "su_fa_1"]
CASES = ["fs_-40", "fs_25", "ss_-40", "ss_25"]


def gated_cases():
    """The gated cases as the script lists them, as (cell, case) pairs."""
    text = SCRIPT.read_text()
    line = re.search(r"^gated=\((.*)\)$", text, re.M).group(1)
    return [tuple(item.split(":")) for item in line.split()]


def ungated_cases():
    gated = set(gated_cases())
    return [(cell, case) for cell in CELLS for case in CASES if (cell, case) not in gated]


def clear_but(changes):
    errors = {(cell, case): "errors = 0" for cell in CELLS for case in CASES}
    errors.update(changes)
    return errors


def judge(folder, errors, *options):
    for (cell, case), value in errors.items():
        if value is not None:
            (folder / cell).mkdir(exist_ok=True)
            (folder / cell / f"{case}.log").write_text(f"Circuit: run\n{value}\ndone\n")
    return subprocess.run(["bash", str(SCRIPT), *options, "--logs", str(folder)], capture_output=True, text=True,
                          cwd=ROOT)


def test_all_cases_clear(tmp_path):
    result = judge(tmp_path, clear_but({}))
    assert result.returncode == 0
    assert "0 of 8 skewed cases miss" in result.stdout


def test_gated_cases_name_known_cells_and_cases():
    gated = gated_cases()
    assert gated
    assert all(cell in CELLS and case in CASES for cell, case in gated)


# each gated case just past its limit: one error fails
@pytest.mark.parametrize("cell, case", gated_cases())
def test_gated_case_with_one_error_fails(tmp_path, cell, case):
    result = judge(tmp_path, clear_but({(cell, case): "errors = 1"}))
    assert result.returncode == 1
    assert f"gated case {cell} {case} misses" in result.stdout


# a missing log, a garbled figure and two figures in one log
@pytest.mark.parametrize(
    "cell, case, line, message",
    [
        ("su_fa_1", "ss_25", None, "no log"),
        ("su_xnx2_1", "ss_25", None, "no log"),
        ("su_xnx2_1", "fs_-40", "errors = three", "su_xnx2_1 fs_-40 gave no single errors figure"),
        ("su_fa_1", "fs_25", "errors = 0\nerrors = 4", "su_fa_1 fs_25 gave no single errors figure"),
    ],
)
def test_unreadable_logs_fail(tmp_path, cell, case, line, message):
    result = judge(tmp_path, clear_but({(cell, case): line}))
    assert result.returncode == 2
    assert message in result.stdout


def test_listed_misses_are_reported_without_failing(tmp_path):
    open_cases = ungated_cases()
    changes = {pair: f"errors = {index + 3}" for index, pair in enumerate(open_cases)}
    result = judge(tmp_path, clear_but(changes))
    assert result.returncode == 0
    assert f"{len(open_cases)} of 8 skewed cases miss" in result.stdout
    cell, case = open_cases[0]
    assert f"skew {cell} {case} 0.6 V: errors = 3" in result.stdout


def test_one_cell_is_judged_alone(tmp_path):
    # the other cell's logs are absent, and only the named cell is read
    errors = {(cell, case): "errors = 0" for case in CASES for cell in ["su_fa_1"]}
    result = judge(tmp_path, errors, "--cell", "su_fa_1")
    assert result.returncode == 0
    assert "0 of 4 skewed cases miss" in result.stdout
    assert "su_xnx2_1" not in result.stdout


@pytest.mark.parametrize(
    "arguments, message",
    [
        (["--logs"], "--logs needs a folder"),
        (["--cell", "nokit_xor2_1"], "no cell nokit_xor2_1 in the probe"),
        (["--source", "build"], "--source needs --cell"),
        (["--corner", "ss"], "unknown argument --corner"),
    ],
)
def test_bad_arguments_fail(arguments, message):
    result = subprocess.run(["bash", str(SCRIPT), *arguments], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 2
    assert message in result.stdout
