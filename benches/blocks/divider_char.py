#!/usr/bin/env python3
"""Divider characterisation: counts, start-up, clk-to-fb delay and power."""

import argparse
import itertools
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from cinchquad import blocks, corners, spice  # noqa: E402
from cinchquad.blocks import SETTLE_CYCLES, START_STATES  # noqa: E402
from cinchquad.measure import MeasureError, window_mean  # noqa: E402

# (ratio, clock in GHz)
CASES = [(12, 4.0), (13, 4.0), (14, 4.0), (15, 4.0), (16, 4.0), (16, 6.0), (12, 1.5)]
CROSSINGS = ("ss_cold", "ff_hot_low")

COUNTED_CYCLES = 8
STATE_SWEEP_CYCLES = 3

analyse = blocks.divider_edges


def run_case(corner, ratio, frequency, start, directory, cycles=COUNTED_CYCLES,
             clock_load=0.0, netlists=None, tag=""):
    name = f"{corner}_n{ratio}_{frequency:g}g".replace(".", "p") + tag
    if clock_load:
        name += f"_c{clock_load:g}f".replace(".", "p")
    began = time.monotonic()
    with corners.at_corner(corner, directory) as path:
        time_axis, clk, fb, pclk, current = blocks.divider_run(
            ratio, frequency * 1e9, start, cycles, path, name, clock_load, netlists)
        vdd = spice.corner_value("vdd", 0.7)
    seconds = time.monotonic() - began
    period = 1e-9 / frequency
    counts, delays, fb_edges = analyse(time_axis, clk, fb, pclk, vdd, period)
    result = {"name": name, "seconds": seconds}
    result.update(summarise(counts, delays, fb_edges, time_axis, current, ratio, period, vdd, cycles))
    return result


def summarise(counts, delays, fb_edges, time_axis, current, ratio, period, vdd, cycles):
    """Pass, start-up and, once enough fb cycles ran, period, delay and power figures."""
    result = {"counts": counts}
    counted = counts[SETTLE_CYCLES:SETTLE_CYCLES + cycles]
    result["good"] = len(counted) == cycles and all(c == ratio for c in counted)
    result["counted"] = counted
    result["start_cycles"] = next(
        (i for i in range(len(counts)) if all(c == ratio for c in counts[i:])), len(counts))
    if len(fb_edges) > SETTLE_CYCLES + cycles:
        first, last = fb_edges[SETTLE_CYCLES], fb_edges[SETTLE_CYCLES + cycles]
        result["period_ratio"] = (last - first) / cycles / period
        result["power_uw"] = -window_mean(time_axis, current, first, last) * vdd * 1e6
        steady = delays[SETTLE_CYCLES:SETTLE_CYCLES + cycles]
        if not np.all(np.isfinite(steady)):
            raise MeasureError("some counted fb edge has no launching clk edge")
        result["delay_ps"] = np.mean(steady) * 1e12
        result["delay_spread_ps"] = np.ptp(steady) * 1e12
    return result


def report(result):
    name = result["name"]
    counted = result["counted"]
    print(f"{name}.counts = {' '.join(map(str, result['counts']))}")
    print(f"{name}.count_min = {min(counted) if counted else 0}")
    print(f"{name}.count_max = {max(counted) if counted else 0}")
    print(f"{name}.start_cycles = {result['start_cycles']}")
    for key, form in (("period_ratio", ".4f"), ("delay_ps", ".2f"),
                      ("delay_spread_ps", ".3f"), ("power_uw", ".1f")):
        if key in result:
            print(f"{name}.{key} = {result[key]:{form}}")
    print(f"{name}.run_s = {result['seconds']:.1f}")
    print(f"{name}.pass = {int(result['good'])}")
    sys.stdout.flush()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=list(corners.corners()) + list(CROSSINGS),
                        action="append")
    parser.add_argument("--ratio", type=int, choices=range(12, 17))
    parser.add_argument("--frequency", type=float, help="clock in GHz, with --ratio")
    parser.add_argument("--clock-load", type=float, default=0.0,
                        help="extra fF on clk, to slow its edges")
    parser.add_argument("--all-states", action="store_true",
                        help="start from each of the 32 flop states at N = 13, 4 GHz")
    parser.add_argument("--netlists", help="folder of cell netlists in place of build/netlist")
    args = parser.parse_args(argv)
    chosen = args.corner or list(corners.corners())
    directory = spice.workdir("div")

    runs = []
    if args.all_states:
        for start in itertools.product((0, 1), repeat=5):
            tag = "_s" + "".join(map(str, start))
            runs.append((13, 4.0, start, STATE_SWEEP_CYCLES, tag))
    elif args.ratio or args.frequency:
        if not (args.ratio and args.frequency):
            parser.error("--ratio and --frequency go together")
        runs.append((args.ratio, args.frequency, START_STATES[0], COUNTED_CYCLES, ""))
    else:
        for case, (ratio, frequency) in enumerate(CASES):
            start = START_STATES[case % len(START_STATES)]
            runs.append((ratio, frequency, start, COUNTED_CYCLES, ""))

    failures = 0
    for corner in chosen:
        for ratio, frequency, start, cycles, tag in runs:
            try:
                result = run_case(corner, ratio, frequency, start, directory, cycles,
                                  args.clock_load, args.netlists, tag)
            except (spice.SimulationError, MeasureError) as error:
                print(f"# {corner} N={ratio} {frequency:g} GHz: {error}")
                failures += 1
                continue
            report(result)
            failures += not result["good"]
    print(f"divider.failures = {failures}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
