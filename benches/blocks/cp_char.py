#!/usr/bin/env python3
"""Charge pump characterisation: held currents, charge against phase error, servo tracking."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))

from cinchquad.measure import MeasureError  # noqa: E402
from cinchquad.spice import ROOT, SimulationError, measures, run, workdir  # noqa: E402

CORNERS = {
    "tt": ("7nm_TT.pm", 25, 0.70, 1.0),
    "ss_hot": ("7nm_SS.pm", 125, 0.665, 1.15),
    "ff_cold": ("7nm_FF.pm", -40, 0.735, 0.85),
}
CODES = (0, 7, 15)
VCTRL = (0.20, 0.325, 0.45)
PHASES_PS = (-50, -40, -30, -20, -10, -5, 0, 5, 10, 20, 30, 40, 50)
MISMATCH_LIMIT_PCT = 3.0

EDGE = 10e-12
PULSE = 40e-12
PERIOD = 4e-9
CYCLES_EACH = 3
WARMUP_CYCLES = 4

# held-current deck timing
BOTH_ON = (2e-9, 4e-9)
DOWN_ON = (10e-9, 12e-9)
HELD_STOP = 12e-9
WINDOW = (0.1e-9, 0.5e-9)


def header(corner):
    model, temp, vdd, scale = CORNERS[corner]
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    return "\n".join([f".include {pdk}/asap7/models/ngspice/{model}", f".temp {temp}",
                      f".param vdd={vdd}", f".param rscale={scale}", f".param cscale={scale}"])


def bits(code):
    return "\n".join(f"Vb{k} b{k} 0 {{{(code >> k) & 1}*vdd}}" for k in range(4))


class Wave:
    """Piecewise-linear logic waveform built from edges at their 50 % times."""

    def __init__(self, level=0):
        self.points = [(0.0, level)]

    def set(self, time, level):
        if level == self.points[-1][1]:
            return
        self.points.append((time - EDGE / 2, self.points[-1][1]))
        self.points.append((time + EDGE / 2, level))

    def source(self, name, node, invert=False):
        pairs = " ".join(f"{t:.6g} {{{1 - v if invert else v}*vdd}}" for t, v in self.points)
        return f"V{name} {node} 0 PWL({pairs})"


def switch_sources(up, down):
    return "\n".join([up.source("up", "up"), up.source("upb", "upb", invert=True),
                      down.source("dn", "dn"), down.source("dnb", "dnb", invert=True)])


# The nodesets and rshunt keep the operating point clear of a singular matrix at a
# BSIM-CMG thermal node, which run() would report as a failure.
def deck(title, corner, code, vctrl, up, down, stop, step, body):
    return f"""{title}
{header(corner)}
.include "{ROOT}/build/netlist/cp.sp"
.option method=trap rshunt=1e12
.nodeset v(iref)=0.3 v(xcp.dummy)={vctrl} v(xcp.source_gate)=0.38 v(xcp.tail)=0.1
Vdd vdd 0 {{vdd}}
Iref vdd iref 20u
Vctrl vctrl 0 {vctrl}
{bits(code)}
{switch_sources(up, down)}
Xcp up upb dn dnb b0 b1 b2 b3 iref vctrl vdd 0 cp
.save i(Vctrl) v(xcp.dummy)
.tran {step:g} {stop:g} 0 {step * 20:g}
{body}
.end
"""


def held_currents(corner, code, vctrl, directory):
    """Up and down currents into a held vctrl, and the servo's tracking error at rest.

    The servo sets the up source only while both sources steer into the dummy node, so
    Iup - Idn is taken with up and dn held together right after rest. The dummy node
    floats while they are held and the OTA slowly drifts, so the window is short.
    """
    up, down = Wave(), Wave()
    up.set(BOTH_ON[0], 1)
    down.set(BOTH_ON[0], 1)
    up.set(BOTH_ON[1], 0)
    down.set(BOTH_ON[1], 0)
    down.set(DOWN_ON[0], 1)
    down.set(DOWN_ON[1], 0)
    body = "\n".join([
        f".meas tran net avg i(Vctrl) from={BOTH_ON[0] + WINDOW[0]:g} to={BOTH_ON[0] + WINDOW[1]:g}",
        f".meas tran sink avg i(Vctrl) from={DOWN_ON[0] + WINDOW[0]:g} to={DOWN_ON[0] + WINDOW[1]:g}",
        f".meas tran dummy avg v(xcp.dummy) from={BOTH_ON[0] - 1e-9:g} to={BOTH_ON[0] - 0.1e-9:g}",
    ])
    name = f"held_c{code}_v{round(vctrl * 1000)}"
    text = deck(f"cp held currents, code {code}, vctrl {vctrl}", corner, code, vctrl,
                up, down, HELD_STOP, 1e-12, body)
    found = measures(run(text, directory, name), ["net", "sink", "dummy"])
    return pump_currents(found["net"], found["sink"], found["dummy"], vctrl)


def pump_currents(net, sink, dummy, vctrl):
    """Up and down currents, their mismatch and the tracking error, from the held measures."""
    # i(Vctrl) is positive for current the pump pushes into vctrl
    down_current = -sink
    up_current = down_current + net
    if not (up_current > 0 and down_current > 0):
        raise MeasureError(f"pump currents up {up_current:.3g} A and down {down_current:.3g} A "
                           "are not both positive")
    return {
        "up_ua": up_current * 1e6,
        "dn_ua": down_current * 1e6,
        "mismatch_pct": 200 * (up_current - down_current) / (up_current + down_current),
        "track_mv": (dummy - vctrl) * 1e3,
    }


def phase_label(phase):
    return f"m{-phase}" if phase < 0 else f"p{phase}"


def charge_curve(corner, code, vctrl, directory):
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
    text = deck(f"cp charge against phase, code {code}", corner, code, vctrl,
                up, down, stop, 1e-12, body)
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
    directory = workdir("cp_char") / corner
    directory.mkdir(parents=True, exist_ok=True)
    held = {(code, vctrl): held_currents(corner, code, vctrl, directory)
            for code in CODES for vctrl in VCTRL}
    figures = held_figures(corner, held)

    charge = charge_curve(corner, 7, 0.325, directory)
    for phase in PHASES_PS:
        figures[f"{corner}.c7.charge_fc.{phase_label(phase)}"] = charge[phase]
    for name, value in charge_figures(charge).items():
        figures[f"{corner}.c7.{name}"] = value
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", nargs="+", choices=list(CORNERS), default=list(CORNERS))
    args = parser.parse_args(argv)
    failed = False
    for corner in args.corner:
        try:
            figures = characterise(corner)
        except (SimulationError, MeasureError) as error:
            print(f"{corner}: {error}", file=sys.stderr)
            failed = True
            continue
        for name, value in figures.items():
            print(f"{name} = {value:.4g}")
        if figures[f"{corner}.mismatch_max_pct"] >= MISMATCH_LIMIT_PCT:
            print(f"{corner}: up/down mismatch above {MISMATCH_LIMIT_PCT} %", file=sys.stderr)
            failed = True
        sys.stdout.flush()
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
