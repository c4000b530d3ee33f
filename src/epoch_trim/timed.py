import subprocess
import sys
import time
from pathlib import Path


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if len(argv) < 3 or argv[1] != "--":
        print("usage: python -m epoch_trim.timed STAGE -- COMMAND ...", file=sys.stderr)
        return 2
    stage, command = argv[0], argv[2:]
    start = time.monotonic()
    code = subprocess.call(command)
    seconds = time.monotonic() - start
    times = Path("build/times.txt")
    times.parent.mkdir(parents=True, exist_ok=True)
    with times.open("a") as handle:
        handle.write(f"{stage:<28} {seconds:8.1f} s  exit {code}\n")
    return code


if __name__ == "__main__":
    sys.exit(main())
