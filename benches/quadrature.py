#!/usr/bin/env python3
"""Quadrature bench before trim: clk0 to clk270 spacings and duty under fixed-seed mismatch."""

import argparse
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cinchquad import blocks, ipdeck, measure, openloop, spice  # noqa: E402

TARGETS = (3.0e9, 4.0e9)
SEEDS = (1, 2, 3, 4)
CYCLES = 8
CLOCKS = ipdeck.CLOCKS
SAVES = tuple(f"v({clock})" for clock in CLOCKS)
SPACINGS = ("0_90", "90_180", "180_270", "270_0")
STEP = openloop.STEP

# The start state holds the bias at its operating point without mismatch, and
# the bias inside the mismatched ring draws other offsets, so the run waits
# well past the open-loop lead before it measures.
LEAD = 10e-9
# seed 1 at the 3.0 GHz point at ff_cold_slow_rc still drifted 2.4 % across its cycles after LEAD
LONG_LEAD = 30e-9

# The search's window is 10 cycles of its target, so the low end of a band's
# curve for 3 GHz (2.44 GHz at ff_cold) still gives five edges, which 2 ns did not.
SEARCH_CYCLES = 10

# Mismatch moves the ring's frequency at a fixed band and vctrl by tens of
# percent (seed 1 runs 3.0 GHz's point at 1.91 GHz at ff_cold), so every run is long
# enough for CYCLES cycles at this fraction of its target.
SLOWEST = 0.6


def label(target):
    return f"{target / 1e9:g}ghz".replace(".", "g")


def phase_figures(times, waves, level, start, cycles=CYCLES):
    """Spacings, duties and clk0 frequency over `cycles` clk0 cycles from the first clk0 edge after start.

    waves are clk0, clk90, clk180 and clk270. The spacings (degrees) run
    clk0 to clk90, clk90 to clk180, clk180 to clk270 and clk270 to the next
    clk0, each averaged over the cycles. The duty (%) of each clock is its high
    time at level over its own period, over its own first `cycles` cycles from start.
    """
    if len(waves) != len(CLOCKS):
        raise measure.MeasureError(f"expected {len(CLOCKS)} clocks, got {len(waves)}")
    rising = [measure.rising_edges(times, wave, level) for wave in waves]
    falling = [measure.falling_edges(times, wave, level) for wave in waves]

    windows = []
    for clock, edges in zip(CLOCKS, rising):
        edges = edges[edges >= start][:cycles + 1]
        if edges.size < cycles + 1:
            raise measure.MeasureError(f"{clock} has {edges.size} rising edges after "
                                       f"{start:.3e} s, {cycles + 1} are needed")
        windows.append(edges)

    spacing = measure.spacing_errors_deg(windows[0], *rising[1:]).signed + 90.0
    duty = np.array([measure.duty_pct(edges, fall) for edges, fall in zip(windows, falling)])
    frequency = cycles / (windows[0][-1] - windows[0][0])
    return spacing, duty, frequency


def stop_time(target, lead=LEAD):
    return lead + (CYCLES + 2) / (SLOWEST * target)


def seed_deck(point, seed, step, name, lead=LEAD):
    """The ring deck at the point's band and vctrl with the seed's mismatch, saving every clock.

    Seed None gives the deck without mismatch.
    """
    title = f"quadrature before trim, {point['target'] / 1e9:g} GHz, seed {seed}"
    deck = ipdeck.ring_deck(title, point["band"], point["vctrl"], stop_time(point["target"], lead),
                            f"{name}.dat", tstep=step, bias=point["bias"], saves=SAVES)
    return deck if seed is None else spice.with_mismatch(deck, seed)


def run_seed(directory, point, seed, step, name):
    """One mismatched ring deck: spacings, duties and clk0 frequency.

    A run whose clk0 has not settled over the measured cycles is run again
    with LONG_LEAD before them, and fails if it still drifts.
    """
    try:
        return run_seed_after(directory, point, seed, step, name, LEAD)
    except blocks.NotSettled as error:
        print(f"note: {name} {error} after {LEAD * 1e9:g} ns, rerun with {LONG_LEAD * 1e9:g} ns")
    return run_seed_after(directory, point, seed, step, name, LONG_LEAD)


