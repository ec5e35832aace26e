#!/usr/bin/env python3
"""Delay and duty trims of the quadrature buffers, measured in the ring on its own edges."""

import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import quadrature  # noqa: E402
from cinchquad import blocks, ipdeck, measure, spice  # noqa: E402

TARGETS = quadrature.TARGETS
CLOCKS = ipdeck.CLOCKS
NODES = ("ph0", "ph2", "ph4", "ph6")
TRIMMED = CLOCKS[1:]
DELAY_MID = 128
DUTY_MID = 4
DELAY_TOP = 255
DUTY_TOP = 7
CARRIES = tuple(2 ** k for k in range(8))
DELAY_CODES = tuple(sorted({0, DELAY_TOP} | {c for k in CARRIES for c in (k - 1, k)}))
CYCLES = 8

# The nominal part starts with its bias at the operating point, and 4 ns
# holds clk0's period within 0.05 % over the window at tt; a run that still
# drifts is run again with the longer lead.
LEAD = 4e-9
LONG_LEAD = 10e-9
SLOWEST = 0.9


def plan():
    """Codes of every run as {clock: (delay, duty)}, the all-mid run first.

    The delay runs keep clk0 at mid code as the reference and trim the other
    three buffers, three codes a run. The duty runs trim all four buffers.
    """
    mid = (DELAY_MID, DUTY_MID)
    runs = [{clock: mid for clock in CLOCKS}]
    delays = [code for code in DELAY_CODES if code != DELAY_MID]
    for first in range(0, len(delays), len(TRIMMED)):
        chunk = delays[first:first + len(TRIMMED)]
        run = {clock: mid for clock in CLOCKS}
        run.update({clock: (code, DUTY_MID) for clock, code in zip(TRIMMED, chunk)})
        runs.append(run)
    duties = [code for code in range(DUTY_TOP + 1) if code != DUTY_MID]
    for first in range(0, len(duties), len(CLOCKS)):
        chunk = duties[first:first + len(CLOCKS)]
        run = {clock: mid for clock in CLOCKS}
        run.update({clock: (DELAY_MID, code) for clock, code in zip(CLOCKS, chunk)})
        runs.append(run)
    return runs


def following(edges, starts):
    """For every start, the first edge after it; a start without one is an error."""
    index = np.searchsorted(edges, starts, side="right")
    if np.any(index >= edges.size):
        raise measure.MeasureError("an edge has no following edge in the run")
    return edges[index]


def edge_figures(times, clocks, nodes, level, start, cycles=CYCLES):
    """Per clock over `cycles` cycles from start: rising edge after clk0, high time, and
    rising edge after the falling edge of the ring node that drives it (all in s).

    A clock's rising edge must come after clk0's and within a period of it, so
    an edge that is missing or out of order fails instead of shifting a figure
    by a period.
    """
    if len(clocks) != len(CLOCKS) or len(nodes) != len(NODES):
        raise measure.MeasureError(f"expected {len(CLOCKS)} clocks and {len(NODES)} ring nodes")
    reference = measure.rising_edges(times, clocks[0], level)
    reference = reference[reference >= start][:cycles + 1]
    if reference.size < cycles + 1:
        raise measure.MeasureError(f"clk0 has {reference.size} rising edges after {start:.3e} s, "
                                   f"{cycles + 1} are needed")
    period = float(np.mean(np.diff(reference)))
    starts = reference[:-1]

    figures = {}
    for clock, wave, node in zip(CLOCKS, clocks, nodes):
        rising = measure.rising_edges(times, wave, level)
        falling = measure.falling_edges(times, wave, level)
        node_falling = measure.falling_edges(times, node, level)
        rises = starts if clock == CLOCKS[0] else following(rising, starts)
        after = rises - starts
        if np.any(after >= period):
            raise measure.MeasureError(f"{clock} rises a period or more after clk0")
        high = following(falling, rises) - rises
        if np.any(high >= period):
            raise measure.MeasureError(f"{clock} has a high time of a period or more")
        drive = node_falling[np.searchsorted(node_falling, rises, side="left") - 1]
        if np.any(drive >= rises) or np.any(rises - drive >= period):
            raise measure.MeasureError(f"{clock} has no ring node edge within a period before it")
        figures[clock] = {"after": float(np.mean(after)), "high": float(np.mean(high)),
                          "delay": float(np.mean(rises - drive))}
    return figures, period


