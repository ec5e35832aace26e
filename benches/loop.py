#!/usr/bin/env python3
"""Closed loop from preset band, N and vctrl with a 60 ps phase error: two runs, or the whole loop."""

import argparse
import json
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cinchquad import blocks, ipdeck, measure, openloop, spice, tworun  # noqa: E402
from cinchquad.openloop import closed_loop, preset  # noqa: E402

REF_FREQUENCY = ipdeck.REF_FREQUENCY
PHASE_ERROR = 60e-12
SETTLING_NS = 400.0
CYCLES = 10
# the transistor run goes on past the overshoot's peak, about cycle 12 to 15
RESPONSE_CYCLES = 20
# the model's slower response peaks near cycle 16
MODEL_CYCLES = 40
# ngspice runs at once, one thread each
WORKERS = 3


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


def settled_figures(prefix, t, ref, fb, ring, vctrl, release, ndiv, kvco, vdd):
    """Lock, settling and spur of a long closed run; returns lock and the trajectory."""
    ref_edges = measure.rising_edges(t, ref, 0.5 * vdd)
    fb_edges = measure.rising_edges(t, fb, 0.5 * vdd)
    ring_edges = measure.rising_edges(t, ring, 0.5 * vdd)
    times, errors = measure.phase_error_trajectory(ref_edges[ref_edges > release], fb_edges)
    is_locked = measure.locked(ref_edges, fb_edges, ring_edges, ndiv)
    window = errors[-32:]
    print(f"{prefix}locked = {is_locked}")
    print(f"{prefix}initial_phase_error_ps = {1e12 * errors[0]:.3f}")
    print(f"{prefix}static_phase_offset_ps = {measure.static_phase_offset_ps(errors):.3f}")
    print(f"{prefix}lock_spread_ps = {1e12 * (window.max() - window.min()):.3f}")
    try:
        settle = measure.settling_time(times, errors, 1.0)
        print(f"{prefix}settling_1ps_ns = {1e9 * (settle - times[0]):.2f}")
    except measure.MeasureError as error:
        print(f"note: {prefix}settling within 1 ps not reached: {error}")
    print(f"{prefix}frequency_final_ghz = {1e-9 * measure.frequency(ring_edges[-32 * ndiv:]):.6f}")
    print(f"ref_spur_dbc = {ref_spur_dbc(t, vctrl, times[-33], kvco):.2f}")
    return is_locked, times, errors


def print_trajectory(label, times, errors):
    for cycle, (edge, error) in enumerate(zip(times, errors)):
        print(f"trajectory {label} cycle {cycle} ref {1e9 * (edge - times[0]):.4f} ns "
              f"error {1e12 * error:.3f} ps")


def whole(directory, point, fb_edges, args, vdd):
    """The loop on transistors alone for the whole settling time."""
    saves = ("v(ref)", "v(fb)", "v(clk0)", "v(vctrl)")
    t, (ref, fb, clk0, vctrl), release, step = closed_loop(
        directory, point, fb_edges, PHASE_ERROR, step_stop(args.stop_ns), saves, "loop",
        top="cinch_quad")
    print(f"release_ns = {1e9 * release:.3f}")
    is_locked, times, errors = settled_figures(
        "", t, ref, fb, clk0, vctrl, release, args.ndiv, point["kvco_hz_per_v"], vdd)
    print_trajectory("whole", times, errors)
    if args.plot:
        from cinchquad.plots import lock_transient
        shown = t > release - 2e-9
        lock_transient(args.plot, t[shown] - times[0], vctrl[shown], times - times[0], errors)
    return is_locked


