# ==========================================================================
# test_page_check.py  tests of the datasheet A4 page check
# ==========================================================================

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "tests" / "page_check.sh"
SHEETS = ROOT / "doc" / "datasheets"
SHELL_TOOLS = ["bash", "awk", "dirname", "basename", "mktemp", "mkdir", "rm", "tail"]
PRINT_TOOLS = ["pandoc", "chromium", "pdfinfo", "iconv"]

SENTENCE = "The cell is placed in the core rows of the block."
PARAGRAPH = ("The cell is placed in the core rows of the block next to its own well taps. Every input is driven "
             "from a gate of the same row, so the figures of the tables hold for the block as well as for the "
             "cell alone, and the load of each output stays within the range given in the pin table.")
LONG = "".join(f"\n{PARAGRAPH}\n" for _ in range(4))


def check(*pages, environment=None):
    return subprocess.run(["bash", str(SCRIPT), *map(str, pages)], capture_output=True, text=True,
                          env=environment, cwd=ROOT)


def copied(folder, cell, extra="", name=None):
    """The cell's page copied to folder with its plot and picture, with extra text appended."""
    for suffix in ["_delay.svg", ".png"]:
        shutil.copy(SHEETS / f"{cell}{suffix}", folder)
    page = folder / f"{name or cell}.md"
    page.write_text((SHEETS / f"{cell}.md").read_text() + extra)
    return page


# --------------------------------------------------------------------------
# One page around the limit
# --------------------------------------------------------------------------

# text appended to the su_fa_1 page, and the line that the run must print
@pytest.mark.parametrize("extra, code, message", [
    ("", 0, "page_check: PASS"),
    (f"\n{SENTENCE}\n", 0, "page_check: PASS"),
    (LONG, 1, "su_fa_1.md: prints on 2 A4 pages"),
], ids=["committed", "one_sentence", "four_paragraphs"])
def test_su_fa_1_page_around_limit(tmp_path, extra, code, message):
    result = check(copied(tmp_path, "su_fa_1", extra))
    assert result.returncode == code, result.stdout
    assert message in result.stdout
    assert ("page_check: PASS" in result.stdout) == (code == 0)


# --------------------------------------------------------------------------
# Several pages in one call
# --------------------------------------------------------------------------

# pages in order, the pages reported on one sheet, and the closing line
@pytest.mark.parametrize("names, printed, message", [
    (["su_fa_1", "su_xnx2_1"], ["su_fa_1", "su_xnx2_1"], "page_check: PASS"),
    (["su_fa_1", "su_fa_1_long"], ["su_fa_1"], "FAIL: {folder}/su_fa_1_long.md: prints on 2 A4 pages"),
    (["su_fa_1_long", "su_fa_1"], [], "FAIL: {folder}/su_fa_1_long.md: prints on 2 A4 pages"),
], ids=["good_good", "good_long", "long_good"])
def test_several_pages(tmp_path, names, printed, message):
    pages = {
        "su_fa_1":      copied(tmp_path, "su_fa_1"),
        "su_xnx2_1":    copied(tmp_path, "su_xnx2_1"),
        "su_fa_1_long": copied(tmp_path, "su_fa_1", LONG, "su_fa_1_long"),
    }
    result = check(*[pages[name] for name in names])
    assert result.returncode == (0 if message == "page_check: PASS" else 1), result.stdout
    assert result.stdout.splitlines()[-1].endswith(message.format(folder=tmp_path))
    for name in names:
        assert (f"{name}.md prints on one A4 page" in result.stdout) == (name in printed)


# --------------------------------------------------------------------------
# Missing and garbled inputs
# --------------------------------------------------------------------------

@pytest.mark.parametrize("arguments, message", [
    ([], "page_check: FAIL: usage: page_check.sh PAGE.md"),
    (["doc/datasheets/su_none_1.md"], "page_check: FAIL: no page doc/datasheets/su_none_1.md"),
], ids=["no_arguments", "no_page"])
def test_bad_arguments_fail(arguments, message):
    result = check(*arguments)
    assert result.returncode == 1
    assert message in result.stdout


def test_garbled_metadata_fails(tmp_path):
    page = copied(tmp_path, "su_fa_1")
    page.write_text("---\ntitle: [su_fa_1\n---\n\n" + page.read_text())
    result = check(page)
    assert result.returncode == 1
    assert f"page_check: FAIL: {page}: pandoc: YAML parse exception" in result.stdout


def test_missing_image_fails(tmp_path):
    page = copied(tmp_path, "su_fa_1")
    (tmp_path / "su_fa_1.png").unlink()
    result = check(page)
    assert result.returncode == 1
    assert f"page_check: FAIL: {page}: pandoc:" in result.stdout


def test_bytes_that_are_no_text_fail(tmp_path):
    page = copied(tmp_path, "su_fa_1")
    page.write_bytes(page.read_bytes() + b"\n\xff\xfe\n")
    result = check(page)
    assert result.returncode == 1
    assert f"page_check: FAIL: {page}: not UTF-8 text" in result.stdout


# --------------------------------------------------------------------------
# Missing tools
# --------------------------------------------------------------------------

@pytest.mark.parametrize("missing", PRINT_TOOLS)
def test_missing_tool_fails(tmp_path, missing):
    tools = tmp_path / "bin"
    tools.mkdir()
    for tool in SHELL_TOOLS + PRINT_TOOLS:
        if tool != missing:
            (tools / tool).symlink_to(shutil.which(tool))
    result = check(SHEETS / "su_fa_1.md", environment=dict(os.environ, PATH=str(tools)))
    assert result.returncode == 1
    assert result.stdout == f"page_check: FAIL: missing tool: {missing}\n"
