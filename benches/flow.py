#!/usr/bin/env python3
"""The logic through the stock OpenROAD flow: slack, route violations, cells and tt power."""

import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cinchquad import flowreport  # noqa: E402


def main():
    began = time.time()

    # make rebuilds the flow only when the RTL, constraints or settings are newer than its result
    built = subprocess.run(["make", "-s", "flow"], cwd=ROOT)
    if built.returncode != 0:
        print("flow: make flow failed", file=sys.stderr)
        return 1
    try:
        figures = flowreport.figures()
    except flowreport.ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"flow_minutes = {(time.time() - began) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
