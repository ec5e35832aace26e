#!/usr/bin/env python3
"""Power of the whole analog IP, started in lock at 4.0 GHz."""

import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cinchquad import ipdeck, measure, spice  # noqa: E402
from cinchquad.openloop import first_fb_edge, preset, settled_state  # noqa: E402

NDIV = 16
CYCLES = 10
AVERAGED = 8


def main():
    began = time.time()
    directory = spice.workdir("power")
    vdd = spice.corner_value("vdd", 0.7)
    point = preset(directory, NDIV * ipdeck.REF_FREQUENCY, NDIV)
    fb_edges = point.pop("fb_edges")
    ic = settled_state(directory, point["band"], NDIV - 12, point["vctrl"], fb_edges)
    t_fb = first_fb_edge(directory, point["band"], NDIV - 12, ic)
    ref_edge = t_fb - ipdeck.REF_DRIVER_DELAY

    stop = ref_edge + CYCLES * ipdeck.REF_PERIOD
    deck = ipdeck.ip_deck("power in lock", point["band"], NDIV - 12, ref_edge, stop, ic=ic,
                          saves=("i(vdd)", "v(clk0)"), data_file="power.dat")
    spice.run(deck, directory, "power")
    t, (current, clk0) = spice.read_wrdata(directory / "power.dat", 2)

    # mean over the last eight reference cycles
    start = stop - AVERAGED * ipdeck.REF_PERIOD
    grid = np.linspace(start, stop, 20000)
    supply = -np.interp(grid, t, current)
    edges = measure.rising_edges(t, clk0, 0.5 * vdd)
    print(f"band = {point['band']}")
    print(f"f_clk0_ghz = {1e-9 * measure.frequency(edges[edges > start]):.4f}")
    print(f"total_mw = {1e3 * vdd * supply.mean():.3f}")
    print(f"power_minutes = {(time.time() - began) / 60:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"power: {error}", file=sys.stderr)
        sys.exit(1)
