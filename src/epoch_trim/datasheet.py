import argparse
import json
import os
import sys
from pathlib import Path

from liberty.parser import parse_liberty

from . import logic, rules
from .build import KIT_LEF
from .options import BuildError, read_options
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
    energy of one input's groups, the input that gives the larger sum. A select cell's energy
    is that of one input at one code, the pair that gives the larger sum."""
    figures = {}
    for table, key in (("cell_rise", "rise"), ("cell_fall", "fall"), ("rise_transition", "rise_slew"),
                       ("fall_transition", "fall_slew")):
        values = [point_value(arc[table], record) for arc in record["arcs"] if arc.get(table)]
        if not values:
            raise DatasheetError(f"{record['cell']}: no {table} table")
        figures[key] = max(values)
    select = record.get("select", [])
    energies = {}
    for code, arcs in codes_of(record).items():
        for arc in arcs:
            key = (arc["related"], code) if select else arc["related"]
            for table in ("rise_energy", "fall_energy"):
                if arc.get(table):
                    energies[key] = energies.get(key, 0.0) + point_value(arc[table], record)
    figures["energy"] = max(energies.values())
    figures["leakage"] = record["leakage_average"]
    figures["capacitance"] = max((values["rise"] + values["fall"]) / 2 for values in record["capacitance"].values())
    return figures


# SELECT CODES

def codes_of(record):
    """{code: arcs} of a select cell; {0: every arc} of any other."""
    select = record.get("select", [])
    if not select:
        return {0: record["arcs"]}
    try:
        return logic.arcs_by_code(record["arcs"], select)
    except logic.LogicError as error:
        raise DatasheetError(f"{record['cell']} {record['corner']['name']}: {error}") from None


def code_delays(record):
    """[(rise, fall)] at the kit's grid point for each code, the slowest of each code's groups."""
    delays = []
    for code, arcs in codes_of(record).items():
        pair = []
        for table in ("cell_rise", "cell_fall"):
            values = [point_value(arc[table], record) for arc in arcs if arc.get(table)]
            if not values:
                raise DatasheetError(f"{record['cell']} {record['corner']['name']}: code {code} has no {table} table")
            pair.append(max(values))
        delays.append(tuple(pair))
    return delays


def code_table(records):
    """For each corner's record of a select cell: each code's delays and the step from the code
    below, and the least and greatest step of each edge."""
    select = records[0]["select"]
    if any(record.get("select") != select for record in records):
        raise DatasheetError(f"{records[0]['cell']}: the corners' records name other select pins")
    corners = []
    for record in records:
        delays = code_delays(record)
        rows = []
        for code, (rise, fall) in enumerate(delays):
            below = delays[code - 1] if code else None
            rows.append({"code": code, "levels": list(logic.code_levels(code, select).values()),
                         "rise": rise, "fall": fall,
                         "rise_step": rise - below[0] if below else None,
                         "fall_step": fall - below[1] if below else None})
        steps = {edge: [row[f"{edge}_step"] for row in rows[1:]] for edge in ("rise", "fall")}
        corners.append({"corner": record["corner"]["name"], "rows": rows,
                        "least": {edge: min(values) for edge, values in steps.items()},
                        "greatest": {edge: max(values) for edge, values in steps.items()}})
    related = sorted({arc["related"] for arc in records[0]["arcs"]})
    outputs = sorted({arc["pin"] for arc in records[0]["arcs"]})
    return {"select": select, "bits": {pin: len(select) - 1 - spot for spot, pin in enumerate(select)},
            "corners": corners, "path": f"{' and '.join(related)} to {' and '.join(outputs)}"}


PLOT_SIZE = (560, 320)
PLOT_MARGINS = (64, 190, 28, 52)    # left, right, top, bottom
PLOT_COLOURS = ("#1f5fa8", "#b3261e", "#2e7d32", "#6a3d9a")
PLOT_TICKS = (10, 20, 25, 50, 100, 200, 250, 500, 1000, 2000, 2500, 5000)


def delay_plot(name, table):
    """An SVG of delay against code, rise solid and fall dashed, one colour a corner."""
    width, height = PLOT_SIZE
    left, right, top, bottom = PLOT_MARGINS
    inner_width, inner_height = width - left - right, height - top - bottom
    codes = len(table["corners"][0]["rows"])
    largest = max(row[edge] for corner in table["corners"] for row in corner["rows"] for edge in ("rise", "fall"))
    largest_ps = largest * 1000
    step = next((tick for tick in PLOT_TICKS if largest_ps / tick <= 6), PLOT_TICKS[-1])
    ceiling = step * max(1, -(-largest_ps // step))

    def x(code):
        return left + inner_width * (code + 0.5) / codes

    def y(value):
        return top + inner_height * (1 - value * 1000 / ceiling)

    lines = ["<!-- Generated by epoch_trim.datasheet from the characterisation records; do not edit. -->",
             f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" '
             f'viewBox="0 0 {width} {height}" font-family="sans-serif" font-size="12">',
             f"  <title>{name}: delay from {table['path']} against code</title>",
             f'  <rect x="0" y="0" width="{width}" height="{height}" fill="white"/>']

    # GRID AND AXES
    for tick in range(0, int(ceiling) + 1, step):
        level = top + inner_height * (1 - tick / ceiling)
        lines += [f'  <line x1="{left}" y1="{level:.1f}" x2="{left + inner_width}" y2="{level:.1f}" '
                  f'stroke="#dddddd"/>',
                  f'  <text x="{left - 6}" y="{level + 4:.1f}" text-anchor="end">{tick}</text>']
    lines += [f'  <line x1="{left}" y1="{top}" x2="{left}" y2="{top + inner_height}" stroke="black"/>',
              f'  <line x1="{left}" y1="{top + inner_height}" x2="{left + inner_width}" y2="{top + inner_height}" '
              f'stroke="black"/>']
    for code in range(codes):
        lines.append(f'  <text x="{x(code):.1f}" y="{top + inner_height + 18}" text-anchor="middle">{code}</text>')
    lines += [f'  <text x="{left + inner_width / 2:.1f}" y="{height - 10}" text-anchor="middle">'
              f"code ({table['select'][0]} the high bit)</text>",
              f'  <text x="16" y="{top + inner_height / 2:.1f}" text-anchor="middle" '
              f'transform="rotate(-90 16 {top + inner_height / 2:.1f})">delay (ps)</text>']

    # CURVES
    for index, corner in enumerate(table["corners"]):
        colour = PLOT_COLOURS[index % len(PLOT_COLOURS)]
        for edge, dashes in (("rise", ""), ("fall", ' stroke-dasharray="6 4"')):
            points = " ".join(f"{x(row['code']):.1f},{y(row[edge]):.1f}" for row in corner["rows"])
            lines.append(f'  <polyline class="{edge}" data-corner="{corner["corner"]}" points="{points}" '
                         f'fill="none" stroke="{colour}" stroke-width="2"{dashes}/>')
            lines += [f'  <circle cx="{x(row["code"]):.1f}" cy="{y(row[edge]):.1f}" r="3" fill="{colour}"/>'
                      for row in corner["rows"]]

    # LEGEND
    spot = left + inner_width + 16
    for index, corner in enumerate(table["corners"]):
        colour = PLOT_COLOURS[index % len(PLOT_COLOURS)]
        level = top + 10 + 22 * index
        lines += [f'  <line x1="{spot}" y1="{level}" x2="{spot + 24}" y2="{level}" stroke="{colour}" '
                  f'stroke-width="2"/>',
                  f'  <text x="{spot + 30}" y="{level + 4}">{corner["corner"]}</text>']
    level = top + 10 + 22 * len(table["corners"]) + 8
    lines += [f'  <line x1="{spot}" y1="{level}" x2="{spot + 24}" y2="{level}" stroke="black" stroke-width="2"/>',
              f'  <text x="{spot + 30}" y="{level + 4}">rise</text>',
              f'  <line x1="{spot}" y1="{level + 20}" x2="{spot + 24}" y2="{level + 20}" stroke="black" '
              f'stroke-width="2" stroke-dasharray="6 4"/>',
              f'  <text x="{spot + 30}" y="{level + 24}">fall</text>',
              "</svg>"]
    return "\n".join(lines) + "\n"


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


# cells whose datasheet quotes the tracking bench: our figure's name, the kit cell set beside it and its name
TRACKING = {"ep_holdbuf_1": ("holdbuf", "buf", "sg13g2_buf_1", "holdbuf_gain"),
            "ep_dly4_1": ("dly4", "sd3", "sg13g2_dlygate4sd3_1", "dly4_gain")}
TEMPERATURES = (("m40C", -40), ("27C", 27), ("125C", 125))


def tracking_figures(name, path):
    """The tracking bench's figures for one cell from doc/tracking.csv: the line that names the run,
    and a row for each corner with our ratios, the kit cell's, both spreads and the gain."""
    ours, kit, kit_name, gain = TRACKING[name]
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    if len(lines) < 2 or not lines[0].startswith("# Generated by benches/tracking_table.py") \
            or lines[1] != "corner,figure,value":
        raise DatasheetError(f"{path}: not a table that benches/tracking_table.py wrote")
    values = {}
    for line in lines[2:]:
        parts = line.split(",")
        if len(parts) != 3:
            raise DatasheetError(f"{path}: cannot parse the line '{line}'")
        try:
            values[parts[0], parts[1]] = float(parts[2])
        except ValueError:
            raise DatasheetError(f"{path}: cannot parse the line '{line}'") from None
    rows = []
    for corner in CORNERS:
        try:
            rows.append({"corner": corner,
                         "ours": [values[corner, f"ratio_{ours}_{t}"] for t, _ in TEMPERATURES],
                         "kit": [values[corner, f"ratio_{kit}_{t}"] for t, _ in TEMPERATURES],
                         "ours_spread": values[corner, f"spread_{ours}"], "kit_spread": values[corner, f"spread_{kit}"],
                         "gain": values[corner, gain]})
        except KeyError as error:
            raise DatasheetError(f"{path}: no {error.args[0][1]} at {corner}") from None
    return {"run": lines[0].lstrip("# ").split(" Do not edit.")[0], "kit": kit_name, "gain": gain, "rows": rows,
            "temperatures": [celsius for _, celsius in TEMPERATURES]}


