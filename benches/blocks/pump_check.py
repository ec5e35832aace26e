#!/usr/bin/env python3
"""Held pump current of the lowest, middle and highest band codes against Icp = (14 + code) x 5 uA."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from cinchquad import blocks, corners  # noqa: E402
from cinchquad.spice import workdir  # noqa: E402

CODES = (0, 7, 15)
UNIT = 5e-6
BASE_UNITS = 14

# The model's bandwidth goes with Icp, and at ss_hot a pump 31 % low takes the
# lowest crossover under 5 MHz, so 10 % is a slip and not a corner.
TOLERANCE_PCT = 10.0


def design_current(code):
    return (BASE_UNITS + code) * UNIT


def characterise(corner):
    with corners.at_corner(corner, workdir("pump_check")) as directory:
        icp = blocks.pump_icp(CODES, directory)
    figures = {}
    for code, current in icp.items():
        figures[f"c{code}.icp_ua"] = current * 1e6
        figures[f"c{code}.error_pct"] = 100 * (current / design_current(code) - 1)
    return figures


def off_design(corner, figures):
    return [f"pump current off its design value: code {code} is {figures[f'c{code}.icp_ua']:.2f} uA, "
            f"{figures[f'c{code}.error_pct']:+.1f} % from {design_current(code) * 1e6:.0f} uA"
            for code in CODES if abs(figures[f"c{code}.error_pct"]) > TOLERANCE_PCT]


if __name__ == "__main__":
    sys.exit(corners.run_each(__doc__, characterise, sys.argv[1:], off_design))
