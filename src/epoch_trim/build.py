import argparse
import json
import os
import sys
import tomllib
from dataclasses import asdict
from pathlib import Path

from . import brute, netlist, rules
from .draw import draw, write_gds
from .frame import Frame, FrameError
from .geometry import nm
from .place import Pitch, Placed, PlacementsExhausted, inner_nets, place_slice
from .route import route
from .solve import Log, SolveError
from .template import Template, TemplateError, read_macro_size
from .views import directions, environment, um, write_lef, write_verilog

ROOT = Path(__file__).resolve().parents[2]
KIT_LEF = Path("libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef")


class BuildError(Exception):
    pass


def read_options(path):
    try:
        with open(path, "rb") as handle:
            options = tomllib.load(handle)
    except OSError as error:
        raise BuildError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise BuildError(f"{path}: {error}") from None
    for key in ("summary", "supplies", "function", "solver", "slice", "sizes", "nearest"):
        if key not in options:
            raise BuildError(f"{path}: no '{key}'")
    for key in ("place_limit", "route_limit", "access_cap", "extra_sites", "place_tries"):
        if key not in options["solver"]:
            raise BuildError(f"{path}: no '{key}' in [solver]")
    unequal = options["solver"].get("unequal_widths", True)
    if not isinstance(unequal, bool):
        raise BuildError(f"{path}: unequal_widths in [solver] must be true or false")
    if not unequal and not str(options["solver"].get("unequal_widths_reason", "")).strip():
        raise BuildError(f"{path}: unequal_widths = false needs an unequal_widths_reason in [solver]")
    for number, entry in enumerate(options["slice"], 1):
        for key in ("name", "devices"):
            if key not in entry:
                raise BuildError(f"{path}: slice {number} has no '{key}'")
    for device, reason in options["sizes"].items():
        if not isinstance(reason, str) or not reason.strip():
            raise BuildError(f"{path}: no reason given for the size of {device}")
    return options


def kit_width(name, pdk_root=None):
    path = Path(pdk_root or os.environ.get("PDK_ROOT", "")) / rules.KIT / KIT_LEF
    try:
        return read_macro_size(path, name)
    except TemplateError as error:
        if path.is_file():
            raise BuildError(f"the kit has no cell {name} (no MACRO {name} with a SIZE in {path})") from None
        raise BuildError(str(error)) from None


def check_kit(cell, pdk_root=None):
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise BuildError(f"{cell}: PDK_ROOT is not set")
    if not (Path(root) / rules.KIT).is_dir():
        raise BuildError(f"{cell}: the kit {rules.KIT} is missing from PDK_ROOT ({root})")


def check_inputs(name, folder, template=None):
    """Stop on a bad cell, kit, schematic or options file before anything is solved or written."""
    if not folder.is_dir():
        raise BuildError(f"{name}: no such cell (no {folder / f'{name}.toml'})")
    check_kit(name)
    template = template or Template.load()
    options = read_options(folder / f"{name}.toml")
    schematic = netlist.read(folder / f"{name}.cdl", name)

    # DEVICE SIZES
    limit = rules.load(names=("Act_a", "Gat_a", "Cnt_a", "Cnt_c"))
    contact = round(limit["Cnt_a"] + 2 * limit["Cnt_c"], 6)
    for device in schematic.devices:
        if device.width < limit["Act_a"] - 1e-9:
            raise BuildError(f"{name}: {device.name} is {device.width:g} um wide, under the kit's minimum "
                             f"Activ width Act_a ({limit['Act_a']:g} um)")
        if device.width < contact - 1e-9:
            raise BuildError(f"{name}: {device.name} is {device.width:g} um wide, under the {contact:g} um "
                             f"that the generator needs for one diffusion contact (Cnt_a + 2 Cnt_c)")
        if device.length < limit["Gat_a"] - 1e-9:
            raise BuildError(f"{name}: {device.name} is {device.length:g} um long, under the kit's minimum "
                             f"gate length Gat_a ({limit['Gat_a']:g} um)")
        # half the extra length moves each neighbouring column, which must stay on the 5 nm grid
        extra = round((device.length - limit["Gat_a"]) * 1000, 6)
        if extra != int(extra) or int(extra) % 10:
            raise BuildError(f"{name}: {device.name} is {device.length:g} um long; a long channel must exceed "
                             f"Gat_a ({limit['Gat_a']:g} um) by a multiple of 10 nm")

    # SUPPLIES AND FUNCTION
    supplies = options["supplies"]
    if not isinstance(supplies, list) or len(supplies) != 2:
        raise BuildError(f"{name}: supplies must name exactly two ports, power then ground")
    for supply in supplies:
        if supply not in schematic.ports:
            raise BuildError(f"{name}: supply {supply} is not a port of .SUBCKT {name}")
    pass_inputs = options.get("pass_inputs", [])
    if not isinstance(pass_inputs, list):
        raise BuildError(f"{name}: pass_inputs must be a list of ports")
    for port in pass_inputs:
        if port not in schematic.ports or port in supplies:
            raise BuildError(f"{name}: pass input {port} is not a signal port")
        if not any(port in (d.drain, d.source) for d in schematic.devices):
            raise BuildError(f"{name}: pass input {port} touches no diffusion; it is an ordinary input")
        if port in options["function"]:
            raise BuildError(f"{name}: pass input {port} has an entry in [function]")
    outputs = [port for port, kind in directions(schematic, tuple(supplies), pass_inputs).items()
               if kind == "OUTPUT"]
    for port in outputs:
        if port not in options["function"]:
            raise BuildError(f"{name}: output {port} has no entry in [function]")
    for port in options["function"]:
        if port not in outputs:
            raise BuildError(f"{name}: [function] names {port}, which is no output port")

    # NEAREST KIT CELL
    nearest = options["nearest"]
    if not isinstance(nearest, str) or not nearest:
        raise BuildError(f"{name}: nearest must name one of the kit's cells")
    try:
        kit_size = kit_width(nearest)
    except BuildError as error:
        raise BuildError(f"{name}: {error}") from None
    return template, options, schematic, kit_size


