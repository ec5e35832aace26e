#!/usr/bin/env python3
"""Ring range ends under fixed-seed mismatch: slowest band at the window's bottom, fastest at its top."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cinchquad import seeds  # noqa: E402
from cinchquad.measure import MeasureError  # noqa: E402
from cinchquad.spice import SimulationError, workdir  # noqa: E402


def main(argv=()):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seeds", type=int, default=len(seeds.SEEDS), help="seeds 1 to N")
    parser.add_argument("--workers", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--keep-going", action="store_true",
                        help="count a failed seed and take the spread over the others")
    options = parser.parse_args(argv)
    directory = workdir("ring_seeds")
    try:
        ends = seeds.each_part(seeds.range_ends, range(1, options.seeds + 1), directory,
                               options.workers, "ring_seeds", keep_going=options.keep_going)
        nominal = ends.pop(None)
        failed = [seed for seed, end in ends.items() if isinstance(end, Exception)]
        ends = {seed: end for seed, end in ends.items() if seed not in failed}
        slow = seeds.spread([e["slow"] for e in ends.values()], nominal["slow"])
        fast = seeds.spread([e["fast"] for e in ends.values()], nominal["fast"])
    except (SimulationError, MeasureError) as error:
        print(f"ring_seeds: {error}", file=sys.stderr)
        return 1

    if options.keep_going:
        for seed in failed:
            print(f"s{seed}_failed = 1")
        print(f"failed_seeds = {len(failed)}")
    for seed, end in ends.items():
        print(f"s{seed}_slow_ghz = {end['slow'] / 1e9:.4f}")
        print(f"s{seed}_fast_ghz = {end['fast'] / 1e9:.4f}")
    print(f"nominal_slow_ghz = {nominal['slow'] / 1e9:.4f}")
    print(f"nominal_fast_ghz = {nominal['fast'] / 1e9:.4f}")
    for name, figures in (("slow", slow), ("fast", fast)):
        print(f"{name}_sigma_pct = {figures['sigma_pct']:.3f}")
        print(f"{name}_worst_pct = {figures['worst_pct']:.3f}")
    print(f"slow_end_max_ghz = {max(e['slow'] for e in ends.values()) / 1e9:.4f}")
    print(f"fast_end_min_ghz = {min(e['fast'] for e in ends.values()) / 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
