import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import rules

# KIT LAYERS (layer, datatype) as the kit's stream map names them
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "NWell": (31, 0),
    "prBoundary": (189, 4),
}

CELL_LEF = Path("libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef")
TECH_LEF = Path("libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef")
ROOT = Path(__file__).resolve().parents[2]
TRACKS_FILE = ROOT / "block" / "flow" / "make_tracks.tcl"
VIAS = ("Via1_XY", "Via1_YY", "Via1_XX", "Via1_YX")     # XY and YY: Metal2 long in y; XX and YX: flat Metal2 pads for the join


class TemplateError(Exception):
    pass


def snap_up(value, grid):
    return math.ceil(round(value / grid, 6)) * grid


def read_kit_file(relative, pdk_root=None):
    """The path and text of one of the kit's files under PDK_ROOT."""
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise TemplateError("template: PDK_ROOT is not set")
    path = Path(root) / rules.KIT / relative
    try:
        return path, path.read_text()
    except OSError as error:
        raise TemplateError(f"template: cannot read {path}: {error.strerror}") from None


def read_site(pdk_root=None, name="CoreSite"):
    """Width and height of a SITE in the kit's cell LEF."""
    path, text = read_kit_file(CELL_LEF, pdk_root)
    match = re.search(rf"^SITE\s+{name}\b(.*?)^END\s+{name}", text, re.S | re.M)
    size = match and re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", match.group(1))
    if not size:
        raise TemplateError(f"template: no SITE {name} with a SIZE in {path}")
    return float(size.group(1)), float(size.group(2))


def read_macro_size(path, name):
    """Width and height of one MACRO's SIZE in a LEF file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TemplateError(f"{path}: {error.strerror}") from None
    match = re.search(rf"^MACRO {re.escape(name)}\n.*?^\s*SIZE ([\d.]+) BY ([\d.]+) ;", text, re.M | re.S)
    if not match:
        raise TemplateError(f"{path}: no SIZE for MACRO {name}")
    return float(match.group(1)), float(match.group(2))


def read_via(name, pdk_root=None):
    """{layer: (x1, y1, x2, y2)} of one VIA definition in the kit's technology LEF, in um."""
    path, text = read_kit_file(TECH_LEF, pdk_root)
    match = re.search(rf"^Via\s+{re.escape(name)}\b.*?\n(.*?)^\s*END\s+{re.escape(name)}", text, re.S | re.M)
    if not match:
        raise TemplateError(f"template: no VIA {name} in {path}")
    shapes = {}
    for layer, numbers in re.findall(r"LAYER\s+(\w+)\s*;\s*RECT\s+([-\d.\s]+);", match.group(1)):
        values = numbers.split()
        if len(values) != 4:
            raise TemplateError(f"template: VIA {name} in {path}: cannot read RECT {numbers.strip()}")
        shapes[layer] = tuple(float(v) for v in values)
    for layer in ("Metal1", "Via1", "Metal2"):
        if layer not in shapes:
            raise TemplateError(f"template: VIA {name} in {path} has no {layer} RECT")
    return shapes


