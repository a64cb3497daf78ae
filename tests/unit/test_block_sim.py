# ==========================================================================
# test_block_sim.py  tests of the block's scan testbench
# ==========================================================================

import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "tests" / "block_sim.sh"
SUMCELL = ROOT / "build" / "bin" / "sumcell"


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "su_block.v"
    subprocess.run([str(SUMCELL), "block", "--out", str(path)], check=True, capture_output=True)
    return path


def simulate(path, work, environment=None):
    return subprocess.run(["bash", str(SCRIPT), str(path), str(work)], capture_output=True, text=True,
                          env=environment, cwd=ROOT)


def edited(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))
    return path


# --------------------------------------------------------------------------
# Passing netlist
# --------------------------------------------------------------------------

def test_generated_netlist_passes(netlist, tmp_path):
    result = simulate(netlist, tmp_path / "work")
    assert result.returncode == 0, result.stdout
    assert "block_tb: pass, 512 vectors, chain of 25" in result.stdout


# --------------------------------------------------------------------------
# Wrong bits, X and broken chains
# --------------------------------------------------------------------------

# each edit of the generated netlist, and a line that the failing run must print
@pytest.mark.parametrize("old, new, message", [
    (".S(s1), .CO(c2)", ".S(c2), .CO(s1)", "block_tb: error at s1"),
    (".X(x3), .XN(xn3)", ".X(xn3), .XN(x3)", "block_tb: error at x3"),
    (".D(s2)", ".D()", "block_tb: error at s2, expected 1, read x"),
    (".SCD(q_s0)", ".SCD(a0)", "block_tb: error at flush step"),
    ("module su_block (", "module su_other (", "does not compile"),
])
def test_wrong_netlist_fails(netlist, tmp_path, old, new, message):
    edited(netlist, old, new)
    result = simulate(netlist, tmp_path / "work")
    assert result.returncode == 1
    assert message in result.stdout
    assert "block_sim: FAIL" in result.stdout


# --------------------------------------------------------------------------
# Missing and garbled inputs
# --------------------------------------------------------------------------

def test_missing_netlist_fails(tmp_path):
    result = simulate(tmp_path / "none.v", tmp_path / "work")
    assert result.returncode == 1
    assert "block_sim: FAIL, no netlist" in result.stdout


def test_garbled_netlist_fails(tmp_path):
    result = simulate(ROOT / "tests" / "cases" / "block_garbled.v", tmp_path / "work")
    assert result.returncode == 1
    assert "does not compile" in result.stdout


def test_missing_kit_models_fail(netlist, tmp_path):
    environment = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    result = simulate(netlist, tmp_path / "work", environment)
    assert result.returncode == 1
    assert "block_sim: FAIL, no kit model" in result.stdout
