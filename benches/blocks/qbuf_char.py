#!/usr/bin/env python3
"""Delay trim, duty trim and power of the quadrature buffer."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from cinchquad import corners, spice  # noqa: E402
from cinchquad.measure import MeasureError, crossings  # noqa: E402

LOAD_FF = 20
DELAY_MID = 128
DELAY_TOP = 255
CARRIES = (1, 2, 4, 8, 16, 32, 64, 128)
DUTY_MID = 4
CYCLES = 6
STEP_LIMIT = 0.25e-12
DUTY_RATIO = 2.0
SETTLE_CYCLES = 3


def header(corner):
    """Corner lines of a deck; the corner itself is set by corners.at_corner."""
    return spice.corner_header()


def code_pins(delay, duty):
    bits = [(delay >> k) & 1 for k in range(8)] + [(duty >> k) & 1 for k in range(3)]
    return " ".join("hi" if bit else "lo" for bit in bits)


def deck(corner, frequency, codes):
    period = 1 / frequency
    lines = ["* qbuf characterisation", header(corner), spice.leaf_cells("qbuf", "tap_buffer"),
             "Vsupply vdd 0 {vdd}", "Vhigh hi 0 {vdd}", "Vlow lo 0 0",
             f"Vclock clock 0 pulse(0 {{vdd}} 0 15p 15p {period / 2 - 15e-12:.4g} {period:.4g})"]

    # one driver, buffer and load for each code
    saves = []
    for i, (delay, duty) in enumerate(codes):
        lines.append(f"Vmeter{i} vdd vdd{i} 0")
        lines.append(f"Xdriver{i} clock in{i} vdd 0 tap_buffer")
        lines.append(f"Xbuffer{i} in{i} out{i} {code_pins(delay, duty)} vdd{i} 0 qbuf")
        lines.append(f"Cload{i} out{i} 0 {LOAD_FF}f")
        saves += [f"v(in{i})", f"v(out{i})"]

    stop = CYCLES * period
    # Start from zero without an operating point, which pivots on the near-zero
    # conductances of idle trim nodes and duty legs and fails with many buffers.
    lines += [".option method=trap", f".save {' '.join(saves)} i(vmeter0)",
              f".tran 0.5p {stop:.4g} 0 1p uic",
              ".control", "run",
              f"wrdata waves.txt {' '.join(saves)}",
              f"meas tran supply_current avg i(vmeter0) from={SETTLE_CYCLES * period:.4g} to={stop:.4g}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def edge_delays(time, source, output, level, start):
    """Mean delay of out rising and out falling after the input's opposite edges."""
    result = []
    for in_rising in (False, True):
        ins = crossings(time, source, level, rising=in_rising)
        outs = crossings(time, output, level, rising=not in_rising)
        ins = ins[ins > start]
        delays = [outs[outs > t][0] - t for t in ins if np.any(outs > t)]
        if len(delays) < 2:
            raise MeasureError("too few edges to measure a delay")
        if max(delays) >= np.median(np.diff(ins)):
            raise MeasureError("an output edge is missing, a delay reaches a whole period")
        result.append(float(np.mean(delays)))
    return result


def failures(tag, rise, fall):
    """Delay trim steps outside (0, STEP_LIMIT], a duty trim that does not rise with its code,
    and duty steps more than DUTY_RATIO apart."""
    found = []
    carries = [rise[(c, DUTY_MID)] - rise[(c - 1, DUTY_MID)] for c in CARRIES]
    full = rise[(DELAY_TOP, DUTY_MID)] - rise[(0, DUTY_MID)]
    if max(carries) > STEP_LIMIT or min(carries) <= 0 or full <= 0:
        found.append(f"{tag}: delay trim step outside (0, {STEP_LIMIT * 1e12:g}] ps")
    duty_steps = np.diff([fall[(DELAY_MID, d)] - rise[(DELAY_MID, d)] for d in range(8)])
    if not all(duty_steps > 0):
        found.append(f"{tag}: duty trim is not monotonic")
    elif duty_steps.max() > DUTY_RATIO * duty_steps.min():
        found.append(f"{tag}: duty steps differ by more than {DUTY_RATIO:g} times")
    return found