def delay_figures(shift, high):
    """Delay trim figures (s) from each code's rising-edge shift and high-time change
    against mid code, both {code: value} with DELAY_CODES present."""
    missing = [code for code in DELAY_CODES if code not in shift or code not in high]
    if missing:
        raise measure.MeasureError(f"delay codes {missing} were not measured")
    carries = {k: shift[k] - shift[k - 1] for k in CARRIES}
    full = shift[DELAY_TOP] - shift[0]
    if full <= 0 or min(carries.values()) <= 0:
        raise measure.MeasureError("the delay trim does not rise with its code")
    mean = full / DELAY_TOP
    return {"below": shift[DELAY_MID] - shift[0], "above": shift[DELAY_TOP] - shift[DELAY_MID],
            "step_mean": mean, "step_max": max(max(carries.values()), mean), "carries": carries,
            "fall_move": high[DELAY_TOP] - high[0]}


def duty_figures(fall, rise, period):
    """Duty trim figures from each duty code's falling-edge move against its rising edge
    and rising-edge move, both against mid code and {code: s} for codes 0 to 7."""
    codes = range(DUTY_TOP + 1)
    missing = [code for code in codes if code not in fall or code not in rise]
    if missing:
        raise measure.MeasureError(f"duty codes {missing} were not measured")
    steps = np.diff([fall[code] for code in codes])
    if np.any(steps <= 0):
        raise measure.MeasureError("the duty trim does not rise with its code")
    moves = [rise[code] - rise[DUTY_MID] for code in codes]
    below, above = fall[DUTY_MID] - fall[0], fall[DUTY_TOP] - fall[DUTY_MID]
    return {"below": below, "above": above, "below_pct": 100 * below / period,
            "above_pct": 100 * above / period, "step_min": float(steps.min()),
            "step_max": float(steps.max()), "step_ratio": float(steps.max() / steps.min()),
            "rise_move": max(moves, key=abs)}


def target_figures(results, codes):
    """Delay and duty figures of one target from the runs' edge figures, in plan order."""
    if len(results) != len(codes) or not results:
        raise measure.MeasureError("every planned run needs its figures")
    base, period = results[0]
    shift, high, fall, rise = {DELAY_MID: 0.0}, {DELAY_MID: 0.0}, {DUTY_MID: 0.0}, {DUTY_MID: 0.0}
    for (figures, _), run in zip(results[1:], codes[1:]):
        for clock, (delay, duty) in run.items():
            change = {name: figures[clock][name] - base[clock][name] for name in figures[clock]}
            if duty != DUTY_MID:
                fall[duty] = change["high"]
                rise[duty] = change["delay"]
            elif delay != DELAY_MID:
                if clock == CLOCKS[0]:
                    raise measure.MeasureError("clk0 is the reference and keeps mid code")
                shift[delay] = change["after"]
                high[delay] = change["high"]
    return delay_figures(shift, high), duty_figures(fall, rise, period), period


def stop_time(target, lead):
    return lead + (CYCLES + 2) / (SLOWEST * target)


def run_codes(directory, point, codes, name, lead=LEAD):
    """One nominal ring run at the given codes; edge figures of its settled window."""
    vdd = spice.corner_value("vdd", 0.7)
    saves = tuple(f"v({net})" for net in CLOCKS + NODES)
    stop = stop_time(point["target"], lead)
    deck = ipdeck.ring_deck(f"trims, {point['target'] / 1e9:g} GHz, {name}", point["band"],
                            point["vctrl"], stop, f"{name}.dat", tstep=ipdeck.default_step(),
                            bias=point["bias"], saves=saves, codes=codes)
    spice.run(deck, directory, name)
    times, waves = spice.read_wrdata(directory / f"{name}.dat", len(saves), stop)
    figures, period = edge_figures(times, waves[:4], waves[4:], 0.5 * vdd, lead)
    blocks.settled_frequency(times, waves[0], np.full_like(waves[0], 0.5 * vdd), lead,
                             lead + (CYCLES + 1.25) * period)
    return figures, period


