import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "block" / "flow" / "dont_touch.tcl"
README = (ROOT / "README.md").read_text()
CELLS = ("ep_holdbuf_1", "ep_dly4_1", "ep_celem2_1")
TECH_LEF = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"

TOP = """module top (a, b, y);
  input a, b;
  output y;
  wire late, held;
  ep_dly4_1 u_dly (.A(a), .Y(late));
  ep_holdbuf_1 u_hold (.A(b), .Y(held));
  ep_celem2_1 u_celem (.A(late), .B(held), .Y(y));
endmodule
"""
REPORT = """foreach name {u_dly u_hold u_celem} {
  set inst [[ord::get_db_block] findInst $name]
  set nets {}
  foreach pin {VDD VSS} {
    set net [[$inst findITerm $pin] getNet]
    lappend nets [expr {$net == "NULL" ? "none" : [$net getName]}]
  }
  puts "inst $name [$inst isDoNotTouch] $nets"
}
"""


def commands(text):
    """The script's Tcl lines, comments and blank lines left out."""
    return [line.strip() for line in text.splitlines() if line.strip() and not line.strip().startswith("#")]


def config_block():
    block = re.search(r"^## Using the cells in OpenROAD-flow-scripts\n.*?^```make\n(.*?)^```", README, re.M | re.S)
    assert block, "README.md has no make block under 'Using the cells in OpenROAD-flow-scripts'"
    return block.group(1)


def run_openroad(tmp_path, instances):
    openroad = shutil.which("openroad")
    assert openroad, "OpenROAD (openroad) is not on the PATH"
    assert TECH_LEF.is_file(), f"no technology LEF at {TECH_LEF}"
    (tmp_path / "top.v").write_text(TOP)
    script = [f"read_lef {TECH_LEF}"]
    script += [f"read_lef {ROOT / 'cells' / cell / f'{cell}.lef'}" for cell in CELLS]
    script += [f"read_liberty {ROOT / 'lib' / 'epoch_trim_typ_1p20V_25C.lib'}", "read_verilog top.v",
               "link_design top", f"source {SCRIPT}", REPORT]
    (tmp_path / "run.tcl").write_text("\n".join(script) + "\n")
    environment = dict(os.environ, DONT_TOUCH_INSTANCES=instances)
    return subprocess.run([openroad, "-no_init", "-no_splash", "-exit", "run.tcl"], cwd=tmp_path,
                          env=environment, capture_output=True, text=True, timeout=120)


# THE SCRIPT AS WRITTEN

def test_supplies_are_connected_before_any_instance_is_marked():
    lines = commands(SCRIPT.read_text())
    vdd = next(k for k, line in enumerate(lines) if re.match(r"add_global_connection .*-net \{?VDD\}? .*-power", line))
    vss = next(k for k, line in enumerate(lines) if re.match(r"add_global_connection .*-net \{?VSS\}? .*-ground", line))
    connect = lines.index("global_connect")
    marks = [k for k, line in enumerate(lines) if "set_dont_touch" in line]

    assert marks, "dont_touch.tcl never calls set_dont_touch"
    assert max(vdd, vss) < connect < min(marks)


def test_instances_come_from_dont_touch_instances():
    text = SCRIPT.read_text()

    assert set(re.findall(r"::env\((\w+)\)", text)) == {"DONT_TOUCH_INSTANCES"}
    assert re.search(r"foreach \w+ \$::env\(DONT_TOUCH_INSTANCES\)", text)


# THE SCRIPT IN OPENROAD

def test_listed_instances_are_marked_and_connected(tmp_path):
    done = run_openroad(tmp_path, "u_dly u_h*")
    output = done.stdout + done.stderr
    assert done.returncode == 0, output

    assert re.findall(r"^inst (\w+) (\d) (.*)$", output, re.M) == [
        ("u_dly", "1", "VDD VSS"), ("u_hold", "1", "VDD VSS"), ("u_celem", "0", "VDD VSS")], output


@pytest.mark.parametrize("instances, message", [
    ("u_dly u_nothing", "no instance matches 'u_nothing'"),
    ("", "DONT_TOUCH_INSTANCES is empty"),
], ids=["no match", "empty"])
def test_flow_stops_on_a_list_that_marks_nothing(tmp_path, instances, message):
    done = run_openroad(tmp_path, instances)
    output = done.stdout + done.stderr

    assert done.returncode != 0, output
    assert message in output
    assert "inst u_dly" not in output


# README

def test_readme_points_the_floorplan_hook_at_the_script():
    block = config_block()

    assert "export PRE_FLOORPLAN_TCL = $(EPOCH_TRIM)/block/flow/dont_touch.tcl" in block.splitlines()
    assert re.search(r"^export DONT_TOUCH_INSTANCES = \S", block, re.M)
    assert "block/flow/dont_touch.tcl" in README.split("## Using the cells")[0]


def test_readme_keeps_delay_and_hold_cells_from_synthesis():
    line = re.search(r"^export DONT_USE_CELLS \+= (.*)$", config_block(), re.M)

    assert line, "the README's config.mk sets no DONT_USE_CELLS"
    assert set(line.group(1).split()) == {"ep_holdbuf_1", "ep_dly4_1"}


def test_readme_names_only_committed_files():
    block = config_block()
    cells = re.search(r"^EPOCH_TRIM_CELLS = (.*)$", block, re.M).group(1).split()
    paths = set()
    for path in re.findall(r"\$\(EPOCH_TRIM\)/(\S+)", block):
        path = path.rstrip(")")
        if "build/" in path:
            continue
        for cell in cells:
            paths.add(path.replace("$(cell)", cell))

    assert cells == list(CELLS)
    assert paths and all((ROOT / path).is_file() for path in paths), sorted(paths)
