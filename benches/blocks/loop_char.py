#!/usr/bin/env python3
"""Loop parameters of the blocks (pump current, reset pulse, divider delay, filter) at each corner."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from cinchquad import blocks, corners, spice  # noqa: E402


def characterise(corner):
    with corners.at_corner(corner, spice.workdir("loop_char")) as directory:
        figures = {f"icp_b{code}_ua": current * 1e6
                   for code, current in blocks.pump_icp(blocks.CODES, directory).items()}
        figures["treset_ps"] = blocks.pfd_reset_width(directory) * 1e12
        figures["tdiv_ps"] = blocks.divider_delay(directory) * 1e12
        values = blocks.loop_filter()
    figures.update({"r_ohm": values["r"], "c1_pf": values["c1"] * 1e12, "c2_pf": values["c2"] * 1e12})
    return figures


def main(argv=None):
    return corners.run_each(__doc__, characterise, argv)

if __name__ == "__main__":
    sys.exit(main())
