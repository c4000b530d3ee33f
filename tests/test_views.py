import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest

from epoch_trim import build, netlist
from epoch_trim.draw import Drawing
from epoch_trim.geometry import Box
from epoch_trim.template import LAYERS, read_site
from epoch_trim.views import directions, write_lef, write_verilog

ROOT = Path(__file__).resolve().parents[1]
DIRECTIONS_CASE = ROOT / "tests" / "cases" / "views" / "port_directions.cdl"
BUFFER_CASE = ROOT / "tests" / "cases" / "cells" / "two_stage_buffer.cdl"
CELL = "ep_holdbuf_1"
SUPPLIES = ("VDD", "VSS")


def nm(value):
    return round(value * 1000)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    routing, _ = build.build_cell(CELL, out)
    return out, routing


@pytest.fixture(scope="module")
def schematic():
    return netlist.read(ROOT / "cells" / CELL / f"{CELL}.cdl", CELL)


@pytest.fixture(scope="module")
def lef_text(built):
    out, _ = built
    return (out / "views" / CELL / f"{CELL}.lef").read_text()


@pytest.fixture(scope="module")
def gds_cell(built):
    out, _ = built
    layout = kdb.Layout()
    layout.read(str(out / "gds" / f"{CELL}.gds"))
    return layout, layout.cell(CELL)


# LEF READING

def lef_pins(text):
    pins = {}
    for name, body in re.findall(r"^  PIN (\S+)\n(.*?)^  END \1$", text, re.M | re.S):
        shape = re.search(r"SHAPE (\S+) ;", body)
        pins[name] = {
            "direction": re.search(r"DIRECTION (\S+) ;", body).group(1),
            "use": re.search(r"USE (\S+) ;", body).group(1),
            "shape": shape.group(1) if shape else None,
            "layers": re.findall(r"LAYER (\S+) ;", body),
            "rects": rects_of(body),
        }
    return pins


def lef_obstructions(text):
    match = re.search(r"^  OBS\n(.*?)^  END$", text, re.M | re.S)
    if not match:
        return {}
    blocks = re.split(r"^    LAYER (\S+) ;\n", match.group(1), flags=re.M)[1:]
    return {layer: rects_of(body) for layer, body in zip(blocks[::2], blocks[1::2])}


def rects_of(body):
    return [tuple(nm(float(word)) for word in found)
            for found in re.findall(r"RECT (\S+) (\S+) (\S+) (\S+) ;", body)]


def region_of(rects):
    region = kdb.Region()
    for x1, y1, x2, y2 in rects:
        region.insert(kdb.Box(x1, y1, x2, y2))
    return region.merged()


def gds_region(layout, cell, layer):
    index = layout.find_layer(*LAYERS[layer])
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def same(first, second):
    return (first ^ second).is_empty()


# DIRECTIONS

def test_directions_by_terminal():
    case = netlist.read(DIRECTIONS_CASE)

    assert directions(case, SUPPLIES) == {
        "A": "INPUT", "B": "INPUT", "Y": "OUTPUT", "F": "OUTPUT", "Z": "OUTPUT",
        "VDD": "INOUT", "VSS": "INOUT",
    }


def test_pass_input_on_diffusion_is_an_input():
    case = netlist.read(DIRECTIONS_CASE)

    kinds = directions(case, SUPPLIES, pass_inputs=("Z",))
    assert (kinds["Z"], kinds["Y"], kinds["F"]) == ("INPUT", "OUTPUT", "OUTPUT")


# LEF OF EP_HOLDBUF_1

def test_lef_pins_in_port_order(lef_text, schematic):
    assert list(lef_pins(lef_text)) == schematic.ports == ["A", "Y", "VDD", "VSS"]


def test_lef_site_and_size(lef_text, built, gds_cell):
    _, routing = built
    layout, cell = gds_cell
    site_width, site_height = read_site()
    boundary = gds_region(layout, cell, "prBoundary").bbox()
    size = re.search(r"^  SIZE (\S+) BY (\S+) ;$", lef_text, re.M)
    width, height = nm(float(size.group(1))), nm(float(size.group(2)))

    assert re.findall(r"^  SITE (\S+) ;$", lef_text, re.M) == ["CoreSite"]
    assert width == routing.width == boundary.width()
    assert height == nm(site_height) == boundary.height()
    assert width % nm(site_width) == 0


def test_lef_directions(lef_text, schematic):
    kinds = directions(schematic, SUPPLIES)

    for name, pin in lef_pins(lef_text).items():
        assert pin["direction"] == kinds[name], name


