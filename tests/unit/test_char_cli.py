# ==========================================================================
# test_char_cli.py  sumcell char with a failing ngspice stand-in
# ==========================================================================

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
SUMCELL = ROOT / "build" / "bin" / "sumcell"
CASES = ROOT / "tests" / "cases"

# stand-ins for ngspice, each run in the job's folder with the deck as its last argument
STAND_INS = {
    "status": "exit 1\n",
    "silent": "exit 0\n",
    "garbled": (
        'deck="${@: -1}"\n'
        'grep -o "wrdata [^ ]*" "$deck" | while read -r _ name; do printf "0 0 0 0 0 0\\n1e-9 x 0 0 0 0\\n" > "$name"; done\n'
        'grep -q "^op$" "$deck" && printf "leakage 0 -1e-1O 0 0\\n" > "$deck.log"\n'
        "exit 0\n"
    ),
}


def characterise(tmp_path, behaviour):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    stand_in = bin_folder / "ngspice"
    stand_in.write_text("#!/usr/bin/env bash\n" + STAND_INS[behaviour])
    stand_in.chmod(0o755)

    extracted = tmp_path / "extracted"
    extracted.mkdir()
    shutil.copy(CASES / "hand_power_extracted.spice", extracted / "su_xnx2_1.spice")

    # views of an earlier run, which a failed run must not leave behind
    out = tmp_path / "out"
    (out / "lib").mkdir(parents=True)
    (out / "verilog").mkdir()
    stale = [out / "lib" / "sumcell_typ_1p20V_25C.lib", out / "lib" / "sumcell_slow_1p08V_125C.lib",
             out / "verilog" / "su_xnx2_1.v"]
    for path in stale:
        path.write_text("stale\n")

    environment = dict(os.environ, PATH=f"{bin_folder}:{os.environ['PATH']}")
    result = subprocess.run([str(SUMCELL), "char", "--limits", str(ROOT / "signoff" / "sumcell.limits.toml"),
                             "--functions", str(ROOT / "cells" / "functions.tsv"), "--cells", str(ROOT / "cells"),
                             "--extracted", str(extracted), "--lef", str(ROOT / "lef"), "--out", str(out),
                             "--jobs", "2", "su_xnx2_1"],
                            capture_output=True, text=True, env=environment, cwd=tmp_path)
    return result, stale


# the first job to fail is named, a transient or the leakage job, whichever the pool ends first
@pytest.mark.parametrize("behaviour, messages", [
    ("status", ["ngspice failed"]),
    ("silent", ["no waveform", "no leakage of state"]),
    ("garbled", ["unparsed value x", "unparsed current"]),
])
def test_failed_runs_leave_no_view(tmp_path, behaviour, messages):
    assert SUMCELL.is_file(), "build/bin/sumcell is not built"
    result, stale = characterise(tmp_path, behaviour)
    assert result.returncode != 0
    assert any(message in result.stderr for message in messages), result.stderr
    assert not any(path.exists() for path in stale)


def test_missing_extraction_fails(tmp_path):
    assert SUMCELL.is_file(), "build/bin/sumcell is not built"
    (tmp_path / "extracted").mkdir()
    result = subprocess.run([str(SUMCELL), "char", "--limits", str(ROOT / "signoff" / "sumcell.limits.toml"),
                             "--functions", str(ROOT / "cells" / "functions.tsv"), "--cells", str(ROOT / "cells"),
                             "--extracted", str(tmp_path / "extracted"), "--lef", str(ROOT / "lef"),
                             "--out", str(tmp_path / "out"), "su_xnx2_1"],
                            capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode != 0
    assert "run signoff extract first" in result.stderr


@pytest.mark.parametrize("flags, message", [
    (["--corner", "typ_1p20V_25C", "--corner", "nokit_corner"], "no corner nokit_corner"),
    (["--jobs", "2x"], "usage"),
    (["--jobs", "0"], "usage"),
])
def test_refused_flags(tmp_path, flags, message):
    assert SUMCELL.is_file(), "build/bin/sumcell is not built"
    result = subprocess.run([str(SUMCELL), "char", "--limits", str(ROOT / "signoff" / "sumcell.limits.toml"),
                             "--out", str(tmp_path / "out")] + flags + ["su_xnx2_1"],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0
    assert message in result.stderr
