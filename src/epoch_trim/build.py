import argparse
import json
import os
import sys
from collections import Counter
from concurrent.futures import ProcessPoolExecutor
from dataclasses import asdict, replace
from pathlib import Path

from . import brute, netlist, rules
from .crossing import SITES as CROSSING_SITES, crossing_row
from .draw import Drawing, band, draw, write_gds
from .frame import Frame, FrameError
from .geometry import Box, nm
from .join import JoinError, Piece, grid_lines, join
from .options import ROWS, BuildError, read_options
from .place import Pitch, Placed, PlacementsExhausted, inner_nets, place_slice
from .route import route
from .sliced import (SLICE_ACCESS, SlicedRouting, merge, piece_of, placed_point, rail_offenders,
                     slice_metal2_tracks, workers)
from .solve import Log, SolveError
from .template import Template, TemplateError, read_macro_size
from .views import directions, environment, um, write_lef, write_verilog

ROOT = Path(__file__).resolve().parents[2]
KIT_LEF = Path("libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef")
DOUBLE_SITE = "ep_DoubleSite"
REROUTES = 2                    # times the slices that a join's proof names may be routed again


class Unroutable(SolveError):
    """Every placement tried is proven unroutable at every width and origin."""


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


def pitch_of(template, devices, supplies, keep):
    rule = template.r
    return Pitch(2 * nm(template.values["column"]), nm(rule["Gat_a"] + rule["Gat_b"]), rule["Gat_a"],
                 inner_nets(devices, set(supplies), keep, rule["Gat_a"]))


def lay_row(name, template, slices, ports, supplies, solver, pitch, log, unequal, **routing_options):
    """Place the slices of one row side by side and route them; a placement proven unroutable
    is cut and the slices placed again."""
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
        frame = Frame(template, placed, offset - 1, ports, supplies)
        if len(frame.tight) != sum(result.tight for result in results):
            raise BuildError(f"{name}: placement counted {sum(result.tight for result in results)} tight "
                             f"pairs and the frame drew {len(frame.tight)}")
        routing = route(frame, name, solver["route_limit"], log, solver["access_cap"], solver["extra_sites"],
                        **routing_options)
        attempts = attempt + 1
        if routing is not None:
            break
    if routing is None:
        where = f"{routing_options['label']}: " if routing_options.get("label") else ""
        raise Unroutable(f"{name}: {where}the first {solver['place_tries']} placements, or all there are, are "
                         f"each proven unroutable at every width and origin tried")
    return frame, routing, slice_rows, attempts


def slice_nets(slices, supplies):
    """{slice name: the signal nets its devices touch}."""
    return {slice_name: {n for d in group for n in (d.drain, d.gate, d.source)} - set(supplies)
            for slice_name, group in slices}


def check_pin_rows(name, options, nets_of, schematic, supplies, row_of):
    """The row of each port whose net has devices in both rows, from [pin_row]."""
    if not row_of:
        return {}
    pin_row = options.get("pin_row", {})
    nets = {row: set() for row in ROWS}
    for slice_name, held in nets_of.items():
        nets[row_of[slice_name]].update(held)
    for port in schematic.ports:
        if port not in supplies and port in nets["bottom"] and port in nets["top"] and pin_row.get(port) not in ROWS:
            raise BuildError(f"{name}: port {port} has devices in both rows; [pin_row] must name "
                             f"the row of its pin, bottom or top")
    return pin_row


def lay_slice(job):
    """Place and route one slice as a cell whose pins are the nets that leave it."""
    name, template, slice_name, group, ports, supplies, solver, pitch, unequal, tracks, least, folder = job
    log = Log()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        frame, routing, rows, attempts = lay_row(
            name, template, [(slice_name, group)], ports, supplies, solver, pitch, log, unequal,
            metal2_tracks=tracks, min_access=least, label=f"slice {slice_name}")
    finally:
        (folder / "stages.json").write_text(json.dumps([asdict(r) for r in log.records], indent=1))
    return frame, routing, rows[0], attempts, log.records


def in_nm(template):
    t = {key: nm(value) for key, value in template.values.items()}
    rule = {key: nm(value) for key, value in template.r.items()}
    track_grid = {layer: tuple(nm(v) for v in values) for layer, values in template.tracks.items()}
    vias = {name: {layer: Box(*(nm(v) for v in rect)) for layer, rect in shapes.items()}
            for name, shapes in template.vias.items()}
    return t, rule, track_grid, vias