def test_lef_supply_pins(lef_text):
    pins = lef_pins(lef_text)

    assert (pins["VDD"]["use"], pins["VDD"]["shape"]) == ("POWER", "ABUTMENT")
    assert (pins["VSS"]["use"], pins["VSS"]["shape"]) == ("GROUND", "ABUTMENT")
    for name in ("A", "Y"):
        assert (pins[name]["use"], pins[name]["shape"]) == ("SIGNAL", None), name


def test_lef_shapes_match_gds(lef_text, gds_cell):
    layout, cell = gds_cell
    pins = lef_pins(lef_text)
    obstructions = lef_obstructions(lef_text)
    pinned = region_of([r for pin in pins.values() for r in pin["rects"]])

    for name, pin in pins.items():
        assert pin["layers"] == ["Metal1"], name
    assert same(pinned, gds_region(layout, cell, "Metal1.pin"))
    assert same(pinned + region_of(obstructions.get("Metal1", [])),
                gds_region(layout, cell, "Metal1"))
    assert (region_of(obstructions.get("Metal1", [])) & pinned).is_empty()
    assert same(region_of(obstructions.get("Metal2", [])), gds_region(layout, cell, "Metal2"))


# WRITE_LEF ON A DRAWN CASE

def small_drawing(pins):
    drawing = Drawing("two_stage_buffer", 960, 3780)
    shapes = {
        "VSS": Box(0, -220, 960, 220),
        "VDD": Box(0, 3560, 960, 4000),
        "A": Box(130, 1570, 390, 1790),
        "Y": Box(570, 620, 830, 3120),
        "x": Box(130, 2410, 390, 2630),
    }
    for net, box in shapes.items():
        drawing.add("Metal1", box, net)
        if net in pins:
            drawing.add("Metal1.pin", box, net)
    drawing.add("Metal2", Box(110, 1580, 410, 1780), "A")
    return drawing


def test_write_lef_obstructions(tmp_path):
    case = netlist.read(BUFFER_CASE)
    path = tmp_path / "case.lef"

    write_lef(small_drawing({"A", "Y", "VDD", "VSS"}), case, SUPPLIES, "CoreSite", path)
    text = path.read_text()

    assert list(lef_pins(text)) == ["A", "Y", "VDD", "VSS"]
    assert lef_pins(text)["A"]["rects"] == [(130, 1570, 390, 1790)]
    assert lef_obstructions(text) == {"Metal1": [(130, 2410, 390, 2630)],
                                      "Metal2": [(110, 1580, 410, 1780)]}
    assert re.search(r"^  SIZE 0.96 BY 3.78 ;$", text, re.M)


def test_write_lef_port_without_pin(tmp_path):
    case = netlist.read(BUFFER_CASE)
    path = tmp_path / "case.lef"

    with pytest.raises(ValueError, match="port Y has no pin shape"):
        write_lef(small_drawing({"A", "VDD", "VSS"}), case, SUPPLIES, "CoreSite", path)
    assert not path.exists()


# VERILOG

def test_write_verilog_ports(tmp_path):
    case = netlist.read(DIRECTIONS_CASE)
    path = tmp_path / "case.v"

    write_verilog("port_directions", case, SUPPLIES, {"Y": "~(A & B)", "F": "A & B", "Z": "~(A & B)"},
                  path)
    lines = [line.strip() for line in path.read_text().splitlines()]

    assert "module port_directions (A, B, Y, F, Z);" in lines
    assert [line for line in lines if line.startswith(("input", "output"))] == [
        "input A;", "input B;", "output Y;", "output F;", "output Z;"]
    assert [line for line in lines if line.startswith("assign")] == [
        "assign Y = ~(A & B);", "assign F = A & B;", "assign Z = ~(A & B);"]


@pytest.mark.parametrize("functions, missing", [
    ({}, "Y, F, Z"),
    ({"Y": "~(A & B)", "F": "A & B"}, "Z"),
], ids=["none", "one missing"])
def test_write_verilog_output_without_function(tmp_path, functions, missing):
    case = netlist.read(DIRECTIONS_CASE)
    path = tmp_path / "case.v"

    with pytest.raises(ValueError, match=f"port_directions: no function for {missing}$"):
        write_verilog("port_directions", case, SUPPLIES, functions, path)
    assert not path.exists()


# GENERATED HEADERS

@pytest.mark.parametrize("suffix, opening, closing", [
    ("lef", "# ", ""),
    ("v", "// ", ""),
    ("md", "<!-- ", " -->"),
])
def test_generated_header(built, suffix, opening, closing):
    out, _ = built
    first = (out / "views" / CELL / f"{CELL}.{suffix}").read_text().splitlines()[0]

    assert first.startswith(opening + "Generated by epoch_trim.build from cells/ep_holdbuf_1/")
    assert first.endswith("do not edit." + closing)