def finish(name, main):
    """Run main, report its failures and exit 1 on any failure or error."""
    try:
        found = main()
    except (spice.SimulationError, MeasureError, ValueError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
    for failure in found:
        print(f"{name}: failed: {failure}", file=sys.stderr)
    sys.exit(1 if found else 0)


def characterise(corner, frequency, codes, name):
    directory = spice.workdir("qbuf_char")
    text = deck(corner, frequency, codes)
    log = spice.run(text, directory, name)
    current = spice.measures(log, ["supply_current"])["supply_current"]
    time, waves = spice.read_wrdata(directory / "waves.txt", 2 * len(codes), spice.tran_stop(text))
    vdd = spice.corner_value("vdd", 0.7)
    start = SETTLE_CYCLES / frequency
    delays = [edge_delays(time, waves[2 * i], waves[2 * i + 1], vdd / 2, start)
              for i in range(len(codes))]
    return delays, current * vdd


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=list(corners.corners()), default="tt")
    parser.add_argument("--frequencies", default="3e9,4e9")
    args = parser.parse_args()
    with corners.at_corner(args.corner, spice.workdir("qbuf_char")):
        return measure(args)


def measure(args):

    delay_codes = sorted({0, DELAY_TOP, DELAY_MID + 1} | {c for k in CARRIES for c in (k - 1, k)})
    duty_codes = list(range(8))
    codes = [(d, DUTY_MID) for d in delay_codes] + [(DELAY_MID, d) for d in duty_codes if d != DUTY_MID]

    found = []
    for frequency in [float(f) for f in args.frequencies.split(",")]:
        tag = f"{frequency / 1e9:g}ghz"
        delays, power = characterise(args.corner, frequency, codes, f"qbuf_{args.corner}_{tag}")
        rise = {code: delays[i][0] for i, code in enumerate(codes)}
        fall = {code: delays[i][1] for i, code in enumerate(codes)}
        mid = (DELAY_MID, DUTY_MID)
        period = 1 / frequency

        # delay trim, rising edge at the output
        steps = [rise[(c, DUTY_MID)] - rise[(0, DUTY_MID)] for c in CARRIES]
        full = rise[(DELAY_TOP, DUTY_MID)] - rise[(0, DUTY_MID)]
        weights = [s / 2 ** k for k, s in enumerate(steps)]
        print(f"qbuf.{tag}.delay_rise_ps = {rise[mid] * 1e12:.3f}")
        print(f"qbuf.{tag}.delay_fall_ps = {fall[mid] * 1e12:.3f}")
        print(f"qbuf.{tag}.trim_range_ps = {full * 1e12:.3f}")
        print(f"qbuf.{tag}.trim_below_mid_ps = {(rise[mid] - rise[(0, DUTY_MID)]) * 1e12:.3f}")
        print(f"qbuf.{tag}.trim_above_mid_ps = {(rise[(DELAY_TOP, DUTY_MID)] - rise[mid]) * 1e12:.3f}")
        print(f"qbuf.{tag}.trim_step_mean_ps = {full / DELAY_TOP * 1e12:.4f}")
        print(f"qbuf.{tag}.trim_step_mid_ps = "
              f"{(rise[(DELAY_MID + 1, DUTY_MID)] - rise[(DELAY_MID - 1, DUTY_MID)]) / 2 * 1e12:.4f}")
        for c in CARRIES[2:]:
            print(f"qbuf.{tag}.trim_step_{c}_ps = {(rise[(c, DUTY_MID)] - rise[(c - 1, DUTY_MID)]) * 1e12:.4f}")
        for k, w in enumerate(weights):
            print(f"qbuf.{tag}.bit{k}_per_lsb_ps = {w * 1e12:.4f}")
        print(f"qbuf.{tag}.trim_range_deg = {full / period * 360:.3f}")
        fall_shift = (fall[(DELAY_TOP, DUTY_MID)] - fall[(0, DUTY_MID)]) - full
        print(f"qbuf.{tag}.trim_duty_shift_ps = {fall_shift * 1e12:.3f}")

        # duty trim, falling edge against rising edge
        for d in duty_codes:
            code = (DELAY_MID, d)
            print(f"qbuf.{tag}.duty{d}_fall_shift_ps = {(fall[code] - fall[mid]) * 1e12:.3f}")
            print(f"qbuf.{tag}.duty{d}_rise_shift_ps = {(rise[code] - rise[mid]) * 1e12:.3f}")
        low = (fall[(DELAY_MID, 0)] - rise[(DELAY_MID, 0)]) - (fall[mid] - rise[mid])
        high = (fall[(DELAY_MID, 7)] - rise[(DELAY_MID, 7)]) - (fall[mid] - rise[mid])
        print(f"qbuf.{tag}.duty_low_pct = {low / period * 100:.3f}")
        print(f"qbuf.{tag}.duty_high_pct = {high / period * 100:.3f}")
        print(f"qbuf.{tag}.power_uw = {power * 1e6:.2f}")
        found += failures(tag, rise, fall)
    return found


if __name__ == "__main__":
    finish("qbuf_char", main)
