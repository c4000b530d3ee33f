import argparse
import json
import sys
import time
from pathlib import Path

from . import build
from .solve import SolveError

CASES = build.ROOT / "tests" / "cases" / "cells"


def figures(name, out, cells=CASES):
    """Build one case and gather what the tests read; a case that does not build is recorded with
    its error, because a listed miss must not stop make."""
    start = time.monotonic()
    try:
        routing, log = build.build_cell(name, out, cells=cells)
    except (SolveError, build.BuildError) as error:
        return {"case": name, "built": False, "error": str(error)}
    wall = time.monotonic() - start
    record = json.loads((Path(out) / "solve" / f"{name}.json").read_text())
    slices = record["slices"]
    metal2 = sum(len(places) for places in routing.metal2.values()) + sum(len(v) for v in routing.vias.values())
    largest = max(log.records, key=lambda r: r.deterministic)
    return {"case": name, "built": True, "error": "",
            "width": routing.width / 1000,
            "placements": max(1, sum(1 for r in log.records if r.stage == "breaks")),
            "metal2": metal2,
            "largest": f"{largest.deterministic:.3f} of {largest.limit:g} ({largest.part}, {largest.stage})",
            "proven": all(r.status == "OPTIMAL" or (r.stage == "legal" and r.status == "INFEASIBLE")
                          or r.stage == "alone" for r in log.records),
            "tight": sum(s["tight"] for s in slices),
            "extent": sum(s["extent"] for s in slices),
            "deterministic": sum(r.deterministic for r in log.records), "wall": wall,
            "sliced": record["sliced"], "join": record["join"],
            "access": {pin: len(points) for pin, points in routing.access.items()}}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build test cases and write a report of each.")
    parser.add_argument("cases", nargs="+")
    parser.add_argument("--out", required=True)
    parser.add_argument("--cells-dir", default=str(CASES))
    args = parser.parse_args(argv)
    reports = Path(args.out) / "reports"
    reports.mkdir(parents=True, exist_ok=True)
    for name in args.cases:
        result = figures(name, args.out, Path(args.cells_dir))
        (reports / f"{name}.json").write_text(json.dumps(result, indent=1) + "\n")
        print(f"{name}: {'built' if result['built'] else 'did not build: ' + result['error']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
