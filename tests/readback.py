# ==========================================================================
# readback.py  GDS read-back against the polygon dump
# ==========================================================================

import argparse
import collections
import math
import os
import re
import sys

import gdstk
import klayout.db as db

DATABASE_UNIT_UM = 0.001
DATABASE_UNIT_M = 1e-9
USER_UNIT_M = 1e-6
DIFFERENCE_LIMIT = 10

POINT = r"-?\d+,-?\d+"
CELL_LINE = re.compile(r"^cell (\S+)$")
POLYGON_LINE = re.compile(rf"^polygon (\d+)/(\d+)((?: {POINT}){{3,}})$")
TEXT_LINE = re.compile(rf"^text (\d+)/(\d+) ({POINT}) (\S+)$")


class ReadbackError(Exception):
    pass


# ==========================================================================
# Canonical form
# ==========================================================================

def cross(origin, first, second):
    return (first[0] - origin[0]) * (second[1] - origin[1]) - (first[1] - origin[1]) * (second[0] - origin[0])


def drop_repeated(points):
    kept = []
    for point in points:
        if not kept or kept[-1] != point:
            kept.append(point)
    while len(kept) > 1 and kept[0] == kept[-1]:
        kept.pop()
    return kept


def canonical_polygon(points):
    hull = drop_repeated(points)

    # Removing collinear points can leave new repeats and spikes, so repeat until stable
    while len(hull) >= 3:
        kept = [point for index, point in enumerate(hull)
                if cross(hull[index - 1], point, hull[(index + 1) % len(hull)]) != 0]
        if len(kept) == len(hull):
            break
        hull = drop_repeated(kept)

    if len(hull) < 3:
        raise ReadbackError(f"degenerate polygon {format_points(points)}")
    area = sum(hull[i][0] * hull[(i + 1) % len(hull)][1] - hull[(i + 1) % len(hull)][0] * hull[i][1]
               for i in range(len(hull)))
    if area == 0:
        raise ReadbackError(f"polygon of zero area {format_points(points)}")
    if area < 0:
        hull.reverse()
    start = hull.index(min(hull))
    return hull[start:] + hull[:start]


def format_points(points):
    return " ".join(f"{x},{y}" for x, y in points)


def polygon_line(layer, datatype, points):
    return f"polygon {layer}/{datatype} {format_points(canonical_polygon(points))}"


def text_line(layer, texttype, position, string):
    if not string or any(character.isspace() for character in string):
        raise ReadbackError(f"text {string!r} on {layer}/{texttype} is empty or holds white space")
    return f"text {layer}/{texttype} {position[0]},{position[1]} {string}"


def to_nanometre(value):
    rounded = round(value)
    if abs(value - rounded) > 1e-6:
        raise ReadbackError(f"coordinate {value!r} is off the 1 nm grid")
    return int(rounded)


# ==========================================================================
# Dump reader
# ==========================================================================

def read_dump(path):
    if not os.path.isfile(path):
        raise ReadbackError(f"dump not found: {path}")
    try:
        with open(path, encoding="utf-8") as stream:
            lines = stream.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ReadbackError(f"cannot read dump {path}: {error}") from error

    cell = None
    items = collections.Counter()
    for number, line in enumerate(lines, 1):
        where = f"{path}:{number}"
        if not line.strip() or line.startswith("#"):
            continue
        match = CELL_LINE.match(line)
        if match:
            if cell is not None:
                raise ReadbackError(f"{where}: second cell line")
            cell = match.group(1)
            continue
        match = POLYGON_LINE.match(line)
        if match:
            points = [tuple(int(value) for value in pair.split(",")) for pair in match.group(3).split()]
            try:
                canonical = polygon_line(int(match.group(1)), int(match.group(2)), points)
            except ReadbackError as error:
                raise ReadbackError(f"{where}: {error}") from error
            if canonical != line:
                raise ReadbackError(f"{where}: polygon not in canonical form, expected {canonical!r}")
            items[line] += 1
            continue
        match = TEXT_LINE.match(line)
        if match:
            x, y = (int(value) for value in match.group(3).split(","))
            canonical = text_line(int(match.group(1)), int(match.group(2)), (x, y), match.group(4))
            if canonical != line:
                raise ReadbackError(f"{where}: text not in canonical form, expected {canonical!r}")
            items[line] += 1
            continue
        raise ReadbackError(f"{where}: cannot parse {line!r}")

    if cell is None:
        raise ReadbackError(f"{path}: no cell line")
    if not items:
        raise ReadbackError(f"{path}: dump holds no polygon or text")
    return cell, items