def lay_sliced(name, template, slices, ports, supplies, solver, pitch, log, unequal, runs, row_of=None,
               pin_row=None, order=None):
    """Route each slice on its own, in parallel, set them side by side on whole sites and join them
    on Metal2. In a double-height cell (row_of names each slice's row) every net with devices in
    both rows crosses the VDD rail on a crossing slice of its own, at the same x in both rows: where
    order (the options' slices and crossings) places it, or else after the longer row. The join
    reaches the crossing's pads in each row. The slices whose Metal2 or
    pins a join's proof needs are routed again, twice at most, and each slice logs its stages in its
    own folder under runs."""
    if "join_limit" not in solver:
        raise BuildError(f"{name}: a cell of several slices needs join_limit in [solver]")
    t, rule, track_grid, vias = in_nm(template)
    row_height, site = nm(template.row_height), nm(template.site_width)
    track_y = [nm(y) for y in template.tracks_y]
    tracks = slice_metal2_tracks(t, rule, track_y, row_height, site, track_grid)
    row_of = row_of or {slice_name: "bottom" for slice_name, _ in slices}
    double = set(row_of.values()) == set(ROWS)
    height = 2 * row_height if double else row_height
    supply = set(supplies)
    nets = slice_nets(slices, supplies)
    count = Counter(n for held in nets.values() for n in held)
    in_row = {row: set().union(*[nets[s] for s, _ in slices if row_of[s] == row]) for row in ROWS}
    crossing = sorted(in_row["bottom"] & in_row["top"]) if double else []
    pins = [p for p in ports if p not in supply]
    home = {p: (pin_row or {}).get(p) or next(row for row in ROWS if p in in_row[row]) for p in pins}
    leaving = {slice_name: sorted(n for n in held if count[n] > 1 or n in crossing or n in pins)
               for slice_name, held in nets.items()}
    joined = sorted(n for n, number in count.items() if number > 1 or n in crossing)
    # a pin that the join reaches loses a point to its Via1, so it keeps three
    least = {n: SLICE_ACCESS if n in pins and n in joined else 2 for n in count}
    order = order or [("slice", slice_name) for slice_name, _ in slices]
    placed_crossings = [net for kind, net in order if kind == "crossing"]
    stray = sorted(set(placed_crossings) - set(crossing))
    if stray:
        raise BuildError(f"{name}: crossing entries for {', '.join(stray)}, which have no devices in both rows")
    if placed_crossings and set(placed_crossings) != set(crossing):
        missing = sorted(set(crossing) - set(placed_crossings))
        raise BuildError(f"{name}: the order places some crossings but not those of {', '.join(missing)}")
    rails = [row * row_height for row in range(height // row_height + 1)]
    spans = {"bottom": (0, row_height), "top": (row_height, 2 * row_height)}

    allowed = {slice_name: tracks for slice_name, _ in slices}
    laid, records, routed = {}, {}, Counter()
    for attempt in range(REROUTES + 1):
        jobs = [(name, template, slice_name, group, leaving[slice_name] + list(supplies), supplies, solver,
                 pitch, unequal, allowed[slice_name], least, Path(runs) / slice_name)
                for slice_name, group in slices if slice_name not in laid]
        with ProcessPoolExecutor(workers(len(jobs))) as pool:
            for job, result in zip(jobs, pool.map(lay_slice, jobs)):
                laid[job[2]] = result[:4]
                routed[job[2]] += 1
                records[job[2]] = records.get(job[2], []) + result[4]

        # SLICES SIDE BY SIDE, the top row mirrored about the shared VDD rail; a crossing stands at one
        # x in both rows, the shorter row padded with whole sites up to it
        parts, pieces, offsets, ends = [], [], {}, {row: 0 for row in ROWS}
        frame = laid[slices[0][0]][0]
        crossing_at = {}

        def pad(row, to):
            if ends[row] < to:
                filler = Drawing(name, to - ends[row], row_height)
                band(filler, t, rule, site, to - ends[row], row_height, frame.rails(to - ends[row]))
                parts.append((filler, ends[row], height if row == "top" else None))
                ends[row] = to

        for kind, item in order:
            if kind == "crossing":
                start = max(ends.values())
                for row in ROWS:
                    pad(row, start)
                crossing_at[item] = start
                for row in ROWS:
                    ends[row] = start + CROSSING_SITES * site
                continue
            slice_name = item
            frame_s, routing, _, _ = laid[slice_name]
            row = row_of[slice_name]
            mirror = height if row == "top" else None
            slice_pins = [p for p in pins if p in nets[slice_name] and home[p] == row]
            drawing = draw(frame_s, routing, name, slice_pins + list(supplies))
            offsets[slice_name] = ends[row]
            parts.append((drawing, ends[row], mirror))
            pieces.append(piece_of(slice_name, routing, drawing, ends[row], leaving[slice_name], slice_pins,
                                   spans[row], mirror))
            ends[row] += routing.width

        # CROSSINGS NOT PLACED IN THE ORDER stand after the longer row
        start = max(ends.values())
        if double:
            for row in ROWS:
                pad(row, start)
        for net in crossing:
            if net not in crossing_at:
                crossing_at[net] = start
                start += CROSSING_SITES * site
        width = start
        if double:
            for row in ROWS:
                pad(row, width)
        grid_y = grid_lines(site, row_height, t, rule, track_grid)[1]
        landing = vias["Via1_XY"]["Metal1"].y2
        for net in crossing:
            x = crossing_at[net]
            half, points = crossing_row(name, net, t, rule, site, row_height, track_y,
                                        frame.rails(CROSSING_SITES * site), grid_y, landing,
                                        last=x + CROSSING_SITES * site == width, first=x == 0)
            parts += [(half, x, None), (half, x, height)]
            both = {placed_point(point, x): ["Via1_XY"] for point in points}
            both.update({placed_point(point, x, height): ["Via1_XY"] for point in points})
            pieces.append(Piece(f"crossing {net}", x, CROSSING_SITES * site, {net}, [], [], {net: both},
                                (spans["bottom"], spans["top"])))

        for slice_name, _ in slices:
            log.records.extend(records.pop(slice_name, []))
        try:
            joining = join(name, pieces, joined, pins, width, height, t, rule, vias, track_grid,
                           solver.get("join_access_cap", solver["access_cap"]), solver["join_limit"], log, rails)
            break
        except JoinError as error:
            # a slice whose Metal2 the proof needed is routed without it, and the slices of a pin
            # whose free points it needed give that pin one more access point
            again = {s for s in error.slices if s in allowed and allowed[s]}
            for pin in error.pins:
                if least[pin] < solver["access_cap"]:
                    least[pin] += 1
                    again.update(slice_name for slice_name, held in nets.items() if pin in held)
            if attempt == REROUTES or not again:
                raise
            for slice_name in sorted(again):
                if slice_name in error.slices:
                    allowed[slice_name] = ()
                del laid[slice_name]

    # a double-height cell's outer VSS rails meet only in the block, so each takes a label
    labels = [(supplies[0], row_height), (supplies[1], 0)] + ([(supplies[1], height)] if double else [])
    drawing = merge(name, parts, width, height, joining, vias, pins, labels)

    metal2, in_cell_vias, slice_rows, rows = {}, {}, [], []
    for slice_name, _ in slices:
        frame, routing, row, attempts = laid[slice_name]
        offset = offsets[slice_name]
        for net, places in routing.metal2.items():
            metal2.setdefault(net, set()).update(("slice", slice_name, x + offset, k) for x, k in places)
        for net, places in routing.vias.items():
            in_cell_vias.setdefault(net, set()).update(("slice", slice_name, x + offset, k) for x, k in places)
        slice_rows.append(dict(row, row=row_of[slice_name]) if double else row)
        rows.append({"name": slice_name, "row": row_of[slice_name], "offset": offset, "width": routing.width,
                     "attempts": attempts, "leaving": leaving[slice_name],
                     "metal2": sum(len(v) for v in routing.metal2.values()),
                     "vias": sum(len(v) for v in routing.vias.values()),
                     "routed": routed[slice_name], "metal2_allowed": bool(allowed[slice_name])})
    for net in crossing:
        rows.append({"name": f"crossing {net}", "row": "both", "offset": crossing_at[net],
                     "width": CROSSING_SITES * site, "attempts": 0, "leaving": [net], "metal2": 0, "vias": 0,
                     "routed": 0, "metal2_allowed": False})
    for net, wires in joining.wires.items():
        metal2.setdefault(net, set()).update(("join", w.x1, w.y1, w.x2, w.y2) for w in wires)
    for net, placed_vias in joining.vias.items():
        in_cell_vias.setdefault(net, set()).update(("join", point) for point, _ in placed_vias)
    routing = SlicedRouting(width, metal2, in_cell_vias, dict(sorted(joining.free.items())), joining, rows)
    return drawing, routing, slice_rows, max(row["attempts"] for row in rows)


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
    row_of = {entry["name"]: entry["row"] for entry in options["slice"] if "row" in entry}
    sliced = None
    if row_of or len(slices) > 1:
        nets = slice_nets(slices, supplies)
        pin_row = check_pin_rows(name, options, nets, schematic, supplies, row_of)
        shared = [n for n, number in Counter(n for held in nets.values() for n in held).items() if number > 1]
        pitch = pitch_of(template, devices, supplies, list(schematic.ports) + shared)
        drawing, sliced, slice_rows, attempts = lay_sliced(
            name, template, slices, schematic.ports, supplies, solver, pitch, log, unequal,
            Path(out) / "solve" / f"{name}.slices", row_of or None, pin_row, options.get("order"))
        routing = sliced
        height, access = drawing.height, sliced.access
        site = DOUBLE_SITE if row_of else "CoreSite"
        metal2 = sum(len(nodes) for nodes in sliced.metal2.values())
        vias = sum(len(v) for v in sliced.vias.values())
    else:
        pitch = pitch_of(template, devices, supplies, schematic.ports)
        frame, routing, slice_rows, attempts = lay_row(
            name, template, slices, schematic.ports, supplies, solver, pitch, log, unequal)
        drawing = draw(frame, routing, name, schematic.ports)
        height, access, site = frame.height, routing.access, "CoreSite"
        metal2 = sum(len(nodes) for nodes in routing.metal2.values())
        vias = sum(len(v) for v in routing.vias.values())

    # RAILS: the power grid drops a via stack with a Metal2 pad on every rail under a stripe
    t, rule, _, _ = in_nm(template)
    offenders = rail_offenders(drawing, nm(template.row_height), t, rule)
    if offenders:
        box = offenders[0]
        raise BuildError(f"{name}: Metal2 ({um(box.x1)}, {um(box.y1)}) to ({um(box.x2)}, {um(box.y2)}) comes within "
                         f"Mn_b of the via stack's pad on a rail")
    sliced_rows = sliced.slices if sliced else []

    out = Path(out)
    views = out / "views" / name
    gds = out / "gds" / f"{name}.gds"
    lef, verilog = views / f"{name}.lef", views / f"{name}.v"
    reports = [views / f"{name}.md", out / "solve" / f"{name}.md"]
    record = out / "solve" / f"{name}.json"

    kit = options["nearest"]
    report = environment().get_template("cell.md.j2").render(
        name=name, options=options, schematic=schematic, devices=devices,
        width=um(drawing.width), height=um(height),
        area=f"{drawing.width * height / 1e6:.2f}",
        kit=kit, kit_width=f"{kit_w:g}", kit_area=f"{kit_w * kit_h:.2f}",
        slices=slice_rows, stages=log.records, access=access, attempts=attempts,
        metal2=metal2, vias=vias, um=um, sliced=sliced_rows,
        join=sliced.join if sliced else None,
        contacted=um(pitch.contacted), tight=um(pitch.tight))
    solved = json.dumps({"cell": name, "slices": slice_rows, "stages": [asdict(r) for r in log.records],
                         "width_um": drawing.width / 1000, "height_um": height / 1000,
                         "sliced": sliced_rows,
                         "join": None if not sliced else {
                             "wires": sum(len(w) for w in sliced.join.wires.values()),
                             "vias": sum(len(v) for v in sliced.join.vias.values()),
                             "free": {pin: len(points) for pin, points in sliced.join.free.items()},
                             "bounded": sliced.join.bounded},
                         "width_nm": drawing.width,
                         "access": {pin: [list(point) for point in points] for pin, points in access.items()},
                         "metal2_places": {net: len(places) for net, places in sorted(routing.metal2.items())},
                         "via_count": {net: len(places) for net, places in sorted(routing.vias.items())}},
                        indent=1)

    # WRITE UNDER TEMPORARY NAMES
    # The GDS is renamed last because make takes it as the sign that the whole cell is built.
    finals = [lef, verilog, *reports, record, gds]
    partial = {path: path.with_name(f"{path.name}.tmp") for path in finals}
    for path in finals:
        path.parent.mkdir(parents=True, exist_ok=True)
    try:
        write_gds(drawing, partial[gds])
        write_lef(drawing, schematic, supplies, site, partial[lef], options.get("pass_inputs", ()))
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
