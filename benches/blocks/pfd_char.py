#!/usr/bin/env python3
"""Characterise the PFD and the lock sampler over corners."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from cinchquad import spice  # noqa: E402
from cinchquad.measure import MeasureError, crossings, value_at  # noqa: E402

# model file, temperature, supply, rscale and cscale
CORNERS = {
    "tt": ("7nm_TT.pm", 25, 0.70, 1.00),
    "ss_hot": ("7nm_SS.pm", 125, 0.665, 1.15),
    "ff_cold": ("7nm_FF.pm", -40, 0.735, 0.85),
}
CROSSINGS = {
    "ss_cold": ("7nm_SS.pm", -40, 0.665, 1.15),
    "ff_hot_low": ("7nm_FF.pm", 125, 0.665, 0.85),
    "ss_hot_fast_rc": ("7nm_SS.pm", 125, 0.665, 0.85),
    "ff_cold_slow_rc": ("7nm_FF.pm", -40, 0.735, 1.15),
}

PERIOD = 4e-9
FIRST_EDGE = 1.5e-9
EDGE_TAU = 20e-12 / 1.386
LOAD_FF = 1.0
ROUTE_FF = 1.5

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

SAVED = ["ref", "fb", "up", "upb", "dn", "dnb", "phase_ok", "xs.ref_late", "xs.fb_late"]


def clock_source(delays):
    """Clock built of tanh edges, so the source sets no breakpoints."""
    terms = []
    for cycle, delay in enumerate(delays):
        rise = FIRST_EDGE + cycle * PERIOD + delay
        fall = rise + PERIOD / 2
        terms.append(f"tanh((time-{rise:.6e})/{EDGE_TAU:.3e})-tanh((time-{fall:.6e})/{EDGE_TAU:.3e})")
    return "{vdd/2}*(\n+ " + "\n+ +".join(terms) + ")"


def deck(corner, settings):
    models, temp, vdd, scale = settings
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    stop = FIRST_EDGE + (len(ERRORS_PS) - 0.5) * PERIOD
    ref_delays = [0.0] * len(ERRORS_PS)
    fb_delays = [e * 1e-12 for e in ERRORS_PS]
    return f"""* pfd and lock sampler characterisation, {corner}
.include {pdk}/asap7/models/ngspice/{models}
.temp {temp}
.param vdd={vdd} rscale={scale} cscale={scale}
.include {spice.ROOT}/build/netlist/pfd.sp
.include {spice.ROOT}/build/netlist/lock_sampler.sp
.option method=trap

* skip the operating point and ramp the supplies from zero, because its gmin
* stepping reports a singular matrix on the MOS capacitors
vdd vdd 0 pwl(0 0 100p {{vdd}})
vbench vbench 0 pwl(0 0 100p {{vdd}})
bref ref_source 0 v={clock_source(ref_delays)}
bfb fb_source 0 v={clock_source(fb_delays)}

* reference and feedback through a real inverter pair
Nref1p ref_mid ref_source vbench vbench pmos_lvt L=20n nfin=2
Nref1n ref_mid ref_source 0 0 nmos_lvt L=20n nfin=2
Nref2p ref ref_mid vbench vbench pmos_lvt L=20n nfin=2
Nref2n ref ref_mid 0 0 nmos_lvt L=20n nfin=2
Nfb1p fb_mid fb_source vbench vbench pmos_lvt L=20n nfin=2
Nfb1n fb_mid fb_source 0 0 nmos_lvt L=20n nfin=2
Nfb2p fb fb_mid vbench vbench pmos_lvt L=20n nfin=2
Nfb2n fb fb_mid 0 0 nmos_lvt L=20n nfin=2

* routing from the reference buffer and the divider
cref ref 0 {{{ROUTE_FF}f*cscale}}
cfb fb 0 {{{ROUTE_FF}f*cscale}}

xp ref fb up upb dn dnb vdd 0 pfd
xs ref fb up dn phase_ok vdd 0 lock_sampler

* pump switch gates and the logic input
cup up 0 {{{LOAD_FF}f*cscale}}
cupb upb 0 {{{LOAD_FF}f*cscale}}
cdn dn 0 {{{LOAD_FF}f*cscale}}
cdnb dnb 0 {{{LOAD_FF}f*cscale}}
cok phase_ok 0 {{0.5f*cscale}}