def two_runs(directory, point, fb_edges, args, vdd):
    """Settling run with behavioural ring and divider, then the whole IP on transistors.

    The transistor run's count and correction are judged over its first ten
    cycles, and it runs on to RESPONSE_CYCLES for the step response's peak.
    The whole IP's run, the settling run and the model's block runs share
    nothing, so each runs as its own ngspice process beside the others.
    """
    # reference cycles of the whole IP from the same preset and step
    stop = openloop.TIMING_STOP + (RESPONSE_CYCLES + 0.25) * ipdeck.REF_PERIOD
    saves = ("v(ref)", "v(fb)", "v(clk0)")
    with ThreadPoolExecutor(max_workers=2) as pool:
        whole_ip = pool.submit(closed_loop, directory, point, fb_edges, PHASE_ERROR, stop, saves,
                               "cycles", top="cinch_quad", fallback=True)
        blocks_run = pool.submit(model_parameters, directory, point)
        try:
            t, (ref, fb, ring, vctrl), release, step, delay = tworun.settling_run(
                directory, point, PHASE_ERROR, step_stop(args.stop_ns))
        finally:
            # the other runs are waited for even when the settling run fails
            cycles = whole_ip.result()
            # the agreement rows fail on their own when the model's block runs fail
            try:
                parameters = blocks_run.result()
            except (spice.SimulationError, measure.MeasureError, ValueError) as error:
                parameters = error

    print(f"settling_fb_delay_ps = {1e12 * delay:.3f}")
    settled, times, errors = settled_figures(
        "settling_", t, ref, fb, ring, vctrl, release, args.ndiv, point["kvco_hz_per_v"], vdd)
    print_trajectory("settling", times, errors)

    t, (ref, fb, clk0), release, step = cycles
    ref_edges = measure.rising_edges(t, ref, 0.5 * vdd)
    fb_edges = measure.rising_edges(t, fb, 0.5 * vdd)
    clk0_edges = measure.rising_edges(t, clk0, 0.5 * vdd)
    cycle_times, cycle_errors = measure.phase_error_trajectory(ref_edges[ref_edges > release],
                                                               fb_edges)
    count_ok = measure.cycle_counts_ok(cycle_times + cycle_errors, clk0_edges, args.ndiv)
    correcting = measure.corrects(cycle_errors, CYCLES)
    print(f"cycles_count_ok = {count_ok}")
    print(f"cycles_correction_ok = {correcting}")
    print(f"cycles_initial_phase_error_ps = {1e12 * cycle_errors[0]:.3f}")
    print(f"cycles_error_at_cycle_{CYCLES}_ps = {1e12 * cycle_errors[CYCLES]:.3f}")
    shared = min(cycle_errors.size, errors.size, CYCLES + 1)
    difference = np.max(np.abs(cycle_errors[:shared] - errors[:shared]))
    print(f"cycles_against_settling_max_ps = {1e12 * difference:.3f}")
    print_trajectory("cycles", cycle_times, cycle_errors)
    # the agreement rows fail on their own when this cannot run; lock is judged above
    final = 1e-12 * measure.static_phase_offset_ps(errors)
    try:
        if isinstance(parameters, Exception):
            raise parameters
        agreement(parameters, point, cycle_times, cycle_errors, final)
    except (spice.SimulationError, measure.MeasureError, ValueError) as error:
        print(f"note: no agreement figures: {error}")
    return int(settled and count_ok and correcting)


def model_parameters(directory, point):
    """The z-domain model's parameters from this corner's block runs and the preset.

    The model takes this corner's detector and pump charge against phase error,
    divider and filter from their block runs, the preset's local Kvco, and the
    ring's control lag at the preset. Returns the parameters, the pump's held
    current, the charge fit and the lag run.
    """
    from cinchquad.model import LoopParameters

    band = int(point["band"])
    filter_values = blocks.loop_filter()
    held = blocks.pump_icp([band], directory, vctrl=point["vctrl"])[band]
    charge = blocks.pump_charge_gain(band, point["vctrl"], directory)
    lag = blocks.ring_lag(band, point["vctrl"], directory)
    parameters = LoopParameters(
        fref=REF_FREQUENCY, ndiv=int(point["ndiv"]), icp=charge["gain"],
        kvco=point["kvco_hz_per_v"], r=filter_values["r"], c1=filter_values["c1"],
        c2=filter_values["c2"], treset=blocks.pfd_reset_width(directory),
        tdiv=blocks.divider_delay(directory), tlag=lag["lag"],
        temperature=spice.corner_value("temp", 25.0) + 273.15, offset_charge=charge["offset"])
    return parameters, held, charge, lag


