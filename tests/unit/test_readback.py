# ==========================================================================
# test_readback.py  GDS read-back against hand-written dumps
# ==========================================================================

import subprocess
import sys
from pathlib import Path

import pytest

TESTS = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(TESTS))

import klayout.db as db  # noqa: E402
import readback  # noqa: E402

SCRIPT = TESTS / "readback.py"
GARBLED = TESTS / "cases" / "garbled.gds"
TOP = "readback_top"


# ==========================================================================
# Sample layout and its dump
# ==========================================================================

def write_layout(path, layout):
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(str(path), options)


def sample_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    active = layout.layer(1, 0)
    metal1 = layout.layer(8, 0)
    metal1_text = layout.layer(8, 25)
    metal2_text = layout.layer(10, 25)

    leaf = layout.create_cell("readback_leaf")
    leaf.shapes(active).insert(db.Box(0, 0, 100, 200))
    leaf.shapes(metal1).insert(db.Polygon([
        db.Point(0, 0), db.Point(300, 0), db.Point(300, 100),
        db.Point(100, 100), db.Point(100, 300), db.Point(0, 300),
    ]))
    leaf.shapes(metal1_text).insert(db.Text("A", db.Trans(50, 60)))

    middle = layout.create_cell("readback_middle")
    middle.insert(db.CellInstArray(leaf.cell_index(), db.Trans(db.Trans.R270, 1000, 0)))

    top = layout.create_cell(TOP)
    top.shapes(active).insert(db.Box(-100, -3000, 200, -2800))
    top.shapes(metal1).insert(db.Polygon([
        db.Point(0, -1000), db.Point(0, -500), db.Point(500, -500), db.Point(1000, -1000),
    ]))
    top.shapes(metal1).insert(db.Path([db.Point(0, 2000), db.Point(1000, 2000)], 160))
    top.shapes(metal1).insert(db.Path([db.Point(0, 0), db.Point(1000, 0), db.Point(1000, 800)], 160, 80, 80))
    top.shapes(metal2_text).insert(db.Text("Y", db.Trans(db.Trans.R90, 300, -2900)))

    top.insert(db.CellInstArray(leaf.cell_index(), db.Trans(db.Trans.R90, 5000, 0)))
    top.insert(db.CellInstArray(leaf.cell_index(), db.Trans(db.Trans.M0, 6000, 0)))
    top.insert(db.CellInstArray(middle.cell_index(), db.Trans(db.Trans.M0, 20000, 0)))
    top.insert(db.CellInstArray(leaf.cell_index(), db.Trans(db.Trans.M90, 8000, 1000),
                                db.Vector(400, 0), db.Vector(0, 500), 2, 2))
    return layout


def sample_dump():
    lines = [
        "# sumcell polygon dump",
        f"cell {TOP}",
        "polygon 1/0 -100,-3000 200,-3000 200,-2800 -100,-2800",
        "polygon 8/0 0,-1000 1000,-1000 500,-500 0,-500",
        "polygon 8/0 0,1920 1000,1920 1000,2080 0,2080",
        "polygon 8/0 -80,-80 1080,-80 1080,880 920,880 920,80 -80,80",
        "text 10/25 300,-2900 Y",
    ]

    # leaf rotated by 90 degrees
    lines += [
        "polygon 1/0 4800,0 5000,0 5000,100 4800,100",
        "polygon 8/0 4700,0 5000,0 5000,300 4900,300 4900,100 4700,100",
        "text 8/25 4940,50 A",
    ]

    # leaf mirrored about the x axis
    lines += [
        "polygon 1/0 6000,-200 6100,-200 6100,0 6000,0",
        "polygon 8/0 6000,-300 6100,-300 6100,-100 6300,-100 6300,0 6000,0",
        "text 8/25 6050,-60 A",
    ]

    # leaf at R270 inside a cell mirrored about the x axis
    lines += [
        "polygon 1/0 21000,0 21200,0 21200,100 21000,100",
        "polygon 8/0 21000,0 21300,0 21300,100 21100,100 21100,300 21000,300",
        "text 8/25 21060,50 A",
    ]

    # 2 by 2 array mirrored about the y axis
    for column in range(2):
        for row in range(2):
            x = 400 * column
            y = 500 * row
            lines += [
                f"polygon 1/0 {7900 + x},{1000 + y} {8000 + x},{1000 + y} {8000 + x},{1200 + y} {7900 + x},{1200 + y}",
                f"polygon 8/0 {7700 + x},{1000 + y} {8000 + x},{1000 + y} {8000 + x},{1300 + y} "
                f"{7900 + x},{1300 + y} {7900 + x},{1100 + y} {7700 + x},{1100 + y}",
                f"text 8/25 {7950 + x},{1060 + y} A",
            ]
    return lines


@pytest.fixture
def sample(tmp_path):
    gds = tmp_path / f"{TOP}.gds"
    write_layout(gds, sample_layout())
    return gds, sample_dump()


def write_dump(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def difference_lines(result):
    return {tuple(line.split(None, 2)) for line in result.stdout.splitlines() if line.startswith("  ")}


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, timeout=120)


