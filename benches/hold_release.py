#!/usr/bin/env python3
"""Hold released from the searched band and held value into lock, against the model's acquisition."""

import argparse
import dataclasses
import json
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from cinchquad import blocks, corners, ipdeck, measure, openloop, spice, tworun  # noqa: E402
from cinchquad.model import LoopParameters  # noqa: E402
from loop import model_parameters  # noqa: E402

NDIV = 16
TARGET = NDIV * ipdeck.REF_FREQUENCY
PERIOD = ipdeck.REF_PERIOD

# The first fb edge after the release comes half a period before the next
# reference edge, the middle of the phases that a release can meet.
PHASE = -2e-9
# The model settles to 1 ps in 60 to 80 cycles from a 2 to 4 % frequency
# error, and lock is judged over the last 32.
CYCLES = 128

# the lock sampler clears phase_ok on a PFD pulse longer than 250 ps, and the
# lock detector counts 64 such cycles in a row
LOCK_WINDOW = 250e-12
LOCK_COUNT = 64
SETTLE_BAND_PS = 1.0
# the reference is placed through an estimate of its driver's delay, and the
# check only makes sure that the release came before the edge that was placed
PLACE_TOLERANCE = 100e-12


def fit_slope(fit, vctrl):
    return float(np.polyval(np.polyder(fit), vctrl))


def held_point(chosen, held, fb_delay):
    """The settling deck's point: the chosen band's fit, started at the held vctrl."""
    fit = chosen["fit"]
    return {"band": int(chosen["band"]), "ndiv": NDIV, "vctrl": float(held),
            "free_frequency_hz": float(np.polyval(fit, held)),
            "kvco_hz_per_v": fit_slope(fit, held), "curvature_hz_per_v2": float(fit[0]),
            "fb_delay_s": float(fb_delay)}


def table_curve(point):
    """The behavioural ring's frequency against vctrl, as d_osc reads its table.

    d_osc interpolates linearly between its points and extrapolates the end
    segments, and the model takes the same curve.
    """
    voltages, frequencies = tworun.vco_table(point)

    def curve(vctrl):
        if vctrl < voltages[0]:
            return frequencies[0] + (vctrl - voltages[0]) * (
                (frequencies[1] - frequencies[0]) / (voltages[1] - voltages[0]))
        if vctrl > voltages[-1]:
            return frequencies[-1] + (vctrl - voltages[-1]) * (
                (frequencies[-1] - frequencies[-2]) / (voltages[-1] - voltages[-2]))
        return float(np.interp(vctrl, voltages, frequencies))

    return curve


def wrapped(errors, period=PERIOD):
    """fb minus ref moved by whole periods to the nearest reference edge."""
    errors = np.asarray(errors, dtype=float)
    return errors - period * np.round(errors / period)


