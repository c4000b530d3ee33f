import argparse
import json
import os
import sys
from pathlib import Path

from liberty.parser import parse_liberty

from . import rules
from .build import BuildError, read_options
from .views import LOAD, TRANSITION, environment, grid_point

CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C")
KIT_LIBERTY = Path("libs.ref/sg13g2_stdcell/lib")


class DatasheetError(Exception):
    pass


def kit_cell(name, corner, pdk_root=None):
    """One cell's group from the kit's Liberty at a corner."""
    path = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")) / rules.KIT / KIT_LIBERTY / f"sg13g2_stdcell_{corner}.lib"
    try:
        text = path.read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    start = text.find(f"cell ({name})")
    if start < 0:
        raise DatasheetError(f"no cell {name} in {path}")
    depth = 0
    for end in range(text.index("{", start), len(text)):
        depth += {"{": 1, "}": -1}.get(text[end], 0)
        if depth == 0:
            break
    return parse_liberty("library (kit) {\n" + text[start:end + 1] + "\n}").get_groups("cell")[0]


def table_at(group, kind, transitions, loads):
    table = group.get_groups(kind)[0]
    first = [float(v) for v in table.get_array("index_1")[0]]
    second = [float(v) for v in table.get_array("index_2")[0]]
    return float(table.get_array("values")[first.index(transitions)][second.index(loads)])


def kit_figures(name, corner):
    cell = kit_cell(name, corner)
    output = next(p for p in cell.get_groups("pin") if p["direction"] == "output")
    inputs = [p for p in cell.get_groups("pin") if p["direction"] == "input"]
    timing = output.get_groups("timing")[0]
    power = output.get_groups("internal_power")[0]
    return {
        "rise": table_at(timing, "cell_rise", TRANSITION, LOAD),
        "fall": table_at(timing, "cell_fall", TRANSITION, LOAD),
        "rise_slew": table_at(timing, "rise_transition", TRANSITION, LOAD),
        "fall_slew": table_at(timing, "fall_transition", TRANSITION, LOAD),
        "energy": table_at(power, "rise_power", TRANSITION, LOAD) + table_at(power, "fall_power", TRANSITION, LOAD),
        "leakage": float(cell["cell_leakage_power"]),
        "capacitance": float(inputs[0]["capacitance"]),
        "area": float(cell["area"]),
    }


def our_figures(record):
    row, column = grid_point(record)
    arc = record["arcs"][0]
    capacitance = record["capacitance"][arc["related"]]
    return {
        "rise": arc["cell_rise"][row][column],
        "fall": arc["cell_fall"][row][column],
        "rise_slew": arc["rise_transition"][row][column],
        "fall_slew": arc["fall_transition"][row][column],
        "energy": arc["rise_energy"][row][column] + arc["fall_energy"][row][column],
        "leakage": record["leakage_average"],
        "capacitance": (capacitance["rise"] + capacitance["fall"]) / 2,
    }


def write(name, char_dir, solve_dir, out_dir, cells_dir="cells"):
    options = read_options(Path(cells_dir) / name / f"{name}.toml")
    layout = (Path(solve_dir) / f"{name}.md").read_text().splitlines()[1:]
    rows = []
    for corner in CORNERS:
        record = json.loads((Path(char_dir) / f"{name}.{corner}.json").read_text())
        rows.append({"corner": corner, "ours": our_figures(record), "kit": kit_figures(options["nearest"], corner)})
    text = environment().get_template("datasheet.md.j2").render(
        name=name, layout="\n".join(layout), rows=rows, kit=options["nearest"], record=record,
        transition=TRANSITION, load=LOAD)
    path = Path(out_dir) / name / f"{name}.md"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write each cell's datasheet beside the kit's nearest cell.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--char", default="build/char")
    parser.add_argument("--solve", default="build/solve")
    parser.add_argument("--out", default="build/views")
    args = parser.parse_args(argv)
    try:
        for name in args.cells:
            write(name, args.char, args.solve, args.out)
    except (DatasheetError, BuildError, OSError, KeyError, ValueError, StopIteration) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
