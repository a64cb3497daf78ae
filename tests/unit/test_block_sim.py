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

def test_swapped_adder_outputs_fail(netlist, tmp_path):
    edited(netlist, ".S(s1), .CO(c2)", ".S(c2), .CO(s1)")
    result = simulate(netlist, tmp_path / "work")
    assert result.returncode == 1
    assert "block_tb: error at s1" in result.stdout
    assert "block_sim: FAIL" in result.stdout


def test_swapped_comparator_outputs_fail(netlist, tmp_path):
    edited(netlist, ".X(x3), .XN(xn3)", ".X(xn3), .XN(x3)")
    result = simulate(netlist, tmp_path / "work")
    assert result.returncode == 1
    assert "block_tb: error at x3" in result.stdout


def test_open_capture_input_reads_x_and_fails(netlist, tmp_path):
    edited(netlist, ".D(s2)", ".D()")
    result = simulate(netlist, tmp_path / "work")
    assert result.returncode == 1
    assert "block_tb: error at s2, expected 1, read x" in result.stdout


def test_broken_chain_fails_the_flush(netlist, tmp_path):
    edited(netlist, ".SCD(q_s0)", ".SCD(a0)")
    result = simulate(netlist, tmp_path / "work")
    assert result.returncode == 1
    assert "block_tb: error at flush step" in result.stdout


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


def test_wrong_top_module_fails(netlist, tmp_path):
    edited(netlist, "module su_block (", "module su_other (")
    result = simulate(netlist, tmp_path / "work")
    assert result.returncode == 1