.save {" ".join(f"v({n})" for n in SAVED)} i(vdd)
* keep the maximum step at 2 ps, because ASAP7 runs stop with a time step too small at 5 ps
.tran 0.5p {stop:.6e} 0 2p uic
.meas tran supply_current avg i(vdd) from={FIRST_EDGE + PERIOD - 1e-9:.6e} to={stop:.6e}
.control
run
wrdata pfd_char.dat {" ".join(f"v({n})" for n in SAVED)}
.endc
.end
"""


def pulse(time, value, level, start, stop):
    """Rise and fall times of the one pulse that starts inside a window."""
    rise = only_edge(crossings(time, value, level), start, stop, "pulse start")
    falls = crossings(time, value, level, rising=False)
    falls = falls[falls > rise]
    if falls.size == 0 or falls[0] >= stop:
        raise MeasureError(f"pulse from {rise:.4e} does not end inside its cycle")
    return rise, falls[0]


def only_edge(edges, start, stop, what):
    inside = edges[(edges >= start) & (edges < stop)]
    if inside.size != 1:
        raise MeasureError(f"{what}: expected one edge in {start:.4e}..{stop:.4e}, found {inside.size}")
    return inside[0]


def analyse(time, waves, vdd):
    level = vdd / 2
    wave = dict(zip(SAVED, waves))
    falling = {name: crossings(time, wave[name], level, rising=False) for name in SAVED}
    rising = {name: crossings(time, wave[name], level) for name in SAVED}
    rows = []
    for cycle, nominal in enumerate(ERRORS_PS):
        if cycle == 0:
            continue
        centre = FIRST_EDGE + cycle * PERIOD
        start, stop = centre - 1.2e-9, centre + 1.8e-9
        ref_edge = only_edge(rising["ref"], start, stop, "ref")
        fb_edge = only_edge(rising["fb"], start, stop, "fb")
        up_on, up_off = pulse(time, wave["up"], level, start, stop)
        dn_on, dn_off = pulse(time, wave["dn"], level, start, stop)
        upb_on = only_edge(falling["upb"], start, stop, "upb")
        dnb_on = only_edge(falling["dnb"], start, stop, "dnb")
        upb_off = only_edge(rising["upb"], up_on, stop, "upb")
        dnb_off = only_edge(rising["dnb"], dn_on, stop, "dnb")
        ref_late = only_edge(rising["xs.ref_late"], ref_edge, stop, "ref_late")
        fb_late = only_edge(rising["xs.fb_late"], fb_edge, stop, "fb_late")

        # phase_ok read just before the next reference edge, long after both samples;
        # the record stops 2 ns after the last reference edge, so that cycle is read at the end
        probe = min(ref_edge + PERIOD - 0.3e-9, time[-1])
        if probe < max(ref_edge, fb_edge) + 1e-9:
            raise MeasureError(f"the record ends before phase_ok settles after {ref_edge:.4e}")
        window = (time >= centre - 1e-9) & (time < centre + PERIOD - 1e-9)
        rows.append({
            "nominal": nominal * 1e-12,
            "error": fb_edge - ref_edge,
            "up": up_off - up_on,
            "dn": dn_off - dn_on,
            "skew": max(abs(upb_on - up_on), abs(upb_off - up_off),
                        abs(dnb_on - dn_on), abs(dnb_off - dn_off)),
            "delays": (ref_late - ref_edge, fb_late - fb_edge),
            "ok": value_at(time, wave["phase_ok"], probe) > level,
            "ok_min": float(np.min(wave["phase_ok"][window])),
        })
    edge_20 = crossings(time, wave["ref"], 0.2 * vdd)[-len(rows):]
    edge_80 = crossings(time, wave["ref"], 0.8 * vdd)[-len(rows):]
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


def run_corner(corner, settings, directory):
    name = f"pfd_char_{corner}"
    path = Path(directory) / corner
    path.mkdir(parents=True, exist_ok=True)
    log = spice.run(deck(corner, settings), path, name)
    current = spice.measures(log, ["supply_current"])["supply_current"]
    time, waves = spice.read_wrdata(path / "pfd_char.dat", len(SAVED))
    rows, input_edge = analyse(time, waves, settings[2])
    return rows, figures(rows, input_edge, settings[2], current)


def main(argv=None):
    every = {**CORNERS, **CROSSINGS}
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", choices=sorted(every))
    parser.add_argument("--crossings", action="store_true", help="add the crossed corners")
    parser.add_argument("--table", action="store_true", help="print every cycle too")
    args = parser.parse_args(argv)
    chosen = args.corner or list(CORNERS)
    if args.crossings:
        chosen += [c for c in CROSSINGS if c not in chosen]

    directory = spice.workdir("pfd")
    failed = []
    for corner in chosen:
        try:
            rows, values = run_corner(corner, every[corner], directory)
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