def unwrapped(errors, period=PERIOD):
    """Errors each paired with their nearest fb edge, made continuous from the first.

    The error moves by far less than half a period per cycle, so each step is
    taken modulo the period.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 1 or not np.all(np.isfinite(errors)):
        raise measure.MeasureError("errors must be a finite sequence")
    steps = wrapped(np.diff(errors), period)
    return errors[0] + np.concatenate(([0.0], np.cumsum(steps)))


def model_ordered(phase, nearest, period=PERIOD):
    """fb minus ref paired in order, from the model's errors to the nearest fb edge.

    The model places its first fb edge at phase. Where the second fb edge lies
    nearer the first reference edge, every nearest error belongs to the next
    fb edge, a period on.
    """
    continuous = unwrapped(nearest, period)
    if abs(continuous[0] - phase) < 1e-15:
        return continuous
    if abs(continuous[0] - period - phase) >= 0.5 * period:
        raise measure.MeasureError(f"the model's first error {continuous[0]:.4e} s fits no fb edge "
                                   f"after the one placed at {phase:.4e} s")
    return np.concatenate(([phase], continuous[:-1] - period))


def ordered_errors(ref_edges, fb_edges, release, cycles):
    """fb minus ref of the first `cycles` edges of each after the release, paired in order."""
    ref = np.asarray(ref_edges, dtype=float)
    fb = np.asarray(fb_edges, dtype=float)
    ref, fb = ref[ref > release][:cycles], fb[fb > release][:cycles]
    if ref.size < cycles or fb.size < cycles:
        raise measure.MeasureError(f"the run holds {min(ref.size, fb.size)} reference and fb "
                                   f"edges after the release, not {cycles}")
    return ref, fb - ref


def acquisition_index(errors, window=LOCK_WINDOW, count=LOCK_COUNT):
    """First cycle from which every later error lies within the lock window.

    At least `count` cycles must follow in the window, as the lock detector
    needs them, or the run has not acquired.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or not np.all(np.isfinite(errors)):
        raise measure.MeasureError("errors must be a finite sequence")
    outside = np.nonzero(np.abs(wrapped(errors)) > window)[0]
    index = 0 if outside.size == 0 else int(outside[-1]) + 1
    if errors.size - index < count:
        raise measure.MeasureError(f"the error stays within {window * 1e12:.0f} ps for "
                                   f"{errors.size - index} cycles at the end, not {count}")
    return index


def high_from(samples, count=LOCK_COUNT):
    """First of the samples from which every later one is true, with `count` or more of them."""
    samples = np.asarray(samples, dtype=bool)
    low = np.nonzero(~samples)[0]
    index = 0 if low.size == 0 else int(low[-1]) + 1
    if samples.size - index < count:
        raise measure.MeasureError(f"phase_ok holds for {samples.size - index} cycles at the end, "
                                   f"not {count}")
    return index


def cycle_frequency(errors, ndiv=NDIV, period=PERIOD):
    """Mean ring frequency over each fb cycle, from fb minus ref paired in order.

    fb edges lie N ring cycles apart, so cycle k runs at N over the time from
    fb edge k to fb edge k + 1.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 2 or not np.all(np.isfinite(errors)):
        raise measure.MeasureError("a cycle's frequency needs two finite errors or more")
    spans = period + np.diff(errors)
    if np.any(spans <= 0):
        raise measure.MeasureError("fb edges do not follow each other")
    return ndiv / spans


def settled_ns(times, errors):
    times = np.asarray(times, dtype=float)
    return 1e9 * (measure.settling_time(times, wrapped(errors), SETTLE_BAND_PS) - times[0])


def relative_pct(model, transistor):
    if transistor <= 0:
        raise measure.MeasureError("the transistor figure is zero, so no relative difference")
    return 100.0 * abs(model / transistor - 1.0)


def model_run(parameters, curve, held, phase, cycles=CYCLES):
    """The model's acquisition from the held vctrl; reference edges and errors paired in order."""
    from cinchquad.model import acquire

    run = acquire(parameters, curve, held, phase, cycles)
    return run["time_s"], model_ordered(phase, run["error_s"])


def transistor_figures(t, waves, first, vdd):
    """Edges and trajectories of the hold release run."""
    ref, fb, ring, vctrl, hold, phase_ok = waves
    level = 0.5 * vdd
    release = measure.falling_edges(t, hold, level)
    if release.size != 1:
        raise measure.MeasureError(f"hold falls {release.size} times in the run, not once")
    release = float(release[0])
    ref_edges = measure.rising_edges(t, ref, level)
    fb_edges = measure.rising_edges(t, fb, level)
    ring_edges = measure.rising_edges(t, ring, level)
    times, errors = ordered_errors(ref_edges, fb_edges, release, CYCLES)
    if abs(times[0] - first) > PLACE_TOLERANCE:
        raise measure.MeasureError(f"the first reference edge after the release is at "
                                   f"{times[0]:.6e} s, placed at {first:.6e} s")

    # phase_ok read just before each next reference edge
    probes = times + PERIOD - 0.3e-9
    if probes[-1] > t[-1]:
        probes = probes[:-1]
    ok = np.interp(probes, t, phase_ok) > level
    return {"release": release, "times": times, "errors": errors, "ok": ok,
            "held_run_v": measure.window_mean(t, vctrl, release - 1e-9, release),
            "held_run_hz": measure.frequency(ring_edges[(ring_edges > release - 2e-9)
                                                        & (ring_edges < release)]),
            "locked": measure.locked(ref_edges, fb_edges, ring_edges, NDIV)}