# FIGURES AT THE GRID POINT

def point_record(arcs, capacitance=None):
    return {"cell": "ep_fake_2", "transitions": [0.0966, 0.6408], "loads": [0.0234, 0.108], "arcs": arcs,
            "capacitance": capacitance or {"A": {"rise": 0.003, "fall": 0.003}}, "leakage_average": 1.0}


def table(value):
    return [[value, 9.0], [9.0, 9.0]]


def group(related, when, rise=None, fall=None, energy=0.01):
    arc = {"related": related, "pin": "Y", "when": when}
    if rise is not None:
        arc.update(cell_rise=table(rise), rise_transition=table(rise / 2), rise_energy=table(energy))
    if fall is not None:
        arc.update(cell_fall=table(fall), fall_transition=table(fall / 2), fall_energy=table(energy))
    return arc


@pytest.mark.parametrize("first, second", [(0.3, 0.4), (0.4, 0.3)])
def test_specify_takes_the_slowest_when(first, second):
    from epoch_trim.views import specify_delays
    record = point_record([group("A", "B", rise=first), group("A", "!B", fall=0.2),
                           group("A", "C", rise=second)])
    assert specify_delays(record) == {("A", "Y", ""): (0.4, 0.2)}


def test_specify_needs_both_edges():
    from epoch_trim.views import specify_delays
    with pytest.raises(ValueError, match="A moves Y only one way"):
        specify_delays(point_record([group("A", "B", rise=0.3)]))


@pytest.mark.parametrize("first, second", [(0.01, 0.02), (0.02, 0.01)])
def test_datasheet_takes_the_larger_input(first, second):
    from epoch_trim.datasheet import our_figures
    capacitance = {"A": {"rise": first, "fall": first}, "B": {"rise": second, "fall": second}}
    record = point_record([group("A", "B", rise=0.3, energy=first), group("A", "!B", fall=0.2, energy=first),
                           group("B", "A", rise=0.5, energy=second), group("B", "!A", fall=0.1, energy=second)],
                          capacitance)
    figures = our_figures(record)
    assert (figures["rise"], figures["fall"], figures["rise_slew"], figures["fall_slew"]) == (0.5, 0.2, 0.25, 0.1)
    assert figures["energy"] == pytest.approx(0.04)
    assert figures["capacitance"] == 0.02


# SPECIFY PATHS OF A SELECT CELL

PDLY = "ep_pdly4_2h"
CODES = ("!S1&!S0", "!S1&S0", "S1&!S0", "S1&S0")
CONDITIONS = ("!S1 && !S0", "!S1 && S0", "S1 && !S0", "S1 && S0")
CODE_DELAYS = ((0.3207, 0.2982), (0.5083, 0.4753), (0.7100, 0.6639), (0.8632, 0.8111))


def select_record(arcs=None, select=("S1", "S0")):
    arcs = arcs or [group("A", code, rise=rise, fall=fall) for code, (rise, fall) in zip(CODES, CODE_DELAYS)]
    return dict(point_record(arcs), cell=PDLY, select=list(select))


def test_select_cell_has_a_path_for_each_code():
    from epoch_trim.views import specify_delays

    delays = specify_delays(select_record())

    assert list(delays) == [("A", "Y", code) for code in CODES]
    assert list(delays.values()) == list(CODE_DELAYS)


@pytest.mark.parametrize("first, second", [(0.3, 0.4), (0.4, 0.3)])
def test_select_path_takes_the_slowest_when_of_its_code(first, second):
    from epoch_trim.views import specify_delays
    record = select_record([group("A", "B&!S", rise=first, fall=0.2), group("A", "!B&!S", rise=second, fall=0.25),
                            group("A", "B&S", rise=0.5, fall=0.45), group("A", "!B&S", rise=0.6, fall=0.4)],
                           select=("S",))

    assert specify_delays(record) == {("A", "Y", "!S"): (0.4, 0.25), ("A", "Y", "S"): (0.6, 0.45)}


@pytest.mark.parametrize("arcs, phrase", [
    ([group("A", code, rise=0.3, fall=0.3) for code in CODES if code != "S1&!S0"],
     r"ep_pdly4_2h: no timing group of A for code 2 \(S1&!S0\)"),
    ([group("A", code, rise=0.3, fall=None if code == "!S1&S0" else 0.3) for code in CODES],
     "A moves Y only one way under !S1&S0"),
    ([group("A", "!S1", rise=0.3, fall=0.3)] + [group("A", code, rise=0.3, fall=0.3) for code in CODES],
     "when '!S1' gives no level of select pin S0"),
], ids=["code missing", "one edge", "when without the code"])
def test_garbled_select_paths_fail(arcs, phrase):
    from epoch_trim.views import specify_delays

    with pytest.raises(ValueError, match=phrase):
        specify_delays(select_record(arcs))