def slices_of(options, devices, where):
    by_parent = {}
    for device in devices:
        by_parent.setdefault(device.parent, []).append(device)
    seen = set()
    result = []
    for entry in options["slice"]:
        group = []
        for name in entry["devices"]:
            if name not in by_parent:
                raise BuildError(f"{where}: slice {entry['name']} names unknown device {name}")
            if name in seen:
                raise BuildError(f"{where}: device {name} is in two slices")
            seen.add(name)
            group.extend(by_parent[name])
        result.append((entry["name"], group))
    missing = sorted(set(by_parent) - seen)
    if missing:
        raise BuildError(f"{where}: devices in no slice: {', '.join(missing)}")
    return result


def slice_row(cell, slice_name, group, result, unequal=True, pitch=None, first=True):
    """A slice's figures; the brute force must agree with the solver where it can run, on the
    first placement (later ones are the best left after cuts that the brute force does not know)."""
    row = {"name": slice_name, "devices": len(group), "breaks": result.breaks, "slots": result.slots,
           "extent": result.extent, "tight": result.tight, "brute": None, "brute_slots": None,
           "brute_extent": None}
    if len(group) <= brute.LIMIT:
        breaks, slots, extent = brute.enumerate_slice(group, unequal, pitch)
        row["brute"], row["brute_slots"], row["brute_extent"] = breaks, slots, extent
        if first and (breaks, extent) != (result.breaks, result.extent):
            raise BuildError(f"{cell}: slice {slice_name}: the solver found {result.breaks} breaks over "
                             f"{result.extent} nm and the brute force {breaks} over {extent} nm")
    return row