def locked_vctrl(point, target=TARGET):
    """vctrl at which the point's quadratic meets the target, inside the window."""
    curvature, slope, base = point["curvature_hz_per_v2"], point["kvco_hz_per_v"], point["free_frequency_hz"]
    roots = np.roots([curvature, slope, base - target]) + point["vctrl"]
    inside = [r.real for r in roots if abs(r.imag) < 1e-12
              and openloop.WINDOW_LOW <= r.real <= openloop.WINDOW_HIGH]
    if not inside:
        raise measure.MeasureError(f"band {point['band']} meets {target / 1e9:.3f} GHz at no vctrl "
                                   "inside the window")
    return min(inside, key=lambda r: abs(r - point["vctrl"]))


def block_runs(directory, figures):
    """Held value, band, fit and the model's parameters at this corner, as the loop bench takes them."""
    held = blocks.held_vctrl(directory)
    chosen = openloop.ring_preset(directory, TARGET)
    kvco = fit_slope(chosen["fit"], chosen["vctrl"])
    parameters, held_icp, _, _ = model_parameters(
        directory, {"band": chosen["band"], "ndiv": NDIV, "vctrl": chosen["vctrl"],
                    "kvco_hz_per_v": kvco})
    point = held_point(chosen, held, parameters.tdiv)

    # the model's own acquisition first, so a run too short for it is not started
    _, guess = model_run(parameters, table_curve(point), held, PHASE)
    index = acquisition_index(guess)
    figures["model_planned_acquisition_ns"] = 1e9 * index * PERIOD
    print(f"{spice.corner_name()}: the model acquires in {index} cycles from {PHASE * 1e9:g} ns, "
          f"run of {CYCLES} cycles", file=sys.stderr, flush=True)
    return point, parameters, held_icp


