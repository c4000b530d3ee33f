import argparse
import json
import sys
import time
from pathlib import Path

from . import build

SIZES = (2, 4, 8, 16, 24)


def write_chain(folder, count):
    """A chain of count stacked inverters, each inverter a slice of its own."""
    name = f"growth_chain{count}"
    cell = Path(folder) / name
    cell.mkdir(parents=True, exist_ok=True)
    nets = ["A"] + [f"s{i}" for i in range(1, count)] + ["Y"]
    lines = [f"* {name}: {count} stacked inverters in a chain",
             f".SUBCKT {name} A Y VDD VSS", "*.PININFO A:I Y:O VDD:B VSS:B"]
    for i in range(1, count + 1):
        a, y = nets[i - 1], nets[i]
        lines += [f"MN{i}A m{i} {a} VSS VSS sg13_lv_nmos w=0.42u l=0.13u",
                  f"MN{i}B {y} {a} m{i} VSS sg13_lv_nmos w=0.42u l=0.13u",
                  f"MP{i}A q{i} {a} VDD VDD sg13_lv_pmos w=0.64u l=0.13u",
                  f"MP{i}B {y} {a} q{i} VDD sg13_lv_pmos w=0.64u l=0.13u"]
    (cell / f"{name}.cdl").write_text("\n".join(lines + [".ENDS"]) + "\n")

    options = [f'summary = "{count} stacked inverters in a chain, each a slice."',
               'nearest = "sg13g2_dlygate4sd1_1"', 'supplies = ["VDD", "VSS"]', "",
               "[function]", f'Y = "{"A" if count % 2 == 0 else "!A"}"', "",
               "[solver]", "place_limit = 20.0", "route_limit = 60.0", "join_limit = 600.0",
               "access_cap = 4", "extra_sites = 2", "place_tries = 2", ""]
    for i in range(1, count + 1):
        options += ["[[slice]]", f'name = "inv{i}"', f'devices = ["MN{i}A", "MN{i}B", "MP{i}A", "MP{i}B"]', ""]
    options.append("[sizes]")
    for i in range(1, count + 1):
        for device in (f"MN{i}A", f"MN{i}B", f"MP{i}A", f"MP{i}B"):
            options.append(f'{device} = "the stacked inverter of the chain study"')
    (cell / f"{name}.toml").write_text("\n".join(options) + "\n")
    return name


def figures(record):
    joins = [r for r in record["stages"] if r["part"].startswith("join")]
    slices = [r for r in record["stages"] if not r["part"].startswith("join")]
    return (sum(r["deterministic"] for r in slices), sum(r["rounds"] for r in slices),
            sum(r["deterministic"] for r in joins), sum(r["rounds"] for r in joins))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build chains of stacked-inverter slices and tabulate the solver's work.")
    parser.add_argument("--out", required=True)
    parser.add_argument("--sizes", type=int, nargs="+", default=list(SIZES))
    args = parser.parse_args(argv)
    out = Path(args.out)
    rows = ["| slices | width (um) | slices: deterministic time | slices: solves | join: deterministic time "
            "| join: solves | wall time (s) |", "|---|---|---|---|---|---|---|"]
    for count in args.sizes:
        name = write_chain(out / "cells", count)
        start = time.monotonic()
        build.build_cell(name, out / "build", cells=out / "cells")
        wall = time.monotonic() - start
        record = json.loads((out / "build" / "solve" / f"{name}.json").read_text())
        slice_time, slice_solves, join_time, join_solves = figures(record)
        rows.append(f"| {count} | {record['width_um']:.2f} | {slice_time:.2f} | {slice_solves} | {join_time:.2f} "
                    f"| {join_solves} | {wall:.0f} |")
        print(rows[-1], flush=True)
    print("\n".join(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