def write(name, char_dir, solve_dir, out_dir, cells_dir="cells"):
    options = read_options(Path(cells_dir) / name / f"{name}.toml")
    layout = (Path(solve_dir) / f"{name}.md").read_text().splitlines()[1:]
    reference = options.get("reference")
    if reference and not str(reference.get("reason", "")).strip():
        raise DatasheetError(f"{name}: [reference] needs a reason, the sentence that says why the kit's gates stand in")
    rows, records = [], []
    for corner in CORNERS:
        record = json.loads((Path(char_dir) / f"{name}.{corner}.json").read_text())
        kit = reference_figures(options, corner, char_dir) if reference else kit_figures(options["nearest"], corner)
        rows.append({"corner": corner, "ours": our_figures(record), "kit": kit})
        records.append(record)
    folder = Path(out_dir) / name
    typical = records[CORNERS.index("typ_1p20V_25C")]
    codes = code_table(records) if typical.get("select") else None
    if reference:
        kit_name = reference["name"]
        kit_source = (f"{reference['reason']}, so {kit_name} is one built from its gates "
                      f"({', '.join(reference['cells'])}; cells/{name}/{reference['netlist']}), characterised "
                      f"by the same `make characterise` run on the kit's schematic netlists "
                      f"(sg13g2_stdcell.spice, with no wiring parasitics). Its area is the sum of the "
                      f"cells' LEF sizes: {rows[0]['kit']['area']:.2f} um².")
    else:
        kit_name = options["nearest"]
        kit_source = (f"The kit's figures come from its own Liberty (sg13g2_stdcell_CORNER.lib) at the same "
                      f"point; that file does not state how its internal energy is defined.")
    plot = f"{name}_delay.svg" if codes else None
    tracking = tracking_figures(name, Path(cells_dir).parent / "doc" / "tracking.csv") if name in TRACKING else None
    text = environment().get_template("datasheet.md.j2").render(
        name=name, layout="\n".join(layout), rows=rows, kit=kit_name, kit_source=kit_source, record=typical,
        transition=TRANSITION, load=LOAD, codes=codes, plot=plot, tracking=tracking)
    folder.mkdir(parents=True, exist_ok=True)
    if codes:
        (folder / plot).write_text(delay_plot(name, codes))
    path = folder / f"{name}.md"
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