def build_cell(name, out, template=None, cells=ROOT / "cells"):
    folder = Path(cells) / name
    template, options, schematic, (kit_w, kit_h) = check_inputs(name, folder, template)
    supplies = tuple(options["supplies"])
    for device in schematic.devices:
        if device.name not in options["sizes"]:
            raise BuildError(f"{folder}/{name}.toml: no reason given for the size of {device.name}")
    power, ground = supplies
    for device in schematic.devices:
        bulk = power if device.kind == "p" else ground
        if device.bulk != bulk:
            raise BuildError(f"{name}: {device.name} has its bulk on {device.bulk}, not on {bulk}; "
                             f"every device sits in the row's own well or substrate")
    solver = options["solver"]
    unequal = solver.get("unequal_widths", True)
    log = Log()

    devices = netlist.fold(schematic.devices, template.n_max(), template.p_max())
    slices = slices_of(options, devices, f"{folder}/{name}.toml")
    rule = template.r
    pitch = Pitch(2 * nm(template.values["column"]), nm(rule["Gat_a"] + rule["Gat_b"]), rule["Gat_a"],
                  inner_nets(devices, set(supplies), schematic.ports, rule["Gat_a"]))
    tried = {slice_name: [] for slice_name, _ in slices}
    routing = None
    attempts = 0
    for attempt in range(solver["place_tries"]):
        placed, offset, slice_rows = [], 0, []
        try:
            results = [place_slice(name, slice_name, group, set(supplies), solver["place_limit"], log,
                                   excluded=tried[slice_name][:attempt], unequal=unequal, pitch=pitch)
                       for slice_name, group in slices]
        except PlacementsExhausted:
            break
        for (slice_name, group), result in zip(slices, results):
            if attempt == len(tried[slice_name]):
                tried[slice_name].append(result)
            slice_rows.append(slice_row(name, slice_name, group, result, unequal, pitch, attempt == 0))
            placed.extend(Placed(p.device, p.slot + offset, p.flip) for p in result.placed)
            offset += result.slots + 1
        frame = Frame(template, placed, offset - 1, schematic.ports, supplies)
        if len(frame.tight) != sum(result.tight for result in results):
            raise BuildError(f"{name}: placement counted {sum(result.tight for result in results)} tight "
                             f"pairs and the frame drew {len(frame.tight)}")
        routing = route(frame, name, solver["route_limit"], log, solver["access_cap"], solver["extra_sites"])
        attempts = attempt + 1
        if routing is not None:
            break
    if routing is None:
        raise SolveError(f"{name}: the first {solver['place_tries']} placements, or all there are, are each "
                         f"proven unroutable at every width and origin tried")
    drawing = draw(frame, routing, name, schematic.ports)

    out = Path(out)
    views = out / "views" / name
    gds = out / "gds" / f"{name}.gds"
    lef, verilog = views / f"{name}.lef", views / f"{name}.v"
    reports = [views / f"{name}.md", out / "solve" / f"{name}.md"]
    record = out / "solve" / f"{name}.json"

    kit = options["nearest"]
    metal2 = sum(len(nodes) for nodes in routing.metal2.values())
    report = environment().get_template("cell.md.j2").render(
        name=name, options=options, schematic=schematic, devices=devices,
        width=um(routing.width), height=um(frame.height),
        area=f"{routing.width * frame.height / 1e6:.2f}",
        kit=kit, kit_width=f"{kit_w:g}", kit_area=f"{kit_w * kit_h:.2f}",
        slices=slice_rows, stages=log.records, access=routing.access, attempts=attempts,
        metal2=metal2, vias=sum(len(v) for v in routing.vias.values()), um=um,
        contacted=um(pitch.contacted), tight=um(pitch.tight))
    solved = json.dumps({"cell": name, "slices": slice_rows, "stages": [asdict(r) for r in log.records],
                         "width_um": routing.width / 1000}, indent=1)

    # WRITE UNDER TEMPORARY NAMES
    # The GDS is renamed last because make takes it as the sign that the whole cell is built.
    finals = [lef, verilog, *reports, record, gds]
    partial = {path: path.with_name(f"{path.name}.tmp") for path in finals}
    for path in finals:
        path.parent.mkdir(parents=True, exist_ok=True)
    try:
        write_gds(drawing, partial[gds])
        write_lef(drawing, schematic, supplies, "CoreSite", partial[lef], options.get("pass_inputs", ()))
        write_verilog(name, schematic, supplies, options["function"], partial[verilog],
                      pass_inputs=options.get("pass_inputs", ()))
        for path in reports:
            partial[path].write_text(report)
        partial[record].write_text(solved)
    except BaseException:
        for path in partial.values():
            path.unlink(missing_ok=True)
        raise

    for path in finals:
        partial[path].replace(path)
    return routing, log


def main(argv=None):
    parser = argparse.ArgumentParser(description="Generate one cell's layout and views.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out", default=str(ROOT / "build"))
    parser.add_argument("--cells-dir", default=str(ROOT / "cells"), help="folder holding one folder a cell")
    args = parser.parse_args(argv)
    try:
        template = None
        for name in args.cells:
            check_kit(name)
            template = template or Template.load()
            build_cell(name, args.out, template, cells=Path(args.cells_dir))
            print(f"{name}: built")
    except (BuildError, netlist.NetlistError, rules.RuleError, TemplateError, FrameError,
            SolveError, ValueError) as error:
        print(f"build: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
