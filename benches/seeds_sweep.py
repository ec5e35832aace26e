#!/usr/bin/env python3
"""The seed benches at many seeds and every sign-off corner, outside sign-off."""

import argparse
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cinchquad import corners, spice  # noqa: E402

BENCHES = ("ring_seeds", "loop_seeds", "quadrature_seeds")


def main(argv=()):
    every = list(corners.corners())
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seeds", type=int, default=50)
    parser.add_argument("--workers", type=int, default=4, help="ngspice runs at once")
    parser.add_argument("--corner", nargs="+", choices=every, default=every)
    parser.add_argument("--bench", nargs="+", choices=BENCHES, default=list(BENCHES))
    options = parser.parse_args(argv)
    failed = False
    for corner in options.corner:
        for bench in options.bench:
            with corners.at_corner(corner, spice.ROOT / "build" / "runs" / "seeds" / bench) as path:
                command = [sys.executable, str(spice.ROOT / "benches" / f"{bench}.py"),
                           "--seeds", str(options.seeds), "--workers", str(options.workers)]
                command.append("--keep-going")
                result = subprocess.run(command, capture_output=True, text=True)
            (path / "figures.txt").write_text(result.stdout)
            (path / "progress.log").write_text(result.stderr)
            for line in result.stdout.splitlines():
                print(f"{corner}.{bench}.{line}")
            if result.returncode != 0:
                print(f"{corner}: {bench} exited {result.returncode}, see {path / 'progress.log'}",
                      file=sys.stderr)
                failed = True
            sys.stdout.flush()
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
