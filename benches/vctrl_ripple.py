#!/usr/bin/env python3
"""Ring frequency with the pump's pulses on the loop filter against a clean vctrl, and the ring's lag."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cinchquad import blocks, corners, ipdeck, measure, spice  # noqa: E402

PERIOD = ipdeck.REF_PERIOD
RELEASE = 10e-9
FIRST_PULSE = RELEASE + 0.5e-9
WINDOW = (RELEASE + 4 * PERIOD, RELEASE + 10 * PERIOD)
STOP = WINDOW[1] + 0.5e-9
EDGE = 10e-12
KVCO_HALF_SPAN = 1e-3
STEP = 5e-3
# the step's own lag is read from a line fitted to the phase after it has settled
STEP_FIT_START = FIRST_PULSE + 15e-9
SAVES = ("v(clk0)", "v(vctrl)")

PULSE_WIDTHS = (20e-12, 40e-12, 60e-12, 120e-12)
PUMP_LEADS = (0.0, 60e-12)

# band, preset vctrl, pump charge gain and offset charge of the loop bench at 4.0 GHz
POINTS = {"tt": (2, 0.330, 83.5e-6, 0.136e-15), "ss_hot": (7, 0.325, 107.4e-6, 0.201e-15),
          "ff_cold": (0, 0.363, 75.0e-6, 0.098e-15)}


def ring_lines(band, preset):
    """Ring with its IP loads, the loop filter on vctrl, preset through the bench's 1 Ohm."""
    lines = [spice.corner_header(),
             spice.leaf_cells("ring_stage", "band_cell", "replica_bias", "qbuf", "tap_buffer",
                              "lpf", "pfd", "lock_sampler", "cp"),
             spice.levels("ring"), "Vdd vdd 0 {vdd}", "Vbench vbench 0 {vdd}",
             f"xring vctrl 0 {' '.join(ipdeck.bits(band, 4))} ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 ring",
             "xfilter vctrl 0 lpf", f"Vpreset preset 0 {preset}",
             f"Rpreset preset vctrl {ipdeck.PRESET_OHMS:g}"]
    lines += ipdeck.ring_loads()
    return lines


def sink(current, start):
    return [f"Isink vctrl 0 PWL(0 0 {start:.6e} 0 {start + EDGE:.6e} {current:.6e})"]


def pulse_drive(width, current):
    """A pulse of current for width (its charge over current) every period, and a matched sink."""
    return [f"Ipulse 0 vctrl PULSE(0 {current:.6e} {FIRST_PULSE:.6e} {EDGE:g} {EDGE:g} "
            f"{width - EDGE:.6e} {PERIOD:.6e})"] + sink(current * width / PERIOD, FIRST_PULSE)


def pump_drive(band, lead, charge):
    """The detector and pump on ref leading fb by lead, from 2 ns, with a sink of charge a period."""
    vdd = spice.corner_value("vdd", 0.7)
    edges = 2e-9 + PERIOD * np.arange(int(STOP / PERIOD) + 1)
    lines = ipdeck.reference_driver(edges, vdd)
    lines += [line.replace("ref", "fb") for line in ipdeck.reference_driver(edges + lead, vdd)]
    lines += ["Iref vdd iref 20u",
              "xpfd ref fb 0 up upb dn dnb vdd 0 pfd",
              "xsampler ref fb up dn phase_ok vdd 0 lock_sampler",
              f"xpump up upb dn dnb {' '.join(ipdeck.bits(band, 4))} iref 0 vctrl vdd 0 cp"]
    return lines + sink(charge / PERIOD, RELEASE)


