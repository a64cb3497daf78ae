# ==========================================================================
# test_skew_probe.py  tests of the skewed-corner probe's judgement
# ==========================================================================

import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "tests" / "skew_probe.sh"
CASES = ["fs_-40", "fs_25", "ss_-40", "ss_25"]


def clear_but(name, line):
    errors = {case: "errors = 0" for case in CASES}
    errors[name] = line
    return errors


def judge(folder, errors):
    for name, value in errors.items():
        if value is not None:
            (folder / f"{name}.log").write_text(f"Circuit: run\n{value}\ndone\n")
    return subprocess.run(["bash", str(SCRIPT), "--logs", str(folder)], capture_output=True, text=True, cwd=ROOT)


def test_all_cases_clear(tmp_path):
    result = judge(tmp_path, {name: "errors = 0" for name in CASES})
    assert result.returncode == 0
    assert "0 of 4 skewed cases miss" in result.stdout


# a gated case just past its limit, a missing log, a garbled figure and two figures in one log
@pytest.mark.parametrize(
    "name, line, code, message",
    [
        ("fs_25", "errors = 1", 1, "gated case fs_25 misses"),
        ("ss_25", None, 2, "no log"),
        ("fs_-40", "errors = three", 2, "fs_-40 gave no single errors figure"),
        ("fs_25", "errors = 0\nerrors = 4", 2, "fs_25 gave no single errors figure"),
    ],
)
def test_failures(tmp_path, name, line, code, message):
    result = judge(tmp_path, clear_but(name, line))
    assert result.returncode == code
    assert message in result.stdout


def test_listed_misses_are_reported_without_failing(tmp_path):
    errors = {"fs_-40": "errors = 3", "fs_25": "errors = 0", "ss_-40": "errors = 12", "ss_25": "errors = 5"}
    result = judge(tmp_path, errors)
    assert result.returncode == 0
    assert "3 of 4 skewed cases miss" in result.stdout
    assert "skew su_xnx2_1 ss_-40 0.6 V: errors = 12" in result.stdout


def test_logs_option_needs_a_folder():
    result = subprocess.run(["bash", str(SCRIPT), "--logs"], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 2
