#!/usr/bin/env python3
"""Characterise the PFD and the lock sampler over corners."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from cinchquad import blocks, corners, spice  # noqa: E402
from cinchquad.blocks import only_edge, pulse  # noqa: E402,F401
from cinchquad.measure import MeasureError, crossings, window_mean  # noqa: E402

PERIOD = blocks.REF_PERIOD
FIRST_EDGE = blocks.PFD_FIRST_EDGE
SAVED = list(blocks.PFD_SAVED)

# fb edge minus ref edge of each cycle, in ps; the first cycle only settles the flip-flops
SWEEP_PS = [-100, -75, -50, -25, -10, -5, -2, 0, 2, 5, 10, 25, 50, 75, 100]
SAMPLER_PS = [300, 0, -300, 100, 0, -100]
ERRORS_PS = [0] + SWEEP_PS + SAMPLER_PS

# clear high over the first cycles, whatever the phase, then low from the middle of a low phase
CLEAR_ERRORS_PS = [0, 300, -300, 100, -100, 0, 0, 50, -50, 0]
CLEAR_CYCLES = 5
CLEAR_FALL = FIRST_EDGE + (CLEAR_CYCLES - 1) * PERIOD + 0.75 * PERIOD
CLEAR_SAVED = ["ref", "fb", "clear", "up", "upb", "dn", "dnb"]
CLEAR_EDGE = 15e-12
CLEAR_LEAK_PCT = 10

# fb 5 % fast on one copy and 5 % slow on the other, over 20 reference cycles (about one beat)
OFFSET = 0.05
BEAT_START = 2e-9
BEAT = PERIOD / OFFSET
BEAT_SAVED = ["up_fast", "dn_fast", "up_slow", "dn_slow"]
BEAT_LIMIT = 0.25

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


def clear_deck(data_file):
    """The PFD's own deck with clear from a PWL source through an inverter pair, high until CLEAR_FALL."""
    deck = blocks.pfd_deck(CLEAR_ERRORS_PS, data_file)
    deck = deck.replace("xp ref fb 0 up upb dn dnb vdd 0 pfd", "xp ref fb clear up upb dn dnb vdd 0 pfd")
    driver = "\n".join([
        f"Vclear clear_source 0 PWL(0 {{vdd}} {CLEAR_FALL - CLEAR_EDGE / 2:.6e} {{vdd}} "
        f"{CLEAR_FALL + CLEAR_EDGE / 2:.6e} 0)",
        "Nclear1p clear_middle clear_source vbench vbench pmos_lvt L=20n nfin=2",
        "Nclear1n clear_middle clear_source 0 0 nmos_lvt L=20n nfin=2",
        "Nclear2p clear clear_middle vbench vbench pmos_lvt L=20n nfin=2",
        "Nclear2n clear clear_middle 0 0 nmos_lvt L=20n nfin=2"])
    vectors = " ".join(f"v({name})" for name in CLEAR_SAVED)
    deck = deck.replace("\nxp ref fb clear", f"\n{driver}\nxp ref fb clear", 1)
    deck = deck.replace("wrdata " + data_file + " " + " ".join(f"v({n})" for n in SAVED),
                        f"wrdata {data_file} {vectors}")
    return deck.replace(".save " + " ".join(f"v({n})" for n in SAVED), f".save {vectors}")


