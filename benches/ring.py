#!/usr/bin/env python3
"""Ring oscillator bench: settled tuning curve of every band and start-up phase order."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cinchquad import blocks  # noqa: E402
from cinchquad.measure import (MeasureError, frequency, overlap_min_pct,  # noqa: E402
                               phase_order_ok, rising_edges)
from cinchquad.spice import SimulationError, read_wrdata, run, workdir  # noqa: E402

CODES = blocks.CODES
POINTS = (("0p20", 0.20), ("0p325", 0.325), ("0p45", 0.45))
START_CODE = 7
# The bias starts the ring 4.8 ns after the ramp at ff_cold_slow_rc and 7.2 ns
# at ss_cold (design note on the corners' crossings); the order is read over
# the last START_CYCLES periods of ph0, after at least START_RUN_CYCLES.
START_STOP = 16e-9
START_CYCLES = 4
START_RUN_CYCLES = 8


def start_order_ok(time, phases, start):
    """True when the eight nodes rise in order, 45 degrees apart, after start.

    Every node is cut at the middle of its own swing, so the check does not
    depend on supply.
    """
    if len(phases) != 8:
        raise MeasureError("phase order needs eight nodes")
    inside = time >= start
    edges = []
    for wave in phases:
        level = 0.5 * (wave[inside].max() + wave[inside].min())
        edges.append(rising_edges(time[inside], wave[inside], level))
    return phase_order_ok(edges, 1.0 / frequency(edges[0]))


def start_window(time, ph0, cycles=START_CYCLES, run_cycles=START_RUN_CYCLES):
    """Start of the window that holds the last `cycles` periods of ph0.

    ph0 is cut at the middle of its swing over the run's second half. Fails
    when ph0 has not run `run_cycles` periods, so a ring that starts late or
    not at all is named rather than checked on a window without edges.
    """
    time = np.asarray(time, dtype=float)
    ph0 = np.asarray(ph0, dtype=float)
    late = time >= 0.5 * time[-1]
    level = 0.5 * (ph0[late].max() + ph0[late].min())
    edges = rising_edges(time, ph0, level)
    if edges.size < run_cycles + 1:
        raise MeasureError(f"the ring has not started: ph0 gave {edges.size} rising edges by "
                           f"{time[-1] * 1e9:.1f} ns, fewer than the {run_cycles + 1} needed")
    last = edges[-(cycles + 1):]
    return float(last[0] - 0.25 * np.diff(last).mean())


def band_summary(curves):
    """Range and least overlap from {code: [frequency at each control point]}."""
    if not curves:
        raise MeasureError("no band measured")
    codes = sorted(curves)
    bands = [(min(curves[c]), max(curves[c])) for c in codes]
    return {
        "f_low": min(low for low, _ in bands),
        "f_high": max(high for _, high in bands),
        "overlap_min_pct": overlap_min_pct(bands),
    }


def kvco(frequencies, voltages):
    """Slope of frequency against vctrl over the window, by least squares."""
    frequencies = np.asarray(frequencies, dtype=float)
    voltages = np.asarray(voltages, dtype=float)
    if frequencies.shape != voltages.shape or frequencies.size < 2:
        raise MeasureError("kvco needs matching frequencies and voltages, two or more")
    if not np.all(np.isfinite(frequencies)) or np.ptp(voltages) <= 0:
        raise MeasureError("kvco needs finite frequencies at distinct voltages")
    slope, _ = np.polyfit(voltages, frequencies, 1)
    return slope


def measure_start(directory):
    """Phase order after a supply ramp, with the bias starting from nothing."""
    name = "start"
    phases = tuple(f"ph{k}" for k in range(8))
    deck = blocks.ring_deck(START_CODE, POINTS[1][1], START_STOP, f"{name}.txt", ramp=True,
                            phases=phases)
    run(deck, directory, name)
    time, waves = read_wrdata(directory / f"{name}.txt", 8, START_STOP)
    return start_order_ok(time, waves, start_window(time, waves[0]))


def main():
    directory = workdir("ring")
    voltages = [v for _, v in POINTS]
    try:
        started = measure_start(directory)
        curves = {code: [f for _, f in blocks.band_curve(code, voltages, directory)]
                  for code in CODES}
        summary = band_summary(curves)
    except (SimulationError, MeasureError) as error:
        print(f"ring: {error}", file=sys.stderr)
        return 1

    for code in CODES:
        for (label, _), value in zip(POINTS, curves[code]):
            print(f"f_band{code}_{label}_ghz = {value / 1e9:.4f}")
        print(f"kvco_band{code}_ghz_per_v = {kvco(curves[code], voltages) / 1e9:.3f}")
    print(f"f_low_ghz = {summary['f_low'] / 1e9:.4f}")
    print(f"f_high_ghz = {summary['f_high'] / 1e9:.4f}")
    print(f"overlap_min_pct = {summary['overlap_min_pct']:.2f}")
    print(f"start_order_ok = {int(started)}")
    return 0 if started else 1


if __name__ == "__main__":
    sys.exit(main())