# ==========================================================================
# Canonical form
# ==========================================================================

def test_canonical_polygon_orients_and_starts_at_lowest_vertex():
    clockwise = [(300, 100), (300, 0), (0, 0), (0, 300), (100, 300), (100, 100)]
    assert readback.canonical_polygon(clockwise) == [
        (0, 0), (300, 0), (300, 100), (100, 100), (100, 300), (0, 300)]


def test_canonical_polygon_drops_repeated_and_collinear_points():
    points = [(100, 0), (100, 0), (100, 50), (100, 100), (0, 100), (0, 0), (50, 0), (0, 0)]
    assert readback.canonical_polygon(points) == [(0, 0), (100, 0), (100, 100), (0, 100)]


def test_canonical_polygon_drops_spike():
    points = [(0, 0), (100, 0), (200, 0), (100, 0), (100, 100), (0, 100)]
    assert readback.canonical_polygon(points) == [(0, 0), (100, 0), (100, 100), (0, 100)]


def test_canonical_polygon_refuses_degenerate():
    with pytest.raises(readback.ReadbackError):
        readback.canonical_polygon([(0, 0), (100, 0), (200, 0)])


# ==========================================================================
# Matching dumps
# ==========================================================================

def test_sample_passes(sample, tmp_path):
    gds, lines = sample
    dump = write_dump(tmp_path / "sample.txt", lines)
    result = run(gds, dump)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.strip() == f"readback {TOP}: 18 polygons, 8 texts, klayout and gdstk equal the dump"


def test_each_reader_equals_dump(sample, tmp_path):
    gds, lines = sample
    cell, expected = readback.read_dump(write_dump(tmp_path / "sample.txt", lines))
    assert readback.read_klayout(str(gds), cell) == expected
    assert readback.read_gdstk(str(gds), cell) == expected


def test_dump_order_does_not_matter(sample, tmp_path):
    gds, lines = sample
    dump = write_dump(tmp_path / "sample.txt", lines[:2] + sorted(lines[2:], reverse=True))
    assert run(gds, dump).returncode == 0


def test_several_pairs_and_all(sample, tmp_path):
    gds, lines = sample
    build = tmp_path / "build"
    (build / "gds").mkdir(parents=True)
    (build / "dump").mkdir()
    write_layout(build / "gds" / f"{TOP}.gds", sample_layout())
    write_dump(build / "dump" / f"{TOP}.txt", lines)
    dump = write_dump(tmp_path / "sample.txt", lines)

    result = run("--all", build, gds, dump)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.count("klayout and gdstk equal the dump") == 2


# ==========================================================================
# Differing dumps
# ==========================================================================

def test_point_moved_by_one_nanometre_fails(sample, tmp_path):
    gds, lines = sample
    moved = "polygon 1/0 -100,-3000 200,-3000 201,-2800 -100,-2800"
    dump = write_dump(tmp_path / "moved.txt", [moved if line.startswith("polygon 1/0 -100,-3000") else line
                                               for line in lines])
    result = run(gds, dump)
    assert result.returncode == 1, result.stdout + result.stderr
    assert ("klayout", "lacks", moved) in difference_lines(result)
    assert ("gdstk", "lacks", moved) in difference_lines(result)


def test_missing_polygon_fails(sample, tmp_path):
    gds, lines = sample
    dropped = "polygon 8/0 0,1920 1000,1920 1000,2080 0,2080"
    dump = write_dump(tmp_path / "missing.txt", [line for line in lines if line != dropped])
    result = run(gds, dump)
    assert result.returncode == 1
    assert ("klayout", "adds", dropped) in difference_lines(result)
    assert ("gdstk", "adds", dropped) in difference_lines(result)


def test_extra_polygon_fails(sample, tmp_path):
    gds, lines = sample
    extra = "polygon 8/0 0,0 10,0 10,10 0,10"
    result = run(gds, write_dump(tmp_path / "extra.txt", lines + [extra]))
    assert result.returncode == 1
    assert ("klayout", "lacks", extra) in difference_lines(result)
    assert ("gdstk", "lacks", extra) in difference_lines(result)


def test_duplicated_polygon_fails(sample, tmp_path):
    gds, lines = sample
    result = run(gds, write_dump(tmp_path / "twice.txt", lines + [lines[2]]))
    assert result.returncode == 1
    assert ("klayout", "lacks", lines[2]) in difference_lines(result)


def test_missing_text_fails(sample, tmp_path):
    gds, lines = sample
    result = run(gds, write_dump(tmp_path / "text.txt", [line for line in lines if not line.startswith("text 10/25")]))
    assert result.returncode == 1
    assert ("gdstk", "adds", "text 10/25 300,-2900 Y") in difference_lines(result)


def test_wrong_cell_name_fails(sample, tmp_path):
    gds, lines = sample
    result = run(gds, write_dump(tmp_path / "name.txt", [lines[0], "cell other"] + lines[2:]))
    assert result.returncode != 0
    assert "top cells" in result.stderr


# ==========================================================================
# Unreadable inputs
# ==========================================================================