def clear_figures(time, waves, vdd, errors_ps=CLEAR_ERRORS_PS, cycles=CLEAR_CYCLES, fall=CLEAR_FALL):
    """Outputs while clear is high, and the pulses of the cycles after it falls.

    While clear holds both flip-flops, up and dn must stay low and upb and dnb high. After the fall,
    each cycle's up and dn pulses are measured as in the sweep.
    """
    if len(waves) != len(CLEAR_SAVED):
        raise MeasureError(f"expected {len(CLEAR_SAVED)} waves, got {len(waves)}")
    wave = dict(zip(CLEAR_SAVED, waves))
    level = vdd / 2
    clear_falls = crossings(time, wave["clear"], level, rising=False)
    if clear_falls.size != 1 or abs(clear_falls[0] - fall) > 0.2e-9:
        raise MeasureError(f"clear falls {clear_falls.size} times, once near {fall:.4e} s expected")
    held = (time >= FIRST_EDGE - 1e-9) & (time < clear_falls[0])
    if time[-1] < FIRST_EDGE + (len(errors_ps) - 1) * PERIOD + 1e-9 or not np.any(held):
        raise MeasureError("the record does not cover every cycle")
    figures = {
        "cleared_up_max_pct": 100 * float(np.max(wave["up"][held])) / vdd,
        "cleared_dn_max_pct": 100 * float(np.max(wave["dn"][held])) / vdd,
        "cleared_upb_min_pct": 100 * float(np.min(wave["upb"][held])) / vdd,
        "cleared_dnb_min_pct": 100 * float(np.min(wave["dnb"][held])) / vdd,
    }

    widths, residuals = [], []
    rising_ref = crossings(time, wave["ref"], level)
    rising_fb = crossings(time, wave["fb"], level)
    for cycle in range(cycles, len(errors_ps)):
        centre = FIRST_EDGE + cycle * PERIOD
        start, stop = centre - 1.2e-9, centre + 1.8e-9
        error = (only_edge(rising_fb, start, stop, "fb") - only_edge(rising_ref, start, stop, "ref"))
        up_on, up_off = pulse(time, wave["up"], level, start, stop)
        dn_on, dn_off = pulse(time, wave["dn"], level, start, stop)
        if errors_ps[cycle] == 0:
            widths += [up_off - up_on, dn_off - dn_on]
        residuals.append((up_off - up_on) - (dn_off - dn_on) - error)
    if not widths:
        raise MeasureError("no zero-error cycle after clear falls")
    figures["released_width_min_ps"] = 1e12 * min(widths)
    figures["released_width_max_ps"] = 1e12 * max(widths)
    figures["released_error_max_ps"] = 1e12 * max(abs(r) for r in residuals)
    return figures


def clear_failures(values):
    found = []
    if max(values["cleared_up_max_pct"], values["cleared_dn_max_pct"]) > CLEAR_LEAK_PCT:
        found.append("up or dn rises while clear is high")
    if min(values["cleared_upb_min_pct"], values["cleared_dnb_min_pct"]) < 100 - CLEAR_LEAK_PCT:
        found.append("upb or dnb falls while clear is high")
    low, high = LIMITS["reset_width_ps"]
    if values["released_width_min_ps"] < low or values["released_width_max_ps"] > high:
        found.append(f"reset width after clear falls outside {low} to {high} ps")
    if values["released_error_max_ps"] > LIMITS["nonlinearity_ps"]:
        found.append("up-minus-dn off the phase error after clear falls")
    return found


def run_clear(corner, directory):
    with corners.at_corner(corner, directory) as path:
        spice.run(clear_deck("pfd_clear.dat"), path, "pfd_clear")
        time, waves = spice.read_wrdata(Path(path) / "pfd_clear.dat", len(CLEAR_SAVED))
        vdd = spice.corner_value("vdd", 0.7)
    return clear_figures(time, waves, vdd)


def sine_clock(name, period):
    """A clock from the tanh of a sine through an inverter pair, low before BEAT_START.

    A sine sets no breakpoints, and a clock of its own period needs no term a cycle.
    """
    sharpness = 1.386 * period / (2 * np.pi * 20e-12)
    return [f"B{name} {name}_source 0 v={{vdd/2}}*(1+tanh({sharpness:.4g}*sin(6.283185307*"
            f"(time-{BEAT_START:.6e})/{period:.6e})))*0.5*(1+tanh((time-"
            f"{BEAT_START - period / 4:.6e})/10p))",
            f"N{name}1p {name}_middle {name}_source vbench vbench pmos_lvt L=20n nfin=2",
            f"N{name}1n {name}_middle {name}_source 0 0 nmos_lvt L=20n nfin=2",
            f"N{name}2p {name} {name}_middle vbench vbench pmos_lvt L=20n nfin=2",
            f"N{name}2n {name} {name}_middle 0 0 nmos_lvt L=20n nfin=2",
            f"c{name} {name} 0 {{{blocks.PFD_ROUTE_FF}f*cscale}}"]


