#!/usr/bin/env python3
"""Behavioural PLL settling from a preset control voltage and phase error."""

import argparse
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import numpy as np  # noqa: E402

from cinchquad import behavioural, measure  # noqa: E402
from cinchquad.spice import workdir  # noqa: E402

SETTLING_BAND_PS = 1.0
STEP_MINIMUM_PS = 1.0


def parse_settings(items):
    settings = {}
    for item in items:
        key, _, value = item.partition("=")
        if key not in behavioural.DEFAULTS or not value:
            raise SystemExit(f"unknown or empty setting '{item}', known: {', '.join(behavioural.DEFAULTS)}")
        settings[key] = float(value)
    return settings


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                        help="override a loop parameter (SI units), e.g. icp=90e-6")
    parser.add_argument("--phase-error-ps", type=float, default=60.0)
    parser.add_argument("--frequency-offset-mhz", type=float, default=0.0)
    parser.add_argument("--stop-ns", type=float, default=300.0)
    args = parser.parse_args()

    directory = workdir("behavioural")
    started = time.monotonic()
    loop = behavioural.simulate(directory, parameters=parse_settings(args.set),
                                phase_error=args.phase_error_ps * 1e-12,
                                frequency_offset=args.frequency_offset_mhz * 1e6,
                                stop=args.stop_ns * 1e-9)
    elapsed = time.monotonic() - started

    # figures
    n = int(loop.parameters["ndiv"])
    is_locked = measure.locked(loop.ref, loop.fb, loop.ring, n)
    start = loop.trajectory_times[0]
    try:
        settling = 1e9 * (measure.settling_time(loop.trajectory_times, loop.errors,
                                                SETTLING_BAND_PS) - start)
    except measure.MeasureError as error:
        print(f"settling: {error}", file=sys.stderr)
        settling = float("nan")
    if abs(loop.errors[0]) >= STEP_MINIMUM_PS * 1e-12:
        step = measure.step_response_metrics(loop.trajectory_times, loop.errors)
    else:
        step = measure.StepMetrics(*[float("nan")] * 5)
    figures = {
        "locked": is_locked,
        "phase_error_start_ps": 1e12 * loop.errors[0],
        "settling_ns": settling,
        "static_phase_offset_ps": measure.static_phase_offset_ps(loop.errors),
        "rise_ns": 1e9 * step.rise_time,
        "overshoot_ps": 1e12 * step.overshoot,
        "overshoot_pct": step.overshoot_pct,
        "ring_ghz": 1e-9 * measure.frequency(loop.ring[-32 * n:]),
        "vctrl_v": loop.vctrl[-1],
        "vco_integration_error_ps": 1e12 * behavioural.vco_integration_error(loop),
    }
    np.savetxt(directory / "trajectory.csv",
               np.column_stack([loop.trajectory_times, loop.errors]), delimiter=",",
               header="ref_time_s,fb_minus_ref_s", comments="")

    for key, value in figures.items():
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")
    sys.stdout.flush()
    print(f"run_s = {elapsed:.2f}", file=sys.stderr)
    return 0 if is_locked == 1 else 1


if __name__ == "__main__":
    sys.exit(main())
