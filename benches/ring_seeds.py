#!/usr/bin/env python3
"""Ring under fixed-seed mismatch, released from power-down: its mode and frequency at the range ends and at 4.0 GHz."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cinchquad import blocks, seeds  # noqa: E402
from cinchquad.measure import MeasureError  # noqa: E402
from cinchquad.spice import SimulationError, workdir  # noqa: E402

ENDS = ("slow", "mid", "fast")


def label(seed):
    return "nominal" if seed is None else f"s{seed}"


def point_lines(name, result):
    """The printed figures of one part at one point."""
    mode = result["mode"]
    lines = [f"{name}_ok = {int(not result['faults'])}"]
    if mode is None:
        return lines
    lines += [f"{name}_ghz = {mode['frequency'] / 1e9:.4f}",
              f"{name}_period_spread_pct = {mode['period_spread_pct']:.3f}",
              f"{name}_in_order = {int(mode['in_order'])}",
              f"{name}_evenly_spaced = {int(mode['spaced'])}",
              f"{name}_swing_min_v = {mode['swing_min']:.3f}",
              f"{name}_bias_settled_ns = {mode['settled'] * 1e9:.2f}"]
    for k, pair in enumerate(mode["pairs"]):
        if pair is not None:
            lines.append(f"{name}_pair{k}_mean_deg = {pair['mean']:.2f}")
            lines.append(f"{name}_pair{k}_move_deg = {pair['move']:.3f}")
    return lines


def main(argv=()):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seeds", type=int, default=len(seeds.SEEDS), help="seeds 1 to N")
    parser.add_argument("--workers", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--keep-going", action="store_true",
                        help="accepted for the sweep; every seed and point is always run")
    options = parser.parse_args(argv)
    directory = workdir("ring_seeds")

    try:
        middle = seeds.middle_band(seeds.Part(None, directory))
        codes = {"slow": seeds.SLOW_END[0], "mid": middle, "fast": seeds.FAST_END[0]}

        def work(part):
            return {end: seeds.mode_point(part, codes[end], seeds.MODE_POINTS[end]) for end in ENDS}

        results = seeds.each_part(work, range(1, options.seeds + 1), directory, options.workers,
                                  "ring_seeds", keep_going=True)
        # a seed's work catches its own failures, so an error here is the bench's
        for seed, result in results.items():
            if isinstance(result, Exception):
                raise result
        figures = seeds.mode_figures(results, ENDS)
    except (SimulationError, MeasureError) as error:
        print(f"ring_seeds: {error}", file=sys.stderr)
        return 1

    # every part and point
    print(f"mid_band = {middle}")
    for seed, result in results.items():
        for end in ENDS:
            for line in point_lines(f"{label(seed)}_{end}", result[end]):
                print(line)
            if result[end]["faults"]:
                print(f"ring_seeds: {label(seed)} at {end} ({codes[end]}, "
                      f"{seeds.MODE_POINTS[end]['vctrl']:g} V): {', '.join(result[end]['faults'])}"
                      + (f" ({result[end]['detail']})" if result[end]["detail"] else ""),
                      file=sys.stderr)

    # mode
    for name, value in figures.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")

    # frequency at each point, where every part gives one
    for end in ENDS:
        missing = [label(seed) for seed, result in results.items() if result[end]["mode"] is None]
        if missing:
            print(f"ring_seeds: no {end} figures, no frequency from {', '.join(missing)}",
                  file=sys.stderr)
            continue
        values = {seed: result[end]["mode"]["frequency"] for seed, result in results.items()}
        nominal = values.pop(None)
        if len(values) < 2:
            print(f"ring_seeds: no {end} spread, fewer than two seeds", file=sys.stderr)
        else:
            spread = seeds.spread(values.values(), nominal)
            print(f"{end}_sigma_pct = {spread['sigma_pct']:.3f}")
            print(f"{end}_worst_pct = {spread['worst_pct']:.3f}")
        if end == "slow" and values:
            print(f"slow_end_max_ghz = {max(values.values()) / 1e9:.4f}")
        if end == "fast" and values:
            print(f"fast_end_min_ghz = {min(values.values()) / 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