def beat_deck(data_file):
    """Two PFDs on one ref, one with fb 5 % fast and one with fb 5 % slow, over a whole beat."""
    stop = BEAT_START + BEAT + PERIOD
    lines = ["* pfd over a beat of ref and a fb 5 % off", spice.corner_header(), spice.leaf_cells("pfd"),
             ".option method=trap",
             "vdd vdd 0 pwl(0 0 100p {vdd})", "vbench vbench 0 pwl(0 0 100p {vdd})"]
    lines += sine_clock("ref", PERIOD) + sine_clock("fast", PERIOD * (1 - OFFSET))
    lines += sine_clock("slow", PERIOD * (1 + OFFSET))
    for name in ("fast", "slow"):
        lines += [f"xp_{name} ref {name} 0 up_{name} upb_{name} dn_{name} dnb_{name} vdd 0 pfd"]
        lines += [f"c{node}_{name} {node}_{name} 0 {{{blocks.PFD_LOAD_FF}f*cscale}}"
                  for node in ("up", "upb", "dn", "dnb")]
    vectors = " ".join(f"v({name})" for name in BEAT_SAVED)
    lines += [f".save {vectors}", f".tran 0.5p {stop:.6e} 0 2p uic", ".control", "run",
              f"wrdata {data_file} {vectors}", ".endc", ".end", ""]
    return "\n".join(lines)


def beat_figures(time, waves, vdd, start=BEAT_START, beat=BEAT):
    """Mean of up minus dn, as a fraction of the time, over one beat for fb fast and for fb slow.

    A detector that tells frequency keeps dn on longer and longer while fb gains on ref, so the mean
    is near -0.5 with fb fast and +0.5 with fb slow. A phase detector that wraps every half period
    gives a mean near zero.
    """
    if len(waves) != len(BEAT_SAVED):
        raise MeasureError(f"expected {len(BEAT_SAVED)} waves, got {len(waves)}")
    wave = dict(zip(BEAT_SAVED, waves))
    figures = {}
    for name in ("fast", "slow"):
        difference = (wave[f"up_{name}"] > vdd / 2).astype(float) - (wave[f"dn_{name}"] > vdd / 2)
        figures[f"beat_fb_{name}_mean"] = window_mean(time, difference, start, start + beat)
    return figures


def beat_failures(values):
    found = []
    if values["beat_fb_fast_mean"] > -BEAT_LIMIT:
        found.append("fb fast does not give mostly dn over a beat")
    if values["beat_fb_slow_mean"] < BEAT_LIMIT:
        found.append("fb slow does not give mostly up over a beat")
    return found


def run_beat(corner, directory):
    with corners.at_corner(corner, directory) as path:
        spice.run(beat_deck("pfd_beat.dat"), path, "pfd_beat")
        time, waves = spice.read_wrdata(Path(path) / "pfd_beat.dat", len(BEAT_SAVED))
        vdd = spice.corner_value("vdd", 0.7)
    return beat_figures(time, waves, vdd)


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

        try:
            cleared = run_clear(corner, directory)
        except (spice.SimulationError, MeasureError) as error:
            print(f"{corner}: clear: {error}", file=sys.stderr)
            failed.append(f"{corner}: no result with clear")
            continue
        for key, value in cleared.items():
            print(f"{corner}.{key} = {value:.4g}")
        failed += [f"{corner}: {text}" for text in clear_failures(cleared)]

        try:
            beat = run_beat(corner, directory)
        except (spice.SimulationError, MeasureError) as error:
            print(f"{corner}: beat: {error}", file=sys.stderr)
            failed.append(f"{corner}: no result over a beat")
            continue
        for key, value in beat.items():
            print(f"{corner}.{key} = {value:.4g}")
        failed += [f"{corner}: {text}" for text in beat_failures(beat)]

    for text in failed:
        print(f"fail: {text}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
