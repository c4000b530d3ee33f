import argparse
import json
import os
import sys
from pathlib import Path

from liberty.parser import parse_liberty

from . import rules
from .build import KIT_LEF, BuildError, read_options
from .template import TemplateError, read_macro_size
from .views import LOAD, TRANSITION, environment, point_value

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
    """Figures at the kit's grid point. Where an output has several timing groups (an input's
    when), each delay and slew is the slowest of them; energy is the rise plus the fall internal
    energy of one input's groups, the input that gives the larger sum."""
    figures = {}
    for table, key in (("cell_rise", "rise"), ("cell_fall", "fall"), ("rise_transition", "rise_slew"),
                       ("fall_transition", "fall_slew")):
        values = [point_value(arc[table], record) for arc in record["arcs"] if arc.get(table)]
        if not values:
            raise DatasheetError(f"{record['cell']}: no {table} table")
        figures[key] = max(values)
    energies = {}
    for arc in record["arcs"]:
        for table in ("rise_energy", "fall_energy"):
            if arc.get(table):
                energies[arc["related"]] = energies.get(arc["related"], 0.0) + point_value(arc[table], record)
    figures["energy"] = max(energies.values())
    figures["leakage"] = record["leakage_average"]
    figures["capacitance"] = max((values["rise"] + values["fall"]) / 2 for values in record["capacitance"].values())
    return figures


def reference_figures(options, corner, char_dir):
    """The kit-gate circuit of the [reference] table, characterised in the same run as our cells."""
    reference = options["reference"]
    record = json.loads((Path(char_dir) / f"{reference['name']}.{corner}.json").read_text())
    figures = our_figures(record)
    figures["area"] = sum(kit_area(cell) for cell in reference["cells"])
    return figures


def kit_area(name, pdk_root=None):
    path = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")) / rules.KIT / KIT_LEF
    try:
        width, height = read_macro_size(path, name)
    except TemplateError as error:
        raise DatasheetError(str(error)) from None
    return round(width * height, 4)


def write(name, char_dir, solve_dir, out_dir, cells_dir="cells"):
    options = read_options(Path(cells_dir) / name / f"{name}.toml")
    layout = (Path(solve_dir) / f"{name}.md").read_text().splitlines()[1:]
    reference = options.get("reference")
    rows = []
    for corner in CORNERS:
        record = json.loads((Path(char_dir) / f"{name}.{corner}.json").read_text())
        kit = reference_figures(options, corner, char_dir) if reference else kit_figures(options["nearest"], corner)
        rows.append({"corner": corner, "ours": our_figures(record), "kit": kit})
    if reference:
        kit_name = reference["name"]
        kit_source = (f"The kit has no C-element, so {kit_name} is one built from its gates "
                      f"({', '.join(reference['cells'])}; cells/{name}/{reference['netlist']}), characterised "
                      f"by the same `make characterise` run on the kit's schematic netlists "
                      f"(sg13g2_stdcell.spice, with no wiring parasitics). Its area is the sum of the three "
                      f"cells' LEF sizes: {rows[0]['kit']['area']:.2f} um².")
    else:
        kit_name = options["nearest"]
        kit_source = (f"The kit's figures come from its own Liberty (sg13g2_stdcell_CORNER.lib) at the same "
                      f"point; that file does not state how its internal energy is defined.")
    text = environment().get_template("datasheet.md.j2").render(
        name=name, layout="\n".join(layout), rows=rows, kit=kit_name, kit_source=kit_source, record=record,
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