# ==========================================================================
# klayout.db reader
# ==========================================================================

# klayout and gdstk round the corners of diagonal, odd-width and round-ended
# paths differently, so such paths are refused instead of compared
def check_path(path_shape, where):
    if path_shape.round:
        raise ReadbackError(f"round-ended path on {where}")
    if path_shape.width % 2:
        raise ReadbackError(f"path of odd width {path_shape.width} on {where}")
    points = list(path_shape.each_point())
    for first, second in zip(points, points[1:]):
        if first.x != second.x and first.y != second.y:
            raise ReadbackError(f"path with a diagonal segment {first} to {second} on {where}")


def read_klayout(path, cell_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise ReadbackError(f"cannot read: {error}") from error
    if not math.isclose(layout.dbu, DATABASE_UNIT_UM, rel_tol=1e-9):
        raise ReadbackError(f"database unit {layout.dbu} um, expected {DATABASE_UNIT_UM} um")

    top_names = sorted(cell.name for cell in layout.top_cells())
    if top_names != [cell_name]:
        raise ReadbackError(f"top cells {top_names}, expected [{cell_name!r}]")
    top = layout.cell(cell_name)

    items = collections.Counter()
    for layer_index in layout.layer_indexes():
        info = layout.get_info(layer_index)
        iterator = top.begin_shapes_rec(layer_index)
        while not iterator.at_end():
            shape = iterator.shape()
            transform = iterator.trans()
            if not transform.is_ortho() or transform.is_mag():
                raise ReadbackError(f"instance transformation {transform} is not orthogonal with magnification 1")
            if shape.is_path():
                check_path(shape.path, f"{info.layer}/{info.datatype}")
            if shape.is_box() or shape.is_polygon() or shape.is_simple_polygon() or shape.is_path():
                polygon = shape.polygon.transformed(transform)
                if polygon.holes():
                    raise ReadbackError(f"polygon with holes on {info.layer}/{info.datatype}")
                points = [(point.x, point.y) for point in polygon.each_point_hull()]
                items[polygon_line(info.layer, info.datatype, points)] += 1
            elif shape.is_text():
                text = shape.text.transformed(transform)
                position = (text.trans.disp.x, text.trans.disp.y)
                items[text_line(info.layer, info.datatype, position, text.string)] += 1
            else:
                raise ReadbackError(f"unexpected shape {shape} on {info.layer}/{info.datatype}")
            iterator.next()
    return items


# ==========================================================================
# gdstk reader
# ==========================================================================

def read_gdstk(path, cell_name):
    try:
        unit, precision = gdstk.gds_units(path)
    except Exception as error:
        raise ReadbackError(f"cannot read units: {error}") from error
    if not (math.isclose(unit, USER_UNIT_M, rel_tol=1e-9) and math.isclose(precision, DATABASE_UNIT_M, rel_tol=1e-9)):
        raise ReadbackError(f"unit {unit} m and precision {precision} m, "
                            f"expected {USER_UNIT_M} m and {DATABASE_UNIT_M} m")
    try:
        library = gdstk.read_gds(path, unit=DATABASE_UNIT_M)
    except Exception as error:
        raise ReadbackError(f"cannot read: {error}") from error

    top_cells = library.top_level()
    top_names = sorted(cell.name for cell in top_cells)
    if top_names != [cell_name]:
        raise ReadbackError(f"top cells {top_names}, expected [{cell_name!r}]")
    top = top_cells[0]
    if not isinstance(top, gdstk.Cell):
        raise ReadbackError(f"top cell {cell_name} read as a raw cell")
    top.flatten()

    items = collections.Counter()
    polygons = list(top.polygons)
    for path_shape in top.paths:
        polygons.extend(path_shape.to_polygons())
    for polygon in polygons:
        points = [(to_nanometre(x), to_nanometre(y)) for x, y in polygon.points]
        items[polygon_line(polygon.layer, polygon.datatype, points)] += 1
    for label in top.labels:
        position = (to_nanometre(label.origin[0]), to_nanometre(label.origin[1]))
        items[text_line(label.layer, label.texttype, position, label.text)] += 1
    return items


# ==========================================================================
# Comparison
# ==========================================================================

def differences(reader, expected, found):
    lines = []
    missing = sorted((expected - found).elements())
    extra = sorted((found - expected).elements())
    for line in missing[:DIFFERENCE_LIMIT]:
        lines.append(f"  {reader:<7}  lacks  {line}")
    if len(missing) > DIFFERENCE_LIMIT:
        lines.append(f"  {reader:<7}  lacks  {len(missing) - DIFFERENCE_LIMIT} more lines")
    for line in extra[:DIFFERENCE_LIMIT]:
        lines.append(f"  {reader:<7}  adds   {line}")
    if len(extra) > DIFFERENCE_LIMIT:
        lines.append(f"  {reader:<7}  adds   {len(extra) - DIFFERENCE_LIMIT} more lines")
    return lines


def check_pair(gds_path, dump_path):
    cell, expected = read_dump(dump_path)
    if not os.path.isfile(gds_path):
        raise ReadbackError(f"GDS not found: {gds_path}")

    report = []
    for reader, function in (("klayout", read_klayout), ("gdstk", read_gdstk)):
        try:
            found = function(gds_path, cell)
        except ReadbackError as error:
            raise ReadbackError(f"{reader} reading {gds_path}: {error}") from error
        report.extend(differences(reader, expected, found))

    polygons = sum(count for line, count in expected.items() if line.startswith("polygon "))
    texts = sum(count for line, count in expected.items() if line.startswith("text "))
    if report:
        print(f"readback {cell}: {gds_path} differs from {dump_path}")
        print("\n".join(report))
        return False
    print(f"readback {cell}: {polygons} polygons, {texts} texts, klayout and gdstk equal the dump")
    return True


def build_pairs(build_directory):
    gds_directory = os.path.join(build_directory, "gds")
    dump_directory = os.path.join(build_directory, "dump")
    gds_names = {name[:-4] for name in os.listdir(gds_directory) if name.endswith(".gds")} \
        if os.path.isdir(gds_directory) else set()
    dump_names = {name[:-4] for name in os.listdir(dump_directory) if name.endswith(".txt")} \
        if os.path.isdir(dump_directory) else set()
    if not gds_names and not dump_names:
        raise ReadbackError(f"no GDS or dump files under {build_directory}")
    unpaired = sorted(gds_names ^ dump_names)
    if unpaired:
        raise ReadbackError(f"unpaired GDS or dump under {build_directory}: {', '.join(unpaired)}")
    return [(os.path.join(gds_directory, name + ".gds"), os.path.join(dump_directory, name + ".txt"))
            for name in sorted(gds_names)]


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Compare GDS files read by klayout.db and gdstk with their dumps.")
    parser.add_argument("--all", metavar="BUILD", help="pair every BUILD/gds/*.gds with BUILD/dump/*.txt")
    parser.add_argument("files", nargs="*", metavar="GDS DUMP", help="GDS file and dump, repeated")
    options = parser.parse_args(arguments)

    try:
        pairs = build_pairs(options.all) if options.all else []
    except ReadbackError as error:
        print(f"readback: {error}", file=sys.stderr)
        return 2
    if len(options.files) % 2:
        print("readback: files must come in GDS DUMP pairs", file=sys.stderr)
        return 2
    pairs += list(zip(options.files[0::2], options.files[1::2]))
    if not pairs:
        print("readback: nothing to check", file=sys.stderr)
        return 2

    status = 0
    for gds_path, dump_path in pairs:
        try:
            if not check_pair(gds_path, dump_path):
                status = max(status, 1)
        except ReadbackError as error:
            print(f"readback: {error}", file=sys.stderr)
            status = 2
    return status


if __name__ == "__main__":
    sys.exit(main())
