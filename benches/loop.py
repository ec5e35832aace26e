#!/usr/bin/env python3
"""Closed loop on transistors: from preset band, N and vctrl with a 60 ps phase error."""

import argparse
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cinchquad import ipdeck, measure, openloop, spice  # noqa: E402
from cinchquad.openloop import closed_loop, preset  # noqa: E402

REF_FREQUENCY = ipdeck.REF_FREQUENCY
PHASE_ERROR = 60e-12


def step_stop(stop_ns):
    """Run length: the settling before the release plus the closed loop's own time."""
    return openloop.TIMING_STOP + stop_ns * 1e-9


def ref_spur_dbc(t, vctrl, start, kvco):
    """Reference spur from the locked control-voltage ripple, narrow-band FM."""
    period = 1 / REF_FREQUENCY
    cycles = int((t[-1] - start) / period)
    if cycles < 1:
        raise ValueError("the spur estimate needs one reference cycle or more")
    stop = start + cycles * period
    grid = np.linspace(start, stop, cycles * 400, endpoint=False)
    samples = np.interp(grid, t, vctrl)
    phasor = np.mean(samples * np.exp(-2j * np.pi * REF_FREQUENCY * grid))
    amplitude = 2 * abs(phasor)
    beta = kvco * amplitude / REF_FREQUENCY
    return 20 * np.log10(max(beta / 2, 1e-12))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ndiv", type=int, default=16, help="N, from 12 to 16")
    parser.add_argument("--stop-ns", type=float, default=400.0)
    parser.add_argument("--plot", help="write a PNG of the lock transient")
    args = parser.parse_args(argv)
    began = time.time()

    directory = spice.workdir("loop")
    vdd = spice.corner_value("vdd", 0.7)
    target = args.ndiv * REF_FREQUENCY

    # open-loop block runs: band and vctrl for the channel
    point = preset(directory, target, args.ndiv)
    fb_edges = point.pop("fb_edges")
    for key, value in point.items():
        print(f"preset_{key} = {value:.6g}")

    # released from the preset into a phase step: the first reference edge
    # after the release comes 60 ps ahead of the next fb edge
    saves = ("v(ref)", "v(fb)", "v(clk0)", "v(vctrl)")
    t, (ref, fb, clk0, vctrl), release, step = closed_loop(
        directory, point, fb_edges, PHASE_ERROR, step_stop(args.stop_ns), saves, "loop")
    print(f"release_ns = {1e9 * release:.3f}")
    print(f"step_ns = {1e9 * step:.3f}")

    # lock and phase-error trajectory
    level = 0.5 * vdd
    ref_edges = measure.rising_edges(t, ref, level)
    fb_edges = measure.rising_edges(t, fb, level)
    ring_edges = measure.rising_edges(t, clk0, level)
    times, errors = measure.phase_error_trajectory(ref_edges[ref_edges > release], fb_edges)
    is_locked = measure.locked(ref_edges, fb_edges, ring_edges, args.ndiv)
    window = errors[-32:]
    np.savetxt(directory / "trajectory.csv", np.column_stack([times, errors]), delimiter=",",
               header="ref_edge_s,fb_minus_ref_s", comments="")

    print(f"locked = {is_locked}")
    print(f"initial_phase_error_ps = {1e12 * errors[0]:.3f}")
    print(f"static_phase_offset_ps = {measure.static_phase_offset_ps(errors):.3f}")
    print(f"lock_spread_ps = {1e12 * (window.max() - window.min()):.3f}")
    try:
        settle = measure.settling_time(times, errors, 1.0)
        print(f"settling_1ps_ns = {1e9 * (settle - times[0]):.2f}")
    except measure.MeasureError as error:
        print(f"note: settling within 1 ps not reached: {error}")
    print(f"frequency_final_ghz = {1e-9 * measure.frequency(ring_edges[-32 * args.ndiv:]):.6f}")
    print(f"ref_spur_dbc = {ref_spur_dbc(t, vctrl, times[-33], point['kvco_hz_per_v']):.2f}")
    for cycle, (edge, error) in enumerate(zip(times, errors)):
        print(f"trajectory cycle {cycle} ref {1e9 * (edge - times[0]):.4f} ns "
              f"error {1e12 * error:.3f} ps")
    print(f"loop_minutes = {(time.time() - began) / 60:.2f}")

    if args.plot:
        from cinchquad.plots import lock_transient
        shown = t > release - 2e-9
        lock_transient(args.plot, t[shown] - times[0], vctrl[shown], times - times[0], errors)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