GARBLED_DUMP = [
    "cell readback_garbled",
    "polygon 1/0 0,0 100,0 100,200 0,200",
    "polygon 8/0 0,0 300,0 300,200 0,200",
    "text 8/25 50,60 A",
]


def test_garbled_gds_fails(tmp_path):
    assert GARBLED.is_file()
    dump = write_dump(tmp_path / "garbled.txt", GARBLED_DUMP)
    result = run(GARBLED, dump)
    assert result.returncode != 0
    assert "cannot read" in result.stderr


@pytest.mark.parametrize("reader", [readback.read_klayout, readback.read_gdstk])
def test_garbled_gds_fails_in_each_reader(reader):
    with pytest.raises(readback.ReadbackError):
        reader(str(GARBLED), "readback_garbled")


def test_missing_gds_fails(tmp_path):
    dump = write_dump(tmp_path / "garbled.txt", GARBLED_DUMP)
    result = run(tmp_path / "absent.gds", dump)
    assert result.returncode != 0
    assert "not found" in result.stderr


def test_missing_dump_fails(sample, tmp_path):
    gds, _ = sample
    result = run(gds, tmp_path / "absent.txt")
    assert result.returncode != 0
    assert "not found" in result.stderr


@pytest.mark.parametrize("line", [
    "polygon 8/0 0,0 10,0",
    "polygon 8/0 0,0 10,0 10,10 0,10 extra",
    "polygon 8 0,0 10,0 10,10 0,10",
    "box 8/0 0,0 10,10",
    "text 8/25 5,5",
    "text 8/25 5.5,5 A",
    "cell second",
])
def test_unparsable_dump_line_fails(sample, tmp_path, line):
    gds, lines = sample
    result = run(gds, write_dump(tmp_path / "bad.txt", lines + [line]))
    assert result.returncode != 0
    assert "bad.txt" in result.stderr


@pytest.mark.parametrize("line", [
    "polygon 8/0 10,0 10,10 0,10 0,0",
    "polygon 8/0 0,0 0,10 10,10 10,0",
    "polygon 8/0 0,0 5,0 10,0 10,10 0,10",
    "polygon 8/0 0,0  10,0 10,10 0,10",
    "polygon 8/0 -0,0 10,0 10,10 0,10",
])
def test_non_canonical_dump_polygon_fails(sample, tmp_path, line):
    gds, lines = sample
    result = run(gds, write_dump(tmp_path / "order.txt", lines + [line]))
    assert result.returncode != 0
    assert "order.txt" in result.stderr


@pytest.mark.parametrize("lines", [[], ["# sumcell polygon dump"], ["# sumcell polygon dump", f"cell {TOP}"]])
def test_empty_dump_fails(sample, tmp_path, lines):
    gds, _ = sample
    dump = tmp_path / "empty.txt"
    dump.write_text("".join(line + "\n" for line in lines))
    result = run(gds, dump)
    assert result.returncode != 0
    assert "empty.txt" in result.stderr


def test_no_arguments_fails():
    assert run().returncode != 0


def test_odd_argument_count_fails(sample):
    gds, _ = sample
    assert run(gds).returncode != 0


def test_all_with_unpaired_file_fails(sample, tmp_path):
    gds, lines = sample
    build = tmp_path / "build"
    (build / "gds").mkdir(parents=True)
    (build / "dump").mkdir()
    write_layout(build / "gds" / f"{TOP}.gds", sample_layout())
    write_layout(build / "gds" / "readback_lonely.gds", sample_layout())
    write_dump(build / "dump" / f"{TOP}.txt", lines)
    result = run("--all", build)
    assert result.returncode != 0
    assert "readback_lonely" in result.stderr


def test_all_with_empty_build_fails(tmp_path):
    result = run("--all", tmp_path)
    assert result.returncode != 0


# ==========================================================================
# Refused geometry
# ==========================================================================

def single_shape_gds(path, shape, dbu=0.001):
    layout = db.Layout()
    layout.dbu = dbu
    cell = layout.create_cell("readback_single")
    cell.shapes(layout.layer(8, 0)).insert(shape)
    write_layout(path, layout)
    return path


@pytest.mark.parametrize("shape", [
    db.Path([db.Point(0, 0), db.Point(700, 700)], 160),
    db.Path([db.Point(0, 0), db.Point(1000, 0)], 161),
    db.Path([db.Point(0, 0), db.Point(1000, 0)], 160, 80, 80, True),
])
def test_path_that_readers_convert_differently_fails(tmp_path, shape):
    gds = single_shape_gds(tmp_path / "path.gds", shape)
    dump = write_dump(tmp_path / "path.txt", ["cell readback_single", "polygon 8/0 0,0 10,0 10,10 0,10"])
    result = run(gds, dump)
    assert result.returncode != 0
    assert "path" in result.stderr


def test_other_database_unit_fails(tmp_path):
    gds = single_shape_gds(tmp_path / "unit.gds", db.Box(0, 0, 10, 10), dbu=0.005)
    dump = write_dump(tmp_path / "unit.txt", ["cell readback_single", "polygon 8/0 0,0 10,0 10,10 0,10"])
    result = run(gds, dump)
    assert result.returncode != 0
    assert "unit" in result.stderr
