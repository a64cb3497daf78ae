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
