#!/usr/bin/env python3
"""Power of the whole IP in lock at 4.0 GHz: the analog IP on transistors and the routed logic."""

import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cinchquad import flowreport, ipdeck, measure, spice  # noqa: E402
from cinchquad.openloop import TIMING_STOP, closed_loop, preset  # noqa: E402

NDIV = 16
CYCLES = 10
AVERAGED = 8


def main():
    began = time.time()

    # the logic's share comes from its routed layout at tt (make flow), because the IP deck has no logic
    try:
        logic_mw = flowreport.logic_power()
    except flowreport.ReportError as error:
        raise measure.MeasureError(f"no logic power from the flow (run make flow first): {error}") from error
    directory = spice.workdir("power")
    vdd = spice.corner_value("vdd", 0.7)
    point = preset(directory, NDIV * ipdeck.REF_FREQUENCY, NDIV)
    fb_edges = point.pop("fb_edges")

    # released into lock with no phase step, then the last eight of ten cycles
    stop = TIMING_STOP + CYCLES * ipdeck.REF_PERIOD
    t, (current, clk0), release, step = closed_loop(
        directory, point, fb_edges, 0.0, stop, ("i(vdd)", "v(clk0)"), "power", top="cinch_quad")
    start = stop - AVERAGED * ipdeck.REF_PERIOD
    if start < step:
        raise measure.MeasureError("the averaging window starts before the loop is closed")
    edges = measure.rising_edges(t, clk0, 0.5 * vdd)
    print(f"band = {point['band']}")
    print(f"f_clk0_ghz = {1e-9 * measure.frequency(edges[edges > start]):.4f}")
    analog_mw = 1e3 * measure.mean_power(t, -current, vdd, start, stop)
    print(f"analog_mw = {analog_mw:.3f}")
    print(f"logic_mw = {logic_mw:.3f}")
    print(f"total_mw = {analog_mw + logic_mw:.3f}")
    print(f"power_minutes = {(time.time() - began) / 60:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"power: {error}", file=sys.stderr)
        sys.exit(1)