def read_tracks(path=TRACKS_FILE):
    """{layer: (x_offset, x_pitch, y_offset, y_pitch)} from make_tracks.tcl."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TemplateError(f"template: cannot read {path}: {error.strerror}") from None
    tracks = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        words = line.split()
        if words[0] != "make_tracks" or len(words) != 10:
            raise TemplateError(f"template: {path}:{number}: cannot read '{line}'")
        options = dict(zip(words[2::2], words[3::2]))
        try:
            tracks[words[1]] = tuple(
                float(options[key]) for key in ("-x_offset", "-x_pitch", "-y_offset", "-y_pitch")
            )
        except (KeyError, ValueError):
            raise TemplateError(f"template: {path}:{number}: cannot read '{line}'") from None
    for layer in ("Metal1", "Metal2"):
        if layer not in tracks:
            raise TemplateError(f"template: {path} has no tracks for {layer}")
    return tracks


@dataclass
class Template:
    """Single-height row template, every value derived from a kit rule or cell."""

    r: dict
    site_width: float
    row_height: float
    tracks: dict
    vias: dict
    values: dict = field(default_factory=dict)
    tracks_y: list = field(default_factory=list)

    @classmethod
    def load(cls, pdk_root=None, tracks_file=TRACKS_FILE):
        site_width, row_height = read_site(pdk_root)
        vias = {name: read_via(name, pdk_root) for name in VIAS}
        template = cls(rules.load(pdk_root), site_width, row_height, read_tracks(tracks_file), vias)
        template.derive()
        return template

    def derive(self):
        r = self.r
        g = r["grid"]
        v = self.values

        # ROWS AND TIES, as the kit's cells draw them
        v["rail_half"] = 0.22
        v["tie_half"] = 0.15
        v["tie_psd_half"] = 0.18
        v["psd_p_bottom"] = 1.76
        v["psd_p_top"] = self.row_height - v["tie_half"] - 0.03
        v["psd_overhang"] = 0.07
        v["nwell_bottom"] = 1.75
        v["nwell_top"] = self.row_height + v["tie_half"] + r["NW_e"]
        v["nwell_overhang"] = r["NW_e"]

        # CONTACTED GATE PITCH
        v["cont_half"] = r["Cnt_a"] / 2
        v["gate_half"] = r["Gat_a"] / 2
        v["column"] = v["cont_half"] + r["Cnt_f"] + v["gate_half"]
        v["act_half"] = v["cont_half"] + r["Cnt_c"]
        v["cont_pitch"] = r["Cnt_a"] + r["Cnt_b"]
        v["pad_half"] = v["cont_half"] + r["Cnt_d"]

        # METAL1 TRACKS at the kit's pitch, one of them on a block router line near the
        # row's middle, each M1_e clear of the rails
        v["track_pitch"] = r["M1_a"] + r["M1_b"]
        v["node_hx"] = v["cont_half"] + r["M1_c1"]
        v["node_hy"] = r["M1_a"] / 2
        _, _, y_offset, y_pitch = self.tracks["Metal1"]
        v["gap_y"] = round(y_offset + math.floor(round((self.row_height / 2 - y_offset) / y_pitch, 6)) * y_pitch, 6)
        low = v["rail_half"] + r["M1_e"] + v["node_hy"]
        high = self.row_height - v["rail_half"] - r["M1_e"] - v["node_hy"]
        below = math.floor(round((v["gap_y"] - low) / v["track_pitch"], 6))
        above = math.floor(round((high - v["gap_y"]) / v["track_pitch"], 6))
        self.tracks_y = [round(v["gap_y"] + k * v["track_pitch"], 6) for k in range(-below, above + 1)]

        # DEVICE ROWS, with every diffusion contact centred on a track
        enclosed = v["cont_half"] + r["Cnt_c"]
        n_lowest = max(v["tie_half"] + r["Act_b"], v["tie_psd_half"] + r["pSD_j"])
        v["n_bottom"] = min(y for y in self.tracks_y if y - enclosed >= n_lowest - 1e-9) - enclosed
        v["n_top_max"] = min(
            v["nwell_bottom"] - r["NW_d"],
            v["psd_p_bottom"] - r["pSD_j"],
            v["gap_y"] - v["cont_half"] - r["Cnt_e"],
            v["gap_y"] - v["pad_half"] - r["Gat_d"],
        )
        p_highest = v["psd_p_top"] - r["pSD_i"]
        v["p_top_max"] = max(y for y in self.tracks_y if y + enclosed <= p_highest + 1e-9) + enclosed
        v["p_bottom"] = max(
            v["nwell_bottom"] + r["NW_c"],
            v["psd_p_bottom"] + r["pSD_c"],
            v["gap_y"] + v["cont_half"] + r["Cnt_e"],
            v["gap_y"] + v["pad_half"] + r["Gat_d"],
        )
        v["gate_end"] = r["Gat_c"]
        for key in ("gap_y", "n_bottom", "p_top_max"):
            v[key] = round(v[key], 6)

        # VIA1 from the kit's definitions; in-cell Metal2 runs vertically on the site grid
        v["via_half"] = r["V1_a"] / 2
        x1, y1, x2, y2 = self.vias["Via1_XY"]["Metal2"]
        v["m2_hx"], v["m2_hy"] = x2, y2

        # SIDE MARGINS, half a spacing rule so that any two cells abut
        v["edge_m1"] = r["M1_b"] / 2
        v["edge_act"] = snap_up(max(r["Act_b"] / 2, r["pSD_c"] - v["psd_overhang"]), g)
        v["edge_m2"] = snap_up(r["Mn_b"] / 2, g)
        v["first_column"] = v["edge_act"] + v["act_half"]
        v["edge_node"] = v["edge_m1"] + v["node_hx"]

        self.check()

    def check(self):
        """Stop when the kit's rules no longer fit the template."""
        r = {key: round(value * 1000) for key, value in self.r.items()}
        v = {key: round(value * 1000) for key, value in self.values.items()}
        problems = []
        if 2 * v["tie_psd_half"] < r["pSD_a"] or v["tie_psd_half"] - v["cont_half"] < r["Cnt_g2"]:
            problems.append("substrate tie pSD")
        if v["track_pitch"] - 2 * v["node_hy"] < r["M1_b"]:
            problems.append("Metal1 tracks closer than M1_b")
        if 2 * v["column"] - 2 * v["act_half"] < r["Act_b"]:
            problems.append("a diffusion break is narrower than Act_b")
        if 2 * v["column"] - 2 * v["pad_half"] < r["Gat_b"]:
            problems.append("gate pads closer than Gat_b")
        if 2 * v["column"] - 2 * v["node_hx"] < r["M1_b"]:
            problems.append("Metal1 columns two apart closer than M1_b")
        if 2 * v["column"] - r["V1_a"] < r["V1_b"]:
            problems.append("Via1 two columns apart closer than V1_b")
        if round(self.site_width * 1000) - 2 * v["m2_hx"] < r["Mn_b"]:
            problems.append("Metal2 columns closer than Mn_b")
        if v["n_top_max"] - v["n_bottom"] < r["Cnt_a"] + 2 * r["Cnt_c"]:
            problems.append("n row cannot hold a contact")
        if v["p_top_max"] - v["p_bottom"] < r["Cnt_a"] + 2 * r["Cnt_c"]:
            problems.append("p row cannot hold a contact")
        if len(self.tracks_y) < 4:
            problems.append("fewer than four Metal1 tracks")
        if problems:
            raise TemplateError("template: " + "; ".join(problems))

    def n_max(self):
        return round(self.values["n_top_max"] - self.values["n_bottom"], 6)

    def p_max(self):
        return round(self.values["p_top_max"] - self.values["p_bottom"], 6)

    def width_for(self, right_edge):
        return snap_up(right_edge, self.site_width)
