import json
import shutil
import tomllib
from dataclasses import asdict
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from epoch_trim import characterise, datasheet, liberty, logic, netlist
from epoch_trim.views import TYPICAL, specify_delays, write_verilog

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("ep_holdbuf_1", "ep_dly4_1", "ep_celem2_1", "ep_maj3_1", "ep_xor3_1")
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C")
SOURCE = "the records in build/char"
EDGE_TABLES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}
POWER_TABLES = {"rise": ("rise_power", "rise_energy"), "fall": ("fall_power", "fall_energy")}


def text(value):
    return str(value).strip('"')


def values(group):
    return [[float(value) for value in row] for row in group.get_array("values").tolist()]


def options(cell):
    with open(ROOT / "cells" / cell / f"{cell}.toml", "rb") as handle:
        return tomllib.load(handle)


# RECORDS READ BACK FROM THE COMMITTED LIBERTY

def records_of(corner_name):
    """{cell: record} as the characteriser wrote them, read back from lib/ (every figure there
    has the six digits that the records keep)."""
    corners = {corner.name: corner for corner in characterise.load_corners(ROOT / "signoff" / "epoch_trim.limits.toml")}
    library = parse_liberty((ROOT / "lib" / f"epoch_trim_{corner_name}.lib").read_text())
    records, areas = {}, {}
    for cell in library.get_groups("cell"):
        name = cell.args[0]
        [(output, function)] = options(name)["function"].items()
        pins = cell.get_groups("pin")
        inputs = [pin for pin in pins if text(pin["direction"]) == "input"]
        [out] = [pin for pin in pins if text(pin["direction"]) == "output"]
        powers = {(text(group["related_pin"]), text(group.get("when", ""))): group
                  for group in out.get_groups("internal_power")}
        arcs = []
        for timing in out.get_groups("timing"):
            related, when = text(timing["related_pin"]), text(timing.get("when", ""))
            # in the order the tables stand: a negative-unate arc's output falls first
            names = [group.group_name for group in timing.groups]
            edges = sorted((edge for edge, (delay, _) in EDGE_TABLES.items() if delay in names),
                           key=lambda edge: names.index(EDGE_TABLES[edge][0]))
            arc = {"related": related, "pin": output, "when": when, "sense": str(timing["timing_sense"]),
                   "edges": edges}
            for edge in edges:
                for table in EDGE_TABLES[edge]:
                    arc[table] = values(timing.get_group(table))
                power, energy = POWER_TABLES[edge]
                arc[energy] = values(powers[related, when].get_group(power))
            arcs.append(arc)
        template = library.get_group("lu_table_template")
        records[name] = {
            "cell": name, "corner": asdict(corners[corner_name]),
            "transitions": [float(value) for value in template.get_array("index_1").tolist()[0]],
            "loads": [float(value) for value in template.get_array("index_2").tolist()[0]],
            "inputs": [pin.args[0] for pin in inputs], "functions": {output: function},
            "sequential": logic.Function(output, function, [pin.args[0] for pin in inputs]).sequential,
            "arcs": arcs,
            "capacitance": {pin.args[0]: {"rise": float(pin["rise_capacitance"]), "fall": float(pin["fall_capacitance"])}
                            for pin in inputs},
            "leakage": {text(group["when"]): float(group["value"]) for group in cell.get_groups("leakage_power")},
            "leakage_average": float(cell["cell_leakage_power"])}
        areas[name] = float(cell["area"])
    return records, areas


@pytest.fixture(scope="module")
def committed():
    return {corner: records_of(corner) for corner in CORNERS}


def test_read_back_has_every_cell(committed):
    for corner in CORNERS:
        records, _ = committed[corner]
        assert list(records) == list(CELLS)
        assert all(record["arcs"] for record in records.values())


# OUTPUTS OF CELLS WITHOUT SELECT PINS

@pytest.mark.parametrize("corner", CORNERS)
def test_liberty_is_unchanged(committed, corner):
    records, areas = committed[corner]

    rebuilt = liberty.library_text(corner, list(records.values()), areas, SOURCE)

    assert rebuilt == (ROOT / "lib" / f"epoch_trim_{corner}.lib").read_text()


@pytest.mark.parametrize("cell", CELLS)
def test_verilog_is_unchanged(committed, cell, tmp_path):
    records, _ = committed[TYPICAL]
    found = options(cell)
    schematic = netlist.read(ROOT / "cells" / cell / f"{cell}.cdl", cell)
    path = tmp_path / f"{cell}.v"

    write_verilog(cell, schematic, tuple(found["supplies"]), found["function"], path,
                  specify_delays(records[cell]), f" and the {TYPICAL} characterisation", found.get("pass_inputs", ()))

    assert path.read_text() == (ROOT / "cells" / cell / f"{cell}.v").read_text()


# The C-element's kit reference circuit has no Liberty to read it back from
@pytest.mark.parametrize("cell", ["ep_holdbuf_1", "ep_dly4_1"])
def test_datasheet_is_unchanged(committed, cell, tmp_path):
    kept = (ROOT / "cells" / cell / f"{cell}.md").read_text()
    layout = kept.split("\n", 1)[1].split("\n\n## Function and pins", 1)[0]
    (tmp_path / "solve").mkdir()
    (tmp_path / "solve" / f"{cell}.md").write_text(f"layout report\n{layout}\n")
    (tmp_path / "char").mkdir()
    for corner in CORNERS:
        records, _ = committed[corner]
        (tmp_path / "char" / f"{cell}.{corner}.json").write_text(json.dumps(records[cell]))

    path = datasheet.write(cell, tmp_path / "char", tmp_path / "solve", tmp_path / "out", ROOT / "cells")

    assert path.read_text() == kept
    assert sorted(item.name for item in path.parent.iterdir()) == [f"{cell}.md"]


def test_a_reference_without_its_reason_stops_the_datasheet(tmp_path):
    cells = tmp_path / "cells"
    shutil.copytree(ROOT / "cells" / "ep_maj3_1", cells / "ep_maj3_1")
    path = cells / "ep_maj3_1" / "ep_maj3_1.toml"
    text = path.read_text()
    assert 'reason = "The kit has no majority gate"\n' in text
    path.write_text(text.replace('reason = "The kit has no majority gate"\n', ""))
    (tmp_path / "solve").mkdir()
    (tmp_path / "solve" / "ep_maj3_1.md").write_text("layout report\n")
    with pytest.raises(datasheet.DatasheetError, match="needs a reason"):
        datasheet.write("ep_maj3_1", tmp_path / "char", tmp_path / "solve", tmp_path / "out", cells)
