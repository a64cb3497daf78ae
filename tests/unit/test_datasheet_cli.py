# ==========================================================================
# test_datasheet_cli.py  sumcell datasheet and sumcell notes commands
# ==========================================================================

import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SUMCELL = ROOT / "build" / "bin" / "sumcell"
SIGNOFF = ROOT / "tests" / "cases" / "datasheet_signoff"


def run(*arguments):
    return subprocess.run([str(SUMCELL), *arguments], capture_output=True, text=True, cwd=ROOT)


def signoff_copy(folder):
    """The stand-in bench results, with their logs named as signoff names them."""
    target = folder / "signoff"
    shutil.copytree(SIGNOFF, target)
    for log in target.rglob("run.txt"):
        log.rename(log.with_name("run.log"))
    return target


def test_datasheet_writes_the_page_and_its_plot(tmp_path):
    result = run("datasheet", "--out", str(tmp_path), "su_xnx2_1")
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "su_xnx2_1.md").read_text() == (ROOT / "doc/datasheets/su_xnx2_1.md").read_text()
    assert (tmp_path / "su_xnx2_1_delay.svg").read_text().startswith("<?xml")
    assert "words)" in result.stdout


def test_datasheet_of_a_missing_liberty_writes_nothing(tmp_path):
    result = run("datasheet", "--slow", str(tmp_path / "none.lib"), "--out", str(tmp_path), "su_xnx2_1")
    assert result.returncode == 1
    assert "none.lib: cannot open" in result.stderr
    assert list(tmp_path.iterdir()) == []


def test_datasheet_needs_one_cell():
    assert run("datasheet").returncode == 2
    assert run("datasheet", "su_xnx2_1", "su_fa_1").returncode == 2
    assert run("datasheet", "--colour", "red", "su_xnx2_1").returncode == 2


def test_notes_writes_the_part_between_the_markers(tmp_path):
    design = tmp_path / "design.md"
    shutil.copy(ROOT / "doc/su_xnx2_1.md", design)
    result = run("notes", "--signoff", str(signoff_copy(tmp_path)), "--design", str(design), "su_xnx2_1")
    assert result.returncode == 0, result.stderr
    text = design.read_text()
    assert "| 0.6 | 4000 | 0.5 | 2 | 2 | 3000 | 0.25 | 0.75 | 4 |" in text
    assert text.startswith("# su_xnx2_1 Design Notes\n")
    assert text.endswith("<!-- End of the part written by sumcell notes. -->\n")


def test_notes_without_markers_fail_and_leave_the_file(tmp_path):
    design = tmp_path / "design.md"
    design.write_text("# Notes\n\n## 5 Figures\n\nNo markers.\n")
    result = run("notes", "--signoff", str(signoff_copy(tmp_path)), "--design", str(design), "su_xnx2_1")
    assert result.returncode == 1
    assert "design.md: no line <!-- Written by sumcell notes" in result.stderr
    assert design.read_text() == "# Notes\n\n## 5 Figures\n\nNo markers.\n"


LATCH_LIBERTY = ["--typical", "tests/cases/latbit_2x2_typ_1p20V_25C.lib",
                 "--slow", "tests/cases/latbit_2x2_slow_1p08V_125C.lib"]


def latch_signoff(folder):
    """Kit logs at both corners without figures of the latch, and no read bench."""
    target = folder / "signoff"
    for corner in ("typ_1p20V_25C", "slow_1p08V_125C"):
        log = target / "spec" / "kit_compare" / corner / "run.log"
        log.parent.mkdir(parents=True)
        log.write_text("xnx_errors = 0\nxnx_delay_ps = 230\n")
    return target


def test_datasheet_of_the_latch_writes_its_function_table(tmp_path):
    result = run("datasheet", *LATCH_LIBERTY, "--out", str(tmp_path), "su_latbit_1")
    assert result.returncode == 0, result.stderr
    page = (tmp_path / "su_latbit_1.md").read_text()
    assert "| 0 | 1 | 0 | X | hold | Z |" in page
    assert "| typ_1p20V_25C | 0.1839 |" in page
    assert "D to RBL delay (ns)" in (tmp_path / "su_latbit_1_delay.svg").read_text()


def test_datasheet_of_the_latch_with_other_notes_fails(tmp_path):
    result = run("datasheet", *LATCH_LIBERTY, "--notes", "doc/datasheets/su_xnx2_1.notes", "--out", str(tmp_path),
                 "su_latbit_1")
    assert result.returncode == 1
    assert "su_latbit_1 is a latch cell, and its notes give no kit_log record" in result.stderr
    assert list(tmp_path.iterdir()) == []


def test_notes_of_the_latch_name_the_benches_they_lack(tmp_path):
    design = tmp_path / "design.md"
    shutil.copy(ROOT / "doc/su_latbit_1.md", design)
    result = run("notes", *LATCH_LIBERTY, "--signoff", str(latch_signoff(tmp_path)), "--design", str(design),
                 "su_latbit_1")
    assert result.returncode == 0, result.stderr
    assert "no figures of kit_compare (no latbit_ figures)" in result.stdout
    assert "no figures of latbit_read" in result.stdout
    text = design.read_text()
    assert "### 5.6 Read Disturb" in text
    assert "so the figures of the latbit_read bench are not given." in text
    assert text.endswith("<!-- End of the part written by sumcell notes. -->\n")