def settled_run(directory, point, codes, name):
    try:
        return run_codes(directory, point, codes, name, LEAD)
    except blocks.NotSettled as error:
        print(f"note: {name} {error} after {LEAD * 1e9:g} ns, rerun with {LONG_LEAD * 1e9:g} ns")
    return run_codes(directory, point, codes, name, LONG_LEAD)


def main():
    began = time.time()
    directory = spice.workdir("trims")
    codes = plan()
    found = {}
    for target in TARGETS:
        tag = quadrature.label(target)
        point = quadrature.operating_point(directory, target)
        print(f"{tag}.band = {point['band']}")
        print(f"{tag}.vctrl = {point['vctrl']:.6f}")
        sys.stdout.flush()
        results = [settled_run(directory, point, run, f"{tag}_trims{index}")
                   for index, run in enumerate(codes)]
        delay, duty, period = target_figures(results, codes)
        found[tag] = (delay, duty)

        print(f"{tag}.frequency_ghz = {1e-9 / period:.4f}")
        print(f"{tag}.delay_below_ps = {delay['below'] * 1e12:.3f}")
        print(f"{tag}.delay_above_ps = {delay['above'] * 1e12:.3f}")
        print(f"{tag}.delay_step_mean_ps = {delay['step_mean'] * 1e12:.4f}")
        for carry, step in delay["carries"].items():
            print(f"{tag}.delay_step_{carry}_ps = {step * 1e12:.4f}")
        print(f"{tag}.delay_fall_move_ps = {delay['fall_move'] * 1e12:.3f}")
        print(f"{tag}.duty_below_ps = {duty['below'] * 1e12:.3f}")
        print(f"{tag}.duty_above_ps = {duty['above'] * 1e12:.3f}")
        print(f"{tag}.duty_below_pct = {duty['below_pct']:.3f}")
        print(f"{tag}.duty_above_pct = {duty['above_pct']:.3f}")
        print(f"{tag}.duty_step_min_ps = {duty['step_min'] * 1e12:.3f}")
        print(f"{tag}.duty_step_max_ps = {duty['step_max'] * 1e12:.3f}")
        print(f"{tag}.duty_rise_move_ps = {duty['rise_move'] * 1e12:.3f}")
        sys.stdout.flush()

    for name, value in summary(found).items():
        print(f"{name} = {value:.4f}")
    print(f"ngspice_minutes = {(time.time() - began) / 60:.2f}")
    return 0


def summary(found):
    """Worst figures over targets, in ps or as a ratio."""
    if not found:
        raise measure.MeasureError("no target measured")
    delays = [delay for delay, _ in found.values()]
    duties = [duty for _, duty in found.values()]
    ps = 1e12
    below = min(delay["below"] for delay in delays) * ps
    above = min(delay["above"] for delay in delays) * ps
    duty_below = min(duty["below"] for duty in duties) * ps
    duty_above = min(duty["above"] for duty in duties) * ps
    return {
        "delay_below_ps": below, "delay_above_ps": above, "delay_range_ps": min(below, above),
        "delay_step_max_ps": max(delay["step_max"] for delay in delays) * ps,
        "delay_step_mean_ps": max(delay["step_mean"] for delay in delays) * ps,
        "delay_fall_move_ps": max((delay["fall_move"] for delay in delays), key=abs) * ps,
        "duty_below_ps": duty_below, "duty_above_ps": duty_above,
        "duty_range_ps": min(duty_below, duty_above),
        "duty_step_ratio": max(duty["step_ratio"] for duty in duties),
        "duty_rise_move_ps": max((duty["rise_move"] for duty in duties), key=abs) * ps,
    }


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"trims: {error}", file=sys.stderr)
        sys.exit(1)