@pytest.fixture(scope="module")
def select_verilog(tmp_path_factory):
    from epoch_trim.views import specify_delays
    schematic = netlist.read(ROOT / "cells" / PDLY / f"{PDLY}.cdl", PDLY)
    path = tmp_path_factory.mktemp("select") / f"{PDLY}.v"
    write_verilog(PDLY, schematic, SUPPLIES, {"Y": "A"}, path, specify_delays(select_record()),
                  " and the typ_1p20V_25C characterisation")
    return path


def test_select_verilog_has_conditional_paths(select_verilog):
    lines = [line.strip() for line in select_verilog.read_text().splitlines()]

    assert "module ep_pdly4_2h (A, S0, S1, Y);" in lines
    assert [line for line in lines if line.startswith("assign")] == ["assign Y = A;"]
    assert [line for line in lines if line.startswith("if (")] == [
        f"if ({condition}) (A => Y) = ({rise:.4f}, {fall:.4f});"
        for condition, (rise, fall) in zip(CONDITIONS, CODE_DELAYS)]


def test_select_verilog_ends_with_the_slowest_path_as_ifnone(select_verilog):
    lines = [line.strip() for line in select_verilog.read_text().splitlines()]
    paths = [line for line in lines if line.startswith(("if", "("))]
    rise, fall = CODE_DELAYS[-1]

    assert paths[-1] == f"ifnone (A => Y) = ({rise:.4f}, {fall:.4f});"
    assert len(paths) == 5


@pytest.mark.parametrize("first, second", [((0.5, 0.2), (0.3, 0.4)), ((0.3, 0.4), (0.5, 0.2))])
def test_ifnone_takes_the_slowest_rise_and_fall_apart(first, second):
    from epoch_trim.views import specify_lines
    lines = specify_lines({("A", "Y", "!S"): first, ("A", "Y", "S"): second})

    assert lines[-1] == (("A", "Y", "ifnone"), ("0.5000", "0.4000"))


def test_unconditional_paths_get_no_ifnone():
    from epoch_trim.views import specify_lines
    lines = specify_lines({("A", "Y", ""): (0.3, 0.2), ("B", "Y", ""): (0.4, 0.1)})

    assert [key for key, _ in lines] == [("A", "Y", ""), ("B", "Y", "")]


BENCH = """`timescale 1ns/1ps
module bench;
  reg A, S0, S1;
  wire Y;
  integer code;
  realtime start;
  ep_pdly4_2h delay (.A(A), .S0(S0), .S1(S1), .Y(Y));
  initial begin
    A = 0;
    for (code = 0; code < 5; code = code + 1) begin
      {S1, S0} = code;
      if (code == 4) S1 = 1'bx;
      #10 start = $realtime;
      A = 1;
      @(Y) $display("code %0d rise %0.4f", code, $realtime - start);
      #10 start = $realtime;
      A = 0;
      @(Y) $display("code %0d fall %0.4f", code, $realtime - start);
    end
    $finish;
  end
endmodule
"""


def test_icarus_delays_follow_the_code(select_verilog, tmp_path):
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    assert iverilog and vvp, "Icarus Verilog (iverilog, vvp) is not on the PATH"
    (tmp_path / "bench.v").write_text(BENCH)

    built = subprocess.run([iverilog, "-gspecify", "-Wall", "-o", "bench.vvp", "bench.v", str(select_verilog)],
                           cwd=tmp_path, capture_output=True, text=True)
    assert built.returncode == 0 and not built.stderr.strip(), built.stdout + built.stderr
    done = subprocess.run([vvp, "-n", "bench.vvp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr

    seen = {(int(code), edge): float(value)
            for code, edge, value in re.findall(r"^code (\d) (rise|fall) (\S+)$", done.stdout, re.M)}
    assert len(seen) == 10, done.stdout
    # code 4 leaves S1 unknown, which only the ifnone path covers
    assert seen[4, "rise"] == pytest.approx(CODE_DELAYS[-1][0], abs=0.0006)
    assert seen[4, "fall"] == pytest.approx(CODE_DELAYS[-1][1], abs=0.0006)
    for code, (rise, fall) in enumerate(CODE_DELAYS):
        # the timescale's precision is 1 ps
        assert seen[code, "rise"] == pytest.approx(rise, abs=0.0006)
        assert seen[code, "fall"] == pytest.approx(fall, abs=0.0006)