def agreement(measured, point, times, errors, final):
    """Rise and overshoot of the transistor run against the z-domain model from the same start.

    The model (model_parameters) starts from the run's own initial error and
    frequency offset. The transistor response steps to the settling run's
    locked error, and the model's to the static offset that the pump's charge
    at zero error sets.
    """
    from cinchquad.model import phase_step_response

    parameters, held, charge, lag = measured
    count = RESPONSE_CYCLES + 1
    if errors.size < count:
        raise measure.MeasureError(f"the transistor run holds {errors.size} cycles, not {count}")
    modelled = phase_step_response(parameters, errors[0], point["frequency_offset_hz"],
                                   MODEL_CYCLES)
    model_times = times[0] + np.arange(MODEL_CYCLES) * ipdeck.REF_PERIOD
    transistor = measure.step_response_metrics(times[:count], errors[:count], final=final)
    model = measure.step_response_metrics(model_times, modelled, final=parameters.static_offset)

    print(f"model_held_icp_ua = {1e6 * held:.3f}")
    print(f"model_icp_ua = {1e6 * parameters.icp:.3f}")
    print(f"model_offset_charge_fc = {1e15 * parameters.offset_charge:.4f}")
    print(f"model_charge_fit_worst_fc = {1e15 * charge['worst']:.4f}")
    print(f"model_treset_ps = {1e12 * parameters.treset:.3f}")
    print(f"model_tdiv_ps = {1e12 * parameters.tdiv:.3f}")
    print(f"model_lag_ns = {1e9 * parameters.tlag:.4f}")
    print(f"lag_kvco_hz_per_v = {lag['kvco']:.5g}")
    print(f"transistor_final_ps = {1e12 * final:.3f}")
    print(f"model_final_ps = {1e12 * parameters.static_offset:.3f}")
    print(f"transistor_rise_ns = {1e9 * transistor.rise_time:.3f}")
    print(f"model_rise_ns = {1e9 * model.rise_time:.3f}")
    print(f"transistor_overshoot_ps = {1e12 * transistor.overshoot:.3f}")
    print(f"model_overshoot_ps = {1e12 * model.overshoot:.3f}")
    print(f"rise_error_pct = {100 * abs(model.rise_time / transistor.rise_time - 1):.2f}")
    print(f"peak_error_pct = {100 * abs(model.overshoot / transistor.overshoot - 1):.2f}")
    print_trajectory("model", model_times, modelled)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ndiv", type=int, default=16, help="N, from 12 to 16")
    parser.add_argument("--stop-ns", type=float, default=SETTLING_NS)
    parser.add_argument("--whole", action="store_true",
                        help="run the whole loop on transistors for the settling time instead")
    parser.add_argument("--preset", help="read the preset from this JSON file, or write it there")
    parser.add_argument("--plot", help="write a PNG of the lock transient (with --whole)")
    args = parser.parse_args(argv)
    if args.plot and not args.whole:
        parser.error("--plot goes with --whole")
    began = time.time()

    directory = spice.workdir("loop")
    vdd = spice.corner_value("vdd", 0.7)
    target = args.ndiv * REF_FREQUENCY

    # open-loop block runs: band and vctrl for the channel
    saved = Path(args.preset) if args.preset else None
    if saved and saved.exists():
        point = json.loads(saved.read_text())
        print(f"note: preset read from {saved.name}")
    else:
        point = preset(directory, target, args.ndiv, workers=WORKERS)
        if saved:
            saved.write_text(json.dumps(point, default=list))
    fb_edges = np.asarray(point.pop("fb_edges"))
    for key, value in point.items():
        print(f"preset_{key} = {value:.6g}")
    print(f"preset_minutes = {(time.time() - began) / 60:.2f}")

    if args.whole:
        is_locked = whole(directory, point, fb_edges, args, vdd)
    else:
        is_locked = two_runs(directory, point, fb_edges, args, vdd)
    print(f"locked = {is_locked}")
    print(f"loop_minutes = {(time.time() - began) / 60:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
