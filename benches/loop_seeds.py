#!/usr/bin/env python3
"""The loop of every channel on mismatched parts, each retuned by the band search and vctrl."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cinchquad import blocks, plant, pump, seeds  # noqa: E402
from cinchquad.measure import MeasureError  # noqa: E402
from cinchquad.spice import SimulationError, workdir  # noqa: E402


# The loop sees the pump's charge against phase error, a few percent above its
# held current. Their ratio is measured on the nominal part at one point and
# scales every seed's held Icp, as the model bench scales the nominal part's.
CHARGE_POINT = (7, blocks.WINDOW_MID)
# the ring's control lag of the nominal part at three points of the window; a
# seed locked outside 0.25 to 0.40 V takes the nearer end's lag. The window's
# own ends are left out, since Kvco falls to 0.54 GHz/V at 0.20 V at the ss_cold
# crossing, too little for the lag's step to read
LAG_VOLTAGES = (0.25, blocks.WINDOW_MID, 0.40)


def part_plant(part, held):
    """The part's locked channels, searched at the held vctrl, and its pump's Icp of every code."""
    rest = pump.rest_points(part.directory, [(code, blocks.WINDOW_MID) for code in blocks.CODES],
                            part.seed)
    icp = {code: rest[code, blocks.WINDOW_MID]["icp"] for code in blocks.CODES}
    channels = [] if part.seed is None else seeds.retune(part, held)
    return {"channels": channels, "icp": icp}


def charge_gain_ratio(directory):
    held = pump.rest(directory, *CHARGE_POINT)["icp"]
    return blocks.pump_charge_gain(*CHARGE_POINT, directory)["gain"] / held


def main(argv=()):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seeds", type=int, default=len(seeds.SEEDS), help="seeds 1 to N")
    parser.add_argument("--workers", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--keep-going", action="store_true",
                        help="count a failed seed and take the spread over the others")
    options = parser.parse_args(argv)
    directory = workdir("loop_seeds")
    try:
        held = blocks.held_vctrl(directory)
        parts = seeds.each_part(lambda part: part_plant(part, held), range(1, options.seeds + 1),
                                directory, options.workers, "loop_seeds",
                                keep_going=options.keep_going)
        failed = [seed for seed, part in parts.items() if isinstance(part, Exception)]
        parts = {seed: part for seed, part in parts.items() if seed not in failed}
        ratio = charge_gain_ratio(directory)
        # the nominal part's control lag serves every seed; its spread is not measured
        record = {"fref": plant.FREF, "treset": blocks.pfd_reset_width(directory),
                  "tdiv": blocks.divider_delay(directory), **blocks.loop_filter(),
                  "lag": blocks.lag_curve(CHARGE_POINT[0], LAG_VOLTAGES, directory)}
        figures = seeds.loop_spread(parts, record, ratio)
    except (SimulationError, MeasureError) as error:
        print(f"loop_seeds: {error}", file=sys.stderr)
        return 1
    if options.keep_going:
        for seed in failed:
            print(f"s{seed}_failed = 1")
        print(f"failed_seeds = {len(failed)}")
    print(f"held_vctrl_v = {held:.4f}")
    print(f"charge_gain_ratio = {ratio:.4f}")
    for vctrl, lag in record["lag"]:
        print(f"lag_v{round(vctrl * 1000):03d}_ns = {lag * 1e9:.4f}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
