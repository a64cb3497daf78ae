# ==========================================================================
# area_check.py  cell area from the outline against the locked limits
# ==========================================================================

import argparse
import re
import sys
import tomllib
from decimal import Decimal
from pathlib import Path

import klayout.db as db

BOUNDARY = (189, 4)
NM2_PER_UM2 = Decimal(1000000)


class AreaError(Exception):
    pass


def limits(path):
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise AreaError(f"{path}: {error}")
    found = {}
    for row in table.get("spec", []):
        match = re.fullmatch(r"([A-Za-z0-9_]+)\.area_um2", row.get("figure", ""))
        if match and "max" in row:
            found[match.group(1)] = (row["name"], Decimal(str(row["max"])))
    return found


def outline(gds, cell):
    if not Path(gds).is_file():
        raise AreaError(f"{gds}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise AreaError(f"{gds}: unreadable ({error})")
    if not layout.has_cell(cell):
        raise AreaError(f"{gds}: no cell {cell}")
    layer = layout.find_layer(*BOUNDARY)
    shapes = [] if layer is None else list(layout.cell(cell).shapes(layer).each())
    if len(shapes) != 1 or not shapes[0].is_box():
        raise AreaError(f"{gds}: {cell} needs exactly one prBoundary box, found {len(shapes)} shapes")
    box = shapes[0].box
    scale = Decimal(str(layout.dbu)) * 1000
    return (Decimal(box.width()) * scale, Decimal(box.height()) * scale)


def lef_size(lef, cell):
    if not Path(lef).is_file():
        raise AreaError(f"{lef}: no such file")
    text = Path(lef).read_text()
    macro = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$", text, re.S | re.M)
    if not macro:
        raise AreaError(f"{lef}: no MACRO {cell}")
    size = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", macro.group(1), re.M)
    if not size:
        raise AreaError(f"{lef}: MACRO {cell} has no SIZE line")
    return (Decimal(size.group(1)) * 1000, Decimal(size.group(2)) * 1000)


def pending_rows(path):
    """Keys of the pending list: a row that misses and is listed there is printed, not failed."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise AreaError(f"{path}: {error}")
    keys = set()
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split(None, 1)
        if len(fields) != 2 or ":" not in fields[0]:
            raise AreaError(f"{path}:{number}: unparsed line '{line}'")
        keys.add(fields[0])
    return keys


def check(cell, limit_table, gds, lef):
    if cell not in limit_table:
        raise AreaError(f"no area row for {cell} in the limits")
    row, most = limit_table[cell]
    drawn = outline(gds, cell)
    abstract = lef_size(lef, cell)
    if drawn != abstract:
        raise AreaError(f"{cell}: prBoundary {drawn[0]} by {drawn[1]} nm differs from the LEF SIZE "
                        f"{abstract[0]} by {abstract[1]} nm")
    area = drawn[0] * drawn[1] / NM2_PER_UM2
    return row, area, most, area <= most


def main(argv=None):
    parser = argparse.ArgumentParser(description="cell area from the outline against the locked limits")
    parser.add_argument("--limits", required=True)
    parser.add_argument("--gds", required=True, help="folder of CELL.gds")
    parser.add_argument("--lef", required=True, help="folder of CELL.lef")
    parser.add_argument("--pending", required=True, help="the pending list, whose area rows miss without failing")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    failed = 0
    try:
        table = limits(args.limits)
        listed = pending_rows(args.pending)
        for cell in args.cells:
            row, area, most, met = check(cell, table, Path(args.gds) / f"{cell}.gds", Path(args.lef) / f"{cell}.lef")
            pending = not met and f"sumcell:spec:{row}" in listed
            verdict = "met" if met else "MISSED, listed in the pending list" if pending else "MISSED"
            print(f"area {row}: {cell} {area.normalize()} um2 (at most {most}) {verdict}")
            failed += not met and not pending
    except AreaError as error:
        print(f"area: {error}", file=sys.stderr)
        return 2
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
