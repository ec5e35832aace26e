#!/usr/bin/env python3
"""Charge pump characterisation: held currents, charge against phase error, servo tracking."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))

from cinchquad import blocks, corners, pump  # noqa: E402
from cinchquad.blocks import PUMP_STEP, Wave, pump_deck  # noqa: E402
from cinchquad.measure import MeasureError  # noqa: E402
from cinchquad.spice import measures, run, workdir  # noqa: E402

CODES = (0, 7, 15)
VCTRL = (0.20, 0.325, 0.45)
PHASES_PS = (-50, -40, -30, -20, -10, -5, 0, 5, 10, 20, 30, 40, 50)
MISMATCH_LIMIT_PCT = 3.0
SPREAD_LIMIT_PCT = 4.0

PULSE = 40e-12
PERIOD = 4e-9
CYCLES_EACH = 3
WARMUP_CYCLES = 4


def in_units(result):
    return {"up_ua": result["up"] * 1e6, "dn_ua": result["down"] * 1e6,
            "mismatch_pct": result["mismatch_pct"], "track_mv": result["track_v"] * 1e3}


def pump_currents(net, sink, dummy, vctrl):
    """Up and down currents, their mismatch and the tracking error, from the held measures."""
    return in_units(blocks.pump_currents(net, sink, dummy, vctrl))


def held_currents(code, vctrl, directory):
    return in_units(blocks.held_pump(code, vctrl, directory))


def phase_label(phase):
    return f"m{-phase}" if phase < 0 else f"p{phase}"


def charge_curve(code, vctrl, directory):
    """Net charge into vctrl per reference cycle against phase error, from 40 ps pulses."""
    up, down = Wave(), Wave()
    start = 1e-9
    schedule = [0] * WARMUP_CYCLES
    for phase in PHASES_PS:
        schedule += [phase] * CYCLES_EACH
    windows = []
    for cycle, phase in enumerate(schedule):
        t0 = start + cycle * PERIOD
        lead, lag = (up, down) if phase >= 0 else (down, up)
        lead.set(t0, 1)
        lag.set(t0 + abs(phase) * 1e-12, 1)
        end = t0 + abs(phase) * 1e-12 + PULSE
        up.set(end, 0)
        down.set(end, 0)
        if cycle >= WARMUP_CYCLES and (cycle - WARMUP_CYCLES) % CYCLES_EACH == CYCLES_EACH - 1:
            windows.append((phase, t0 - PERIOD / 4, t0 + 3 * PERIOD / 4))
    stop = start + len(schedule) * PERIOD
    body = "\n".join(f".meas tran q_{phase_label(p)} integ i(Vctrl) from={a:.6g} to={b:.6g}"
                     for p, a, b in windows)
    text = pump_deck(f"cp charge against phase, code {code}", code, vctrl, up, down, stop, body,
                     PUMP_STEP)
    names = [f"q_{phase_label(p)}" for p in PHASES_PS]
    found = measures(run(text, directory, f"charge_c{code}"), names)
    return {p: found[f"q_{phase_label(p)}"] * 1e15 for p in PHASES_PS}


def held_figures(corner, held):
    """Figures of every held case, the worst mismatch and tracking error, and Icp at mid vctrl."""
    if not held:
        raise MeasureError("no held-current results")
    figures = {}
    for (code, vctrl), result in held.items():
        key = f"{corner}.c{code}.v{round(vctrl * 1000)}"
        for name in ("up_ua", "dn_ua", "mismatch_pct", "track_mv"):
            figures[f"{key}.{name}"] = result[name]
    figures[f"{corner}.mismatch_max_pct"] = max(abs(r["mismatch_pct"]) for r in held.values())
    figures[f"{corner}.track_max_mv"] = max(abs(r["track_mv"]) for r in held.values())
    for code in sorted({code for code, _ in held}):
        if (code, 0.325) not in held:
            raise MeasureError(f"code {code} has no result at vctrl 0.325 V")
        mid = held[code, 0.325]
        figures[f"{corner}.c{code}.icp_ua"] = (mid["up_ua"] + mid["dn_ua"]) / 2
    return figures


def charge_figures(charge):
    """Gain in uA, charge at zero error, static offset and nonlinearity of charge (fC) against phase (ps)."""
    phases = np.array(sorted(charge), dtype=float)
    values = np.array([charge[p] for p in sorted(charge)], dtype=float)
    if phases.size < 3 or 0 not in charge:
        raise MeasureError("the charge curve needs three phases or more, zero among them")
    if not np.all(np.isfinite(values)):
        raise MeasureError("the charge curve holds non-finite values")
    slope, offset = np.polyfit(phases, values, 1)
    span = np.max(values) - np.min(values)
    if slope == 0 or span == 0:
        raise MeasureError("the charge does not change with phase")
    residual = values - (slope * phases + offset)
    return {
        "charge_gain_ua": slope * 1e3,
        "charge_zero_fc": charge[0],
        "static_offset_ps": -charge[0] / slope,
        "charge_nonlinearity_pct": 100 * np.max(np.abs(residual)) / span,
    }


def characterise(corner):
    with corners.at_corner(corner, workdir("cp_char")) as directory:
        held = {(code, vctrl): held_currents(code, vctrl, directory)
                for code in CODES for vctrl in VCTRL}
        charge = charge_curve(7, 0.325, directory)
    figures = held_figures(corner, held)

    for phase in PHASES_PS:
        figures[f"{corner}.c7.charge_fc.{phase_label(phase)}"] = charge[phase]
    for name, value in charge_figures(charge).items():
        figures[f"{corner}.c7.{name}"] = value
    return figures


def spread_rows(corner, table):
    """Lines of the spread table, one a code and vctrl."""
    rows = [f"{'corner':8} {'code':>4} {'vctrl':>6} {'Icp uA':>8} {'mean':>8} {'sigma %':>8} "
            f"{'worst %':>8} {'track sd mV':>12} {'up/dn sd %':>11} {'up/dn worst %':>14}"]
    for (code, vctrl), entry in table.items():
        icp, track, updown = entry["icp"], entry["track_mv"], entry["mismatch_pct"]
        rows.append(f"{corner:8} {code:4d} {vctrl:6.3f} {icp['nominal'] * 1e6:8.2f} "
                    f"{icp['mean'] * 1e6:8.2f} {icp['sigma_pct']:8.2f} {icp['worst_pct']:+8.2f} "
                    f"{track['sigma']:12.2f} {updown['sigma']:11.2f} {updown['worst']:+14.2f}")
    return rows


def spread_figures(corner, table):
    figures = {}
    for name, (figure, key) in {"icp_sigma_max_pct": ("icp", "sigma_pct"),
                                "icp_worst_pct": ("icp", "worst_pct"),
                                "track_sigma_max_mv": ("track_mv", "sigma"),
                                "updown_sigma_max_pct": ("mismatch_pct", "sigma"),
                                "updown_worst_pct": ("mismatch_pct", "worst")}.items():
        figures[f"{corner}.seeds.{name}"] = pump.worst(table, figure, key)[1]
    return figures


def with_spread(seeds):
    """characterise, followed by the spread over seeds 1 to seeds at every code."""
    def run(corner):
        figures = characterise(corner)
        with corners.at_corner(corner, workdir("cp_char")) as directory:
            table = pump.spread(directory, range(1, seeds + 1))
        print("\n".join(spread_rows(corner, table)))
        figures[f"{corner}.seeds.count"] = seeds
        figures.update(spread_figures(corner, table))
        return figures
    return run


def mismatch(corner, figures):
    failed = []
    if figures[f"{corner}.mismatch_max_pct"] >= MISMATCH_LIMIT_PCT:
        failed.append(f"up/down mismatch above {MISMATCH_LIMIT_PCT} %")
    if figures.get(f"{corner}.seeds.icp_sigma_max_pct", 0) > SPREAD_LIMIT_PCT:
        failed.append(f"Icp spread above {SPREAD_LIMIT_PCT} % one sigma")
    if figures.get(f"{corner}.seeds.updown_sigma_max_pct", 0) >= MISMATCH_LIMIT_PCT:
        failed.append(f"up/down mismatch above {MISMATCH_LIMIT_PCT} % one sigma over seeds")
    return failed


def main(argv=None):
    parser = argparse.ArgumentParser(add_help=False)
    parser.add_argument("--seeds", type=int, default=0)
    args, rest = parser.parse_known_args(argv)
    if args.seeds == 1 or args.seeds < 0:
        parser.error("--seeds needs two seeds or more")
    run = with_spread(args.seeds) if args.seeds else characterise
    return corners.run_each(__doc__ + " Add --seeds N for the spread over seeds 1 to N.", run, rest,
                            mismatch, label=False)


if __name__ == "__main__":
    sys.exit(main())
