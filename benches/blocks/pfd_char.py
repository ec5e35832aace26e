#!/usr/bin/env python3
"""Characterise the PFD and the lock sampler over corners."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from cinchquad import blocks, corners, spice  # noqa: E402
from cinchquad.blocks import only_edge, pulse  # noqa: E402,F401
from cinchquad.measure import MeasureError, crossings  # noqa: E402

PERIOD = blocks.REF_PERIOD
FIRST_EDGE = blocks.PFD_FIRST_EDGE
SAVED = list(blocks.PFD_SAVED)

# fb edge minus ref edge of each cycle, in ps; the first cycle only settles the flip-flops
SWEEP_PS = [-100, -75, -50, -25, -10, -5, -2, 0, 2, 5, 10, 25, 50, 75, 100]
SAMPLER_PS = [300, 0, -300, 100, 0, -100]
ERRORS_PS = [0] + SWEEP_PS + SAMPLER_PS

LIMITS = {
    "reset_width_ps": (30, 50),
    "sampler_delay_ps": (200, 300),
    "gain": (0.95, 1.05),
    "nonlinearity_ps": 3,
    "small_error_gain": (0.8, 1.2),
    "output_skew_max_ps": 5,
    "phase_ok_dip_pct": 10,
}


def analyse(time, waves, vdd):
    """One row a cycle, and the 20 to 80 % rise time of ref."""
    rows = blocks.pfd_rows(time, waves, vdd, ERRORS_PS)
    ref = waves[SAVED.index("ref")]
    edge_20 = crossings(time, ref, 0.2 * vdd)[-len(rows):]
    edge_80 = crossings(time, ref, 0.8 * vdd)[-len(rows):]
    if not edge_20.size == edge_80.size == len(rows):
        raise MeasureError("ref has too few crossings of 20 % or 80 % of vdd")
    rise = edge_80 - edge_20
    if np.any(rise <= 0) or np.any(rise >= PERIOD / 2):
        raise MeasureError("ref crossings of 20 % and 80 % of vdd do not pair up")
    return rows, float(np.median(rise))


def figures(rows, input_edge, vdd, current):
    sweep = [r for r in rows if abs(r["nominal"]) <= 100.5e-12]
    error = np.array([r["error"] for r in sweep])
    difference = np.array([r["up"] - r["dn"] for r in sweep])
    gain, offset = np.polyfit(error, difference, 1)
    residual = difference - (gain * error + offset)
    small = np.array([abs(r["nominal"]) <= 5.5e-12 for r in sweep])
    small_gain = np.polyfit(error[small], difference[small], 1)[0]
    widths = [r[side] for r in sweep if r["nominal"] == 0 for side in ("up", "dn")]
    delays = [d for r in rows for d in r["delays"]]
    wide = [abs(r["nominal"]) >= 299.5e-12 for r in rows]

    # a dip only counts in a good cycle that follows a good one
    steady = [r["ok_min"] for r, before, now in zip(rows[1:], wide, wide[1:]) if not before and not now]
    if not widths or not steady:
        raise MeasureError("the cycles hold no zero-error case or no two good cycles in a row")
    return {
        "input_edge_ps": input_edge * 1e12,
        "reset_width_min_ps": min(widths) * 1e12,
        "reset_width_max_ps": max(widths) * 1e12,
        "gain": gain,
        "offset_ps": offset * 1e12,
        "nonlinearity_ps": np.max(np.abs(residual)) * 1e12,
        "small_error_gain": small_gain,
        "output_skew_max_ps": max(r["skew"] for r in rows) * 1e12,
        "sampler_delay_min_ps": min(delays) * 1e12,
        "sampler_delay_max_ps": max(delays) * 1e12,
        "phase_ok_high_cycles": sum(r["ok"] for r, w in zip(rows, wide) if not w),
        "phase_ok_high_expected": wide.count(False),
        "phase_ok_low_cycles": sum(not r["ok"] for r, w in zip(rows, wide) if w),
        "phase_ok_low_expected": wide.count(True),
        "phase_ok_dip_pct": 100 * (vdd - min(steady)) / vdd,
        "power_uw": -current * vdd * 1e6,
    }


def failures(values):
    found = []
    low, high = LIMITS["reset_width_ps"]
    if values["reset_width_min_ps"] < low or values["reset_width_max_ps"] > high:
        found.append(f"reset width outside {low} to {high} ps")
    low, high = LIMITS["sampler_delay_ps"]
    if values["sampler_delay_min_ps"] < low or values["sampler_delay_max_ps"] > high:
        found.append(f"lock sampler delay outside {low} to {high} ps")
    low, high = LIMITS["gain"]
    if not low <= values["gain"] <= high:
        found.append("up-minus-dn gain is off unity")
    if values["nonlinearity_ps"] > LIMITS["nonlinearity_ps"]:
        found.append("up-minus-dn is not linear over +-100 ps")
    low, high = LIMITS["small_error_gain"]
    if not low <= values["small_error_gain"] <= high:
        found.append("dead zone near zero error")
    if values["output_skew_max_ps"] > LIMITS["output_skew_max_ps"]:
        found.append("complementary outputs misaligned")
    if values["phase_ok_high_cycles"] != values["phase_ok_high_expected"]:
        found.append("phase_ok low for an error of 100 ps or less")
    if values["phase_ok_low_cycles"] != values["phase_ok_low_expected"]:
        found.append("phase_ok high for a 300 ps error")
    if values["phase_ok_dip_pct"] > LIMITS["phase_ok_dip_pct"]:
        found.append("phase_ok dips while it should stay high")
    return found


def run_corner(corner, directory):
    with corners.at_corner(corner, directory) as path:
        rows, (time, waves), current = blocks.pfd_cycles(ERRORS_PS, path, "pfd_char")
        vdd = spice.corner_value("vdd", 0.7)
    rows, input_edge = analyse(time, waves, vdd)
    values = figures(rows, input_edge, vdd, current)
    values["reset_width_ps"] = blocks.reset_width(rows) * 1e12
    return rows, values


def main(argv=None):
    signoff = list(corners.corners())
    every = signoff + list(corners.CROSSINGS)
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", choices=sorted(every))
    parser.add_argument("--crossings", action="store_true", help="add the crossed corners")
    parser.add_argument("--table", action="store_true", help="print every cycle too")
    args = parser.parse_args(argv)
    chosen = args.corner or signoff
    if args.crossings:
        chosen += [c for c in corners.CROSSINGS if c not in chosen]

    directory = spice.workdir("pfd")
    failed = []
    for corner in chosen:
        try:
            rows, values = run_corner(corner, directory)
        except (spice.SimulationError, MeasureError) as error:
            print(f"{corner}: {error}", file=sys.stderr)
            failed.append(f"{corner}: no result")
            continue
        if args.table:
            for r in rows:
                print(f"# {corner} error {r['error'] * 1e12:8.2f} ps  up {r['up'] * 1e12:7.2f}  "
                      f"dn {r['dn'] * 1e12:7.2f}  skew {r['skew'] * 1e12:5.2f}  "
                      f"delay {r['delays'][0] * 1e12:6.1f} {r['delays'][1] * 1e12:6.1f}  "
                      f"phase_ok {int(r['ok'])}")
        for key, value in values.items():
            print(f"{corner}.{key} = {value:.4g}")
        failed += [f"{corner}: {text}" for text in failures(values)]

    for text in failed:
        print(f"fail: {text}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
