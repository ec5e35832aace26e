#!/usr/bin/env python3
"""Duty of the ring's even nodes at the nominal part's 4 GHz point, against the 50 % of a balanced stage."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from cinchquad import blocks, corners, ipdeck, spice  # noqa: E402
from cinchquad.measure import MeasureError, duty_pct, falling_edges, rising_edges  # noqa: E402

POINTS = blocks.NOMINAL_4GHZ
NODES = ("ph0", "ph2", "ph4", "ph6")
LEAD = 3.5e-9
CYCLES = 6

# The replica bias sets the starve currents up and down alike, so a stage whose pull-up and
# pull-down groups differ from their replica shows in the nodes' duty first. The nominal part sits
# within half a percent of 50 at tt, so 3 % is a slip and not a corner.
TOLERANCE_PCT = 3.0


def characterise(corner):
    band, vctrl = POINTS[corner]
    with corners.at_corner(corner, spice.workdir("ring_check")) as directory:
        stop = LEAD + (CYCLES + 1) / 3.5e9
        saves = [f"v({node})" for node in NODES]
        deck = ipdeck.ring_deck(f"ring balance, band {band}, vctrl {vctrl}", band, vctrl, stop, "ring.dat",
                                tstep=ipdeck.default_step(), bias=ipdeck.bias_state(directory, vctrl),
                                saves=saves)
        spice.run(deck, directory, "ring")
        t, waves = spice.read_wrdata(directory / "ring.dat", len(saves), stop)
    figures = {}
    for node, wave in zip(NODES, waves):
        settled = t > LEAD
        middle = 0.5 * (wave[settled].min() + wave[settled].max())
        ups = rising_edges(t, wave, middle)
        downs = falling_edges(t, wave, middle)
        ups, downs = ups[ups > LEAD], downs[downs > LEAD]
        if ups.size < 3 or downs.size < 3:
            raise MeasureError(f"{node} has too few edges after {LEAD * 1e9:g} ns")
        figures[f"{node}_duty_pct"] = duty_pct(ups, downs)
    figures["frequency_ghz"] = 1e-9 / float(np.mean(np.diff(ups)))
    return figures


def unbalanced(corner, figures):
    return [f"ring stage unbalanced: {node} duty {figures[f'{node}_duty_pct']:.2f} %"
            for node in NODES if abs(figures[f"{node}_duty_pct"] - 50.0) > TOLERANCE_PCT]


if __name__ == "__main__":
    sys.exit(corners.run_each(__doc__, characterise, sys.argv[1:], unbalanced))
