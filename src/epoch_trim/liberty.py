import argparse
import itertools
import json
import sys
from pathlib import Path

import jinja2

from . import logic
from .template import TemplateError, read_macro_size

ROOT = Path(__file__).resolve().parents[2]
TEMPLATES = ROOT / "templates"
MAX_CAPACITANCE = 0.3
KEYS = ("cell", "corner", "transitions", "loads", "inputs", "functions", "sequential", "arcs", "capacitance",
        "leakage", "leakage_average")
TABLES = {"rise": ("cell_rise", "rise_transition", "rise_energy"),
          "fall": ("cell_fall", "fall_transition", "fall_energy")}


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
        name = f"{arc.get('related')}->{arc.get('pin')}" + (f" when {arc['when']}" if arc.get("when") else "")
        edges = arc.get("edges")
        if not edges or set(edges) - set(TABLES) or len(set(edges)) != len(edges):
            raise LibertyError(f"{path}: {name} has edges {edges}, not rise, fall or both")
        for edge in TABLES:
            for table in TABLES[edge]:
                values = arc.get(table)
                if edge not in edges:
                    if values is not None:
                        raise LibertyError(f"{path}: {name} has a {table} table but no {edge} edge")
                    continue
                if not values or len(values) != shape[0] or any(len(line) != shape[1] for line in values):
                    raise LibertyError(f"{path}: {name} {table} is not {shape[0]} by {shape[1]}")
    check_select(record, path)
    return record


def check_select(record, where):
    """A select cell's pins are inputs that its function does not read, and each code has its groups."""
    select = record.get("select", [])
    if not select:
        return
    try:
        for output, text in record["functions"].items():
            logic.Function(output, text, record["inputs"], select)
        logic.arcs_by_code(record["arcs"], select)
    except logic.LogicError as error:
        raise LibertyError(f"{where}: {error}") from None


def sdf_condition(when):
    """Liberty's when in SDF's words: A&!B is A == 1'b1 && B == 1'b0."""
    words = []
    for literal in filter(None, when.split("&")):
        name = literal.lstrip("!")
        words.append(f"{name} == 1'b{0 if literal.startswith('!') else 1}")
    return " && ".join(words)


def statetable(record):
    """The statetable of a state-holding cell, on its inputs and the internal node IQ, in one
    string; '' for a cell whose output is a function of its inputs."""
    if not record["sequential"]:
        return ""
    [(output, text)] = record["functions"].items()
    try:
        function = logic.Function(output, text, record["inputs"])
    except logic.LogicError as error:
        raise LibertyError(f"{record['cell']}: {error}") from None
    rows = []
    for vector in sorted(itertools.product((0, 1), repeat=len(record["inputs"]))):
        low, high = function.next(vector, 0), function.next(vector, 1)
        if (low, high) == (0, 1):
            result = "N"
        elif low == high:
            result = "H" if low else "L"
        else:
            raise LibertyError(f"{record['cell']}: {output} = {text} toggles at {function.vector_text(vector)}")
        rows.append(" ".join("H" if value else "L" for value in vector) + f" : - : {result}")
    return ", \\\n              ".join(rows)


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
        arcs = [dict(arc, sdf_cond=sdf_condition(arc["when"]),
                     delay_tables=[table for edge in arc["edges"] for table in TABLES[edge][:2]],
                     power_tables=[(f"{edge}_power", TABLES[edge][2]) for edge in arc["edges"]])
                for arc in record["arcs"]]
        cells.append(dict(record, name=record["cell"], area=areas[record["cell"]], grid=grid,
                          capacitance=capacitance, arcs=arcs, statetable=statetable(record)))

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
