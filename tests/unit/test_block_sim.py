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
    assert "block_tb: pass, 512 vectors, 8 writes, 13 reads, chain of 37" in result.stdout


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
# Wrong array wiring
# --------------------------------------------------------------------------

# one bit on another word's write enable, two words on one read enable, a data bit and a read
# address bit that bypass the update register, a word line that follows update instead of its pulse
@pytest.mark.parametrize("old, new, message", [
    ("word1_bit2 (.RBL(rbl2), .D(array_data2), .WE(we1)", "word1_bit2 (.RBL(rbl2), .D(array_data2), .WE(we2)",
     "block_tb: error at rbl2, expected 1, read 0"),
    ("word3_bit0 (.RBL(rbl0), .D(array_data0), .WE(we3), .WE_N(we_n3), .RE(re3))",
     "word3_bit0 (.RBL(rbl0), .D(array_data0), .WE(we3), .WE_N(we_n3), .RE(re0))",
     "block_tb: error at rbl0, expected 1, read x"),
    (".SCE(update), .SCD(data3)", ".SCE(scan_en), .SCD(data3)", "block_tb: error at rbl3"),
    (".SCE(update), .SCD(raddr1)", ".SCE(scan_en), .SCD(raddr1)", "block_tb: error at rbl1"),
    ("we_and2 (.A(write_enable)", "we_and2 (.A(update)", "block_tb: error at rbl"),
])
def test_wrong_array_fails(netlist, tmp_path, old, new, message):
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


def test_missing_library_model_fails(netlist, tmp_path):
    edited(netlist, "su_fa_1 fa1 (", "su_nocell_1 fa1 (")
    result = simulate(netlist, tmp_path / "work")
    assert result.returncode == 1
    assert "block_sim: FAIL, no library model" in result.stdout
    assert " verilog/su_nocell_1.v" in result.stdout


def test_missing_kit_models_fail(netlist, tmp_path):
    environment = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    result = simulate(netlist, tmp_path / "work", environment)
    assert result.returncode == 1
    assert "block_sim: FAIL, no kit model" in result.stdout


# --------------------------------------------------------------------------
# Generator arguments
# --------------------------------------------------------------------------

@pytest.mark.parametrize("arguments", [["--out"], ["--bits", "4"], ["--out", "a.v", "b.v"]])
def test_block_arguments_refused(tmp_path, arguments):
    result = subprocess.run([str(SUMCELL), "block"] + arguments, capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode == 2
    assert "usage: sumcell build" in result.stderr
    assert not list(tmp_path.iterdir())


def test_block_unwritable_path_fails(tmp_path):
    (tmp_path / "file").write_text("")
    result = subprocess.run([str(SUMCELL), "block", "--out", str(tmp_path / "file" / "su_block.v")],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stderr.startswith("sumcell: ")