def run(name, band, vctrl, drive=(), release=RELEASE, step=0.0):
    """One run from the preset; the window's clk0 frequency and mean vctrl, and the clk0 edges.

    A step moves the preset source at FIRST_PULSE, so it goes with release=None.
    """
    vdd = spice.corner_value("vdd", 0.7)
    preset = f"{vctrl:.6f}"
    if step:
        preset = (f"PWL(0 {vctrl:.6f} {FIRST_PULSE:.6e} {vctrl:.6f} {FIRST_PULSE + EDGE:.6e} "
                  f"{vctrl + step:.6f})")
    state = ipdeck.ring_start(vdd)
    state.update({"vctrl": vctrl, "xfilter.c1_top": vctrl})
    lines = [f"* vctrl ripple {name}"] + ring_lines(band, preset) + list(drive)
    lines += [".ic " + " ".join(f"v({node})={value:.6g}" for node, value in state.items()),
              ".option method=trap", f".tran {ipdeck.default_step()} {STOP:.6e} uic"]
    directory = spice.workdir("vctrl_ripple")
    spice.run("\n".join(lines + ipdeck.run_control(SAVES, release, f"{name}.dat")), directory,
              name)
    t, (clk0, vctrl_wave) = spice.read_wrdata(directory / f"{name}.dat", 2, STOP)
    edges = measure.rising_edges(t, clk0, 0.5 * vdd)
    return frequency(edges, *WINDOW), measure.window_mean(t, vctrl_wave, *WINDOW), edges


def frequency(edges, start, stop):
    """Mean frequency from start to stop, from the edge count interpolated at both ends."""
    if edges[0] >= start or edges[-1] <= stop:
        raise measure.MeasureError("clk0 has no edge before the window or none after it")
    count = np.arange(edges.size)
    return (np.interp(stop, edges, count) - np.interp(start, edges, count)) / (stop - start)


def mean_lag(edges, still, step):
    """Mean delay of the frequency's response to a vctrl step, and the settled change."""
    grid = np.arange(STEP_FIT_START, WINDOW[1], 25e-12)
    shift = (np.interp(grid, edges, np.arange(edges.size))
             - np.interp(grid, still, np.arange(still.size)))
    slope, intercept = np.polyfit(grid, shift, 1)
    return -intercept / slope - step, slope


def characterise(band, vctrl, icp, offset_charge):
    figures = {}
    base, _, _ = run("dc", band, vctrl)
    high, _, _ = run("dc_high", band, vctrl + KVCO_HALF_SPAN)
    low, _, _ = run("dc_low", band, vctrl - KVCO_HALF_SPAN)
    kvco = (high - low) / (2 * KVCO_HALF_SPAN)
    curvature = (high + low - 2 * base) / KVCO_HALF_SPAN ** 2
    figures.update(kvco_ghz_per_v=kvco / 1e9, curvature_ghz_per_v2=curvature / 2e9)
    r = blocks.loop_filter()["r"]

    def shift(label, value, mean):
        # frequency above the clean vctrl of the same mean, and the charge a period
        # that gives the same mean frequency through R
        offset = mean - vctrl
        extra = value - (base + kvco * offset + curvature / 2 * offset ** 2)
        figures[f"{label}_mean_mv"] = 1e3 * offset
        figures[f"{label}_shift_khz"] = extra / 1e3
        figures[f"{label}_charge_fc"] = 1e15 * extra * PERIOD / (r * kvco)

    for width in PULSE_WIDTHS:
        value, mean, _ = run(f"pulse{width * 1e12:.0f}", band, vctrl, pulse_drive(width, icp))
        shift(f"pulse{width * 1e12:.0f}ps", value, mean)
    for lead in PUMP_LEADS:
        value, mean, _ = run(f"pump{lead * 1e12:.0f}", band, vctrl,
                             pump_drive(band, lead, icp * lead + offset_charge))
        shift(f"pump{lead * 1e12:.0f}ps", value, mean)

    # steps through the preset, which stays closed
    _, _, still = run("held", band, vctrl, release=None)
    for sign, label in ((1, "up"), (-1, "down")):
        _, _, edges = run(f"step_{label}", band, vctrl, release=None, step=sign * STEP)
        lag, change = mean_lag(edges, still, FIRST_PULSE)
        figures[f"step_{label}_lag_ps"] = 1e12 * lag
        figures[f"step_{label}_kvco_ghz_per_v"] = change / (sign * STEP) / 1e9
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(POINTS), default="tt")
    args = parser.parse_args(argv)
    with corners.at_corner(args.corner, spice.ROOT / "build" / "runs" / "vctrl_ripple"):
        try:
            figures = characterise(*POINTS[args.corner])
        except (spice.SimulationError, measure.MeasureError) as error:
            print(f"{args.corner}: {error}", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{args.corner}.{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
