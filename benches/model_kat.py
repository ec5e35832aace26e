#!/usr/bin/env python3
"""Known-answer loop: sampled z-domain crossover against the continuous-time analysis."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cinchquad.model import LoopParameters, continuous_crossover, crossover  # noqa: E402

# 10 MHz reference, ideal detector, divide by 10
KNOWN_ANSWER = LoopParameters(fref=10e6, ndiv=10, icp=10e-6, kvco=50e6, r=13.4e3, c1=472e-12,
                              c2=31.8e-12)


def main():
    bandwidth, margin = crossover(KNOWN_ANSWER)
    bandwidth_ct, margin_ct = continuous_crossover(KNOWN_ANSWER)

    print(f"bandwidth_khz = {1e-3 * bandwidth:.4f}")
    print(f"phase_margin_deg = {margin:.4f}")
    print(f"continuous_bandwidth_khz = {1e-3 * bandwidth_ct:.4f}")
    print(f"continuous_phase_margin_deg = {margin_ct:.4f}")
    print(f"bandwidth_error_pct = {100 * abs(bandwidth - bandwidth_ct) / bandwidth_ct:.4f}")
    print(f"phase_margin_error_deg = {abs(margin - margin_ct):.4f}")


if __name__ == "__main__":
    main()
