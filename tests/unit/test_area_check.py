# ==========================================================================
# test_area_check.py  tests of the outline area check
# ==========================================================================

import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import area_check  # noqa: E402

LIMITS = """
[[spec]]
name   = "xnx_area"
figure = "su_xnx2_1.area_um2"
max    = 29.0304
"""


def write_cell(folder, name, width, height, boundary=True):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(1, 0)).insert(db.Box(-240, -220, width + 240, height + 390))
    if boundary:
        cell.shapes(layout.layer(189, 4)).insert(db.Box(0, 0, width, height))
    layout.write(str(folder / f"{name}.gds"))
    (folder / f"{name}.lef").write_text(
        f"MACRO {name}\n  CLASS CORE ;\n  SIZE {width / 1000:g} BY {height / 1000:g} ;\nEND {name}\n")


PENDING = "# pending\nsumcell:routed   no routed block yet\n"


def run(tmp_path, cell="su_xnx2_1", pending=PENDING):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "pending").write_text(pending)
    return area_check.main(["--limits", str(tmp_path / "limits.toml"), "--gds", str(tmp_path),
                            "--lef", str(tmp_path), "--pending", str(tmp_path / "pending"), cell])


def test_sixteen_sites_meet_the_limit_exactly(tmp_path):
    write_cell(tmp_path, "su_xnx2_1", 16 * 480, 3780)
    assert run(tmp_path) == 0


def test_five_nm_wider_misses(tmp_path):
    write_cell(tmp_path, "su_xnx2_1", 16 * 480 + 5, 3780)
    assert run(tmp_path) == 1


def test_outline_not_bounding_box(tmp_path, capsys):
    write_cell(tmp_path, "su_xnx2_1", 14 * 480, 3780)
    assert run(tmp_path) == 0
    assert "25.4016 um2" in capsys.readouterr().out


def test_lef_size_must_equal_outline(tmp_path):
    write_cell(tmp_path, "su_xnx2_1", 14 * 480, 3780)
    lef = tmp_path / "su_xnx2_1.lef"
    lef.write_text(lef.read_text().replace("SIZE 6.72", "SIZE 6.24"))
    assert run(tmp_path) == 2


def test_missing_boundary_fails(tmp_path):
    write_cell(tmp_path, "su_xnx2_1", 14 * 480, 3780, boundary=False)
    assert run(tmp_path) == 2


def test_missing_gds_fails(tmp_path):
    write_cell(tmp_path, "su_xnx2_1", 14 * 480, 3780)
    (tmp_path / "su_xnx2_1.gds").unlink()
    assert run(tmp_path) == 2


def test_garbled_gds_fails(tmp_path):
    write_cell(tmp_path, "su_xnx2_1", 14 * 480, 3780)
    garbled = Path(__file__).resolve().parents[1] / "cases" / "garbled.gds"
    (tmp_path / "su_xnx2_1.gds").write_bytes(garbled.read_bytes())
    assert run(tmp_path) == 2


def test_lef_without_size_fails(tmp_path):
    write_cell(tmp_path, "su_xnx2_1", 14 * 480, 3780)
    (tmp_path / "su_xnx2_1.lef").write_text("MACRO su_xnx2_1\nEND su_xnx2_1\n")
    assert run(tmp_path) == 2


def test_cell_without_a_row_fails(tmp_path):
    write_cell(tmp_path, "su_other_1", 14 * 480, 3780)
    assert run(tmp_path, "su_other_1") == 2


def test_garbled_limits_fail(tmp_path):
    write_cell(tmp_path, "su_xnx2_1", 14 * 480, 3780)
    (tmp_path / "limits.toml").write_text("[[spec]\nname = ")
    (tmp_path / "pending").write_text(PENDING)
    assert area_check.main(["--limits", str(tmp_path / "limits.toml"), "--gds", str(tmp_path),
                            "--lef", str(tmp_path), "--pending", str(tmp_path / "pending"), "su_xnx2_1"]) == 2


def test_listed_miss_is_printed_and_passes(tmp_path, capsys):
    write_cell(tmp_path, "su_xnx2_1", 16 * 480 + 5, 3780)
    assert run(tmp_path, pending=PENDING + "sumcell:spec:xnx_area   over sixteen sites\n") == 0
    assert "MISSED, listed in the pending list" in capsys.readouterr().out


def test_listed_row_of_another_cell_does_not_excuse_a_miss(tmp_path):
    write_cell(tmp_path, "su_xnx2_1", 16 * 480 + 5, 3780)
    assert run(tmp_path, pending=PENDING + "sumcell:spec:fa_area   over 28 sites\n") == 1


def test_missing_or_garbled_pending_list_fails(tmp_path):
    write_cell(tmp_path, "su_xnx2_1", 16 * 480, 3780)
    (tmp_path / "limits.toml").write_text(LIMITS)
    assert area_check.main(["--limits", str(tmp_path / "limits.toml"), "--gds", str(tmp_path),
                            "--lef", str(tmp_path), "--pending", str(tmp_path / "nothing"), "su_xnx2_1"]) == 2
    assert run(tmp_path, pending="a line without a key\n") == 2