def run_seed_after(directory, point, seed, step, name, lead):
    vdd = spice.corner_value("vdd", 0.7)
    try:
        spice.run(seed_deck(point, seed, step, name, lead), directory, name)
    except spice.SimulationError as error:
        if "Timestep too small" not in str(error):
            raise
        print(f"note: {name} stopped on a collapsed time step at {step}, rerun at 1 ps")
        spice.run(seed_deck(point, seed, "1p", name, lead), directory, name)
    t, waves = spice.read_wrdata(directory / f"{name}.dat", len(SAVES),
                                stop_time(point["target"], lead))

    spacing, duty, frequency = phase_figures(t, waves, 0.5 * vdd, lead)
    # the settled check covers the measured cycles and a quarter period past them
    blocks.settled_frequency(t, waves[0], np.full_like(waves[0], 0.5 * vdd), lead,
                             lead + (CYCLES + 1.25) / frequency)
    return spacing, duty, frequency


def operating_point(directory, target, band=None, vctrl=None):
    """Band and vctrl for target from the ring deck without mismatch, and the bias start state."""
    tag = label(target)
    if band is None:
        window = max(openloop.WINDOW, SEARCH_CYCLES / target)
        chosen = openloop.ring_preset(directory, target, prefix=f"{tag}_", window=window)
        band, vctrl = chosen["band"], chosen["vctrl"]
    bias = ipdeck.bias_state(directory, vctrl, f"{tag}_bias")
    return {"target": target, "band": band, "vctrl": vctrl, "bias": bias}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--target-ghz", type=float, nargs="+", help="frequencies, default 3.0 and 4.0")
    parser.add_argument("--seed", type=int, nargs="+", help="seeds, default 1 to 4")
    parser.add_argument("--band", type=int, help="band, skipping the search (one target only)")
    parser.add_argument("--vctrl", type=float, help="vctrl with --band")
    parser.add_argument("--step-ps", type=float, help="maximum step of the seed runs")
    args = parser.parse_args(argv)
    targets = tuple(1e9 * value for value in args.target_ghz) if args.target_ghz else TARGETS
    seeds = tuple(args.seed) if args.seed else SEEDS
    if (args.band is None) != (args.vctrl is None) or (args.band is not None and len(targets) != 1):
        parser.error("--band and --vctrl go together, with one target")
    step = f"{args.step_ps:g}p" if args.step_ps else STEP

    began = time.time()
    directory = spice.workdir("quadrature")
    print(f"note: seeds {', '.join(str(seed) for seed in seeds)}, trims at mid code, "
          f"{CYCLES} cycles from {LEAD * 1e9:g} ns, step {step}")
    errors, duties = [], []
    for target in targets:
        tag = label(target)
        point = operating_point(directory, target, args.band, args.vctrl)
        print(f"band_{tag} = {point['band']}")
        print(f"vctrl_{tag} = {point['vctrl']:.6f}")
        sys.stdout.flush()

        # without mismatch first, for the systematic part, which the worst figures leave out
        for seed in (None,) + seeds:
            name = f"{tag}_" + ("nominal" if seed is None else f"seed{seed}")
            where = f"{target / 1e9:g} GHz, seed {seed}"
            spacing, duty, frequency = run_seed(directory, point, seed, step, name)
            print(f"frequency_{name}_ghz = {frequency / 1e9:.5f}")
            for pair, value in zip(SPACINGS, spacing):
                print(f"spacing_{name}_{pair}_deg = {value:.3f}")
                if seed is not None:
                    errors.append((abs(value - 90.0), f"{where}, {pair}"))
            for clock, value in zip(CLOCKS, duty):
                print(f"duty_{name}_{clock}_pct = {value:.3f}")
                if seed is not None:
                    duties.append((value, f"{where}, {clock}"))
            sys.stdout.flush()

    worst = max(errors)
    low, high = min(duties), max(duties)
    print(f"note: worst spacing at {worst[1]}, least duty at {low[1]}, greatest at {high[1]}")
    print(f"error_before_deg = {worst[0]:.3f}")
    print(f"duty_min_pct = {low[0]:.3f}")
    print(f"duty_max_pct = {high[0]:.3f}")
    print(f"quadrature_minutes = {(time.time() - began) / 60:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"quadrature: {error}", file=sys.stderr)
        sys.exit(1)