def characterise(corner, from_run=False):
    began = time.time()
    figures = {}
    with corners.at_corner(corner, spice.workdir("hold_release")) as directory:
        vdd = spice.corner_value("vdd", 0.7)
        record = directory / "hold_release.json"
        if from_run:
            saved = json.loads(record.read_text())
            point, held_icp = saved["point"], saved["held_icp"]
            parameters = LoopParameters(**saved["parameters"])
            t, waves, first, delay = tworun.hold_release_read(directory, PHASE, CYCLES)
        else:
            point, parameters, held_icp = block_runs(directory, figures)
            # kept beside the run's waves, so its figures can be taken again without the runs
            record.write_text(json.dumps({"point": point, "held_icp": held_icp,
                                          "parameters": dataclasses.asdict(parameters)},
                                         indent=1) + "\n")
            run_began = time.time()
            t, waves, first, delay = tworun.hold_release_run(directory, point, PHASE, CYCLES)
            figures["run_minutes"] = (time.time() - run_began) / 60
    held = point["vctrl"]
    curve = table_curve(point)
    figures.update({"band": point["band"], "held_vctrl_v": held,
                    "locked_vctrl_v": locked_vctrl(point),
                    "held_frequency_error_mhz": 1e-6 * (curve(held) - TARGET),
                    "kvco_locked_ghz_per_v": 1e-9 * parameters.kvco,
                    "model_icp_ua": 1e6 * parameters.icp, "model_held_icp_ua": 1e6 * held_icp,
                    "model_treset_ps": 1e12 * parameters.treset,
                    "model_tdiv_ps": 1e12 * parameters.tdiv, "fb_delay_ps": 1e12 * delay})
    measured = transistor_figures(t, waves, first, vdd)

    # the model from the run's own first error, the held value and the same band
    times, errors = measured["times"], measured["errors"]
    model_times, model_errors = model_run(parameters, curve, held, errors[0])
    model_times = model_times + times[0]
    frequency, model_frequency = cycle_frequency(errors), cycle_frequency(model_errors)

    acquired = acquisition_index(errors)
    model_acquired = acquisition_index(model_errors)
    figures.update({
        "run_held_vctrl_offset_mv": 1e3 * (measured["held_run_v"] - held),
        "run_held_frequency_error_mhz": 1e-6 * (measured["held_run_hz"] - TARGET),
        "initial_phase_error_ps": 1e12 * errors[0],
        "transistor_acquisition_ns": 1e9 * (times[acquired] - times[0]),
        "model_acquisition_ns": 1e9 * (model_times[model_acquired] - model_times[0]),
        "transistor_phase_ok_ns": 1e9 * high_from(measured["ok"]) * PERIOD,
        "transistor_final_ps": measure.static_phase_offset_ps(wrapped(errors)),
        "model_final_ps": measure.static_phase_offset_ps(wrapped(model_errors)),
        "transistor_locked": measured["locked"],
    })
    figures["acquisition_error_pct"] = relative_pct(figures["model_acquisition_ns"],
                                                    figures["transistor_acquisition_ns"])

    # a run that has not settled to 1 ps by its end gives no settling figure, and says so
    try:
        figures["transistor_settling_1ps_ns"] = settled_ns(times, errors)
        figures["model_settling_1ps_ns"] = settled_ns(model_times, model_errors)
        figures["settling_error_pct"] = relative_pct(figures["model_settling_1ps_ns"],
                                                     figures["transistor_settling_1ps_ns"])
    except measure.MeasureError as error:
        print(f"note: {corner}: no settling figure: {error}")

    # the run starts with fb early, so the overshoot is the latest fb gets
    figures["transistor_overshoot_ps"] = 1e12 * float(np.max(errors))
    figures["model_overshoot_ps"] = 1e12 * float(np.max(model_errors))

    difference = errors - model_errors
    figures["phase_difference_max_ps"] = 1e12 * float(np.max(np.abs(difference)))
    figures["phase_difference_rms_ps"] = 1e12 * float(np.sqrt(np.mean(difference ** 2)))
    figures["frequency_difference_max_mhz"] = 1e-6 * float(np.max(np.abs(frequency - model_frequency)))
    figures["corner_minutes"] = (time.time() - began) / 60

    # the frequency of cycle k runs from fb edge k to fb edge k + 1
    for cycle in range(CYCLES - 1):
        print(f"{corner} trajectory cycle {cycle} ref {1e9 * (times[cycle] - times[0]):.3f} ns "
              f"transistor {1e12 * errors[cycle]:.2f} ps {1e-6 * (frequency[cycle] - TARGET):.3f} MHz "
              f"model {1e12 * model_errors[cycle]:.2f} ps "
              f"{1e-6 * (model_frequency[cycle] - TARGET):.3f} MHz")
    return figures


def failures(corner, figures):
    if figures["transistor_locked"] != 1:
        return ["the run is not locked over its last 32 reference cycles"]
    return []


def main(argv=None):
    parser = argparse.ArgumentParser(add_help=False)
    parser.add_argument("--from-run", action="store_true",
                        help="take the figures again from each corner's last run, without simulating")
    options, rest = parser.parse_known_args(argv)
    return corners.run_each(__doc__, lambda corner: characterise(corner, options.from_run), rest,
                            failures)


if __name__ == "__main__":
    sys.exit(main())
