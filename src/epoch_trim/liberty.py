import argparse
import json
import sys
from pathlib import Path

import jinja2

from .template import TemplateError, read_macro_size

ROOT = Path(__file__).resolve().parents[2]
TEMPLATES = ROOT / "templates"
MAX_CAPACITANCE = 0.3
KEYS = ("cell", "corner", "transitions", "loads", "inputs", "functions", "arcs", "capacitance",
        "leakage", "leakage_average")
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_energy", "fall_energy")


class LibertyError(Exception):
    pass


def number(value):
    return f"{value:.6g}"


def row(values):
    return ", ".join(number(value) for value in values)


def environment():
    loader = jinja2.FileSystemLoader(str(TEMPLATES))
    templates = jinja2.Environment(loader=loader, undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
                                   trim_blocks=True, lstrip_blocks=True)
    templates.filters.update(number=number, row=row)
    return templates


def read_area(lef_path, cell):
    """Width times height of the macro's SIZE, in square microns."""
    try:
        width, height = read_macro_size(lef_path, cell)
    except TemplateError as error:
        raise LibertyError(str(error)) from None
    return round(width * height, 6)


def read_record(path):
    try:
        record = json.loads(Path(path).read_text())
    except OSError as error:
        raise LibertyError(f"{path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise LibertyError(f"{path}: {error}") from None
    missing = [key for key in KEYS if key not in record]
    if missing:
        raise LibertyError(f"{path}: no {', '.join(missing)}")
    shape = (len(record["transitions"]), len(record["loads"]))
    for arc in record["arcs"]:
        for table in TABLES:
            values = arc.get(table)
            if not values or len(values) != shape[0] or any(len(line) != shape[1] for line in values):
                raise LibertyError(f"{path}: {arc.get('related')}->{arc.get('pin')} {table} is not "
                                   f"{shape[0]} by {shape[1]}")
    for pin in record["inputs"]:
        if set(record["capacitance"].get(pin, {})) != {"rise", "fall"}:
            raise LibertyError(f"{path}: no rise and fall capacitance for {pin}")
    return record


def grid_names(transitions, loads):
    size = f"{len(transitions)}x{len(loads)}"
    return {"delay": f"TIMING_DELAY_{size}ds1", "power": f"POWER_{size}ds1",
            "transitions": transitions, "loads": loads}


def library_text(corner_name, records, areas, source):
    corners = {json.dumps(record["corner"], sort_keys=True) for record in records}
    if len(corners) != 1:
        raise LibertyError(f"{corner_name}: the records are of different corners")
    corner = records[0]["corner"]
    if corner["name"] != corner_name:
        raise LibertyError(f"{corner_name}: the records are of corner {corner['name']}")

    grids, cells = {}, []
    for record in records:
        grid = grid_names(record["transitions"], record["loads"])
        grids.setdefault(grid["delay"], grid)
        if grids[grid["delay"]] != grid:
            raise LibertyError(f"{corner_name}: two cells have {grid['delay']} grids with other indices")
        capacitance = {pin: dict(values, average=(values["rise"] + values["fall"]) / 2)
                       for pin, values in record["capacitance"].items()}
        cells.append(dict(record, name=record["cell"], area=areas[record["cell"]], grid=grid,
                          capacitance=capacitance))

    name = f"epoch_trim_{corner_name}"
    transitions = max(max(record["transitions"]) for record in records)
    return environment().get_template("library.lib.j2").render(
        name=name, source=source, corner=corner, grids=list(grids.values()), cells=cells,
        max_capacitance=number(MAX_CAPACITANCE), max_transition=number(transitions))


def write_library(corner_name, char_dir, cells, out_dir, cells_dir=ROOT / "cells"):
    records = [read_record(Path(char_dir) / f"{cell}.{corner_name}.json") for cell in cells]
    areas = {cell: read_area(Path(cells_dir) / cell / f"{cell}.lef", cell) for cell in cells}
    text = library_text(corner_name, records, areas, f"the records in {Path(char_dir).as_posix()}")
    path = Path(out_dir) / f"epoch_trim_{corner_name}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def found_records(char_dir):
    """{corner: [cells]} of the CELL.CORNER.json files."""
    found = {}
    for path in sorted(Path(char_dir).glob("*.*.json")):
        cell, corner = path.name.removesuffix(".json").split(".", 1)
        found.setdefault(corner, []).append(cell)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write Liberty at each corner from the characterisation records.")
    parser.add_argument("cells", nargs="*", help="default: every cell with a record")
    parser.add_argument("--char", default="build/char")
    parser.add_argument("--corner", action="append", help="default: every corner with a record")
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--cells-dir", default=str(ROOT / "cells"))
    args = parser.parse_args(argv)

    found = found_records(args.char)
    corners = args.corner or sorted(found)
    if not corners:
        print(f"liberty: no records in {args.char}", file=sys.stderr)
        return 1
    try:
        for corner in corners:
            cells = args.cells or found.get(corner, [])
            if not cells:
                raise LibertyError(f"no records of corner {corner} in {args.char}")
            path = write_library(corner, args.char, cells, args.out, args.cells_dir)
            print(f"{path}: {', '.join(cells)}")
    except LibertyError as error:
        print(f"liberty: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
