#!/usr/bin/env python3
"""Gain, decision sign, settling and offset trim of the quadrature detector, and its duty mode."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from cinchquad import corners, spice  # noqa: E402
from cinchquad.measure import (MeasureError, duty_pct, falling_edges, rising_edges,  # noqa: E402
                               value_at, window_mean)
from qbuf_char import finish, header  # noqa: E402

PHASES = (0, 90, 180, 270)
OFFSET_MID = 16
ERROR_DEG = 2.0
DUTY_ERROR_PCT = 2.0
SETTLE_STEP_DEG = 12.8

# the moved clock, the sign of its effect on XOR minus XNOR, and the select bits
MODES = {
    "00": (90, +1, (0, 0)),
    "01": (270, -1, (1, 0)),
    "10": (180, +1, (0, 1)),
}


# duty mode: sel1 sel0 = 11, and duty1 duty0 picks the clock
DUTY_SELECT = (1, 1)
DUTY_CLOCKS = {0: (0, 0), 90: (1, 0), 180: (0, 1), 270: (1, 1)}


def bits(value, count):
    return [(value >> k) & 1 for k in range(count)]


def level(bit):
    return "hi" if bit else "lo"


def fractions(mode, error):
    """Expected high fractions of the two gate outputs."""
    if mode == "00":
        first = (90 + error) / 180
        return first, 1 - first
    if mode == "01":
        first = (90 - error) / 180
        return first, 1 - first
    return (90 + error) / 180, (90 - error) / 180


class Deck:
    def __init__(self, corner, frequency):
        self.corner = corner
        self.vdd = spice.corner_value("vdd", 0.7)
        self.period = 1 / frequency
        self.lines = ["* qdet characterisation", header(corner),
                      spice.leaf_cells("qdet", "tap_buffer"),
                      "Vsupply vdd 0 {vdd}", "Vhigh hi 0 {vdd}", "Vlow lo 0 0"]
        self.presets = []
        self.saves = []
        self.columns = []
        self.count = 0

    def clocks(self, name, moved=None, error=0.0, running=True, stretched=None, duty_pct=50.0):
        nets = []
        for phase in PHASES:
            shift = phase + (error if phase == moved else 0.0)
            delay = shift / 360 * self.period + 20e-12
            share = duty_pct if phase == stretched else 50.0
            source = f"{name}_source{phase}"
            if running:
                self.lines.append(f"V{source} {source} 0 pulse(0 {{vdd}} {delay:.6g} 15p 15p "
                                  f"{share / 100 * self.period - 15e-12:.6g} {self.period:.6g})")
            else:
                self.lines.append(f"V{source} {source} 0 0")
            self.lines.append(f"X{source} {source} {name}_clk{phase} vdd 0 tap_buffer")
            nets.append(f"{name}_clk{phase}")
        return nets

    def detector(self, clocks, select, short, swap, code, decide, first, second, duty=(0, 0)):
        i = self.count
        self.count += 1
        self.lines.append(f"Vstrobe{i} strobe{i} 0 pulse(0 {{vdd}} {decide - 10e-12:.6g} 15p 15p 1.5n 4n)")
        self.lines.append(f"Xstrobe{i} strobe{i} det_clk{i} vdd 0 tap_buffer")
        controls = [level(select[0]), level(select[1]), level(duty[0]), level(duty[1]),
                    level(short), level(swap)]
        controls += [level(b) for b in bits(code, 5)]
        self.lines.append(f"Xdetector{i} {' '.join(clocks)} {' '.join(controls)} det_clk{i} "
                          f"det_out{i} vdd 0 qdet")
        self.lines.append(f"Cout{i} det_out{i} 0 1f")
        for node, value in (("filter1", first), ("average1", first),
                            ("filter2", second), ("average2", second)):
            self.presets.append(f"v(xdetector{i}.{node})={value:.6g}")
        self.columns.append(len(self.saves))
        self.saves += [f"v(xdetector{i}.average1)", f"v(xdetector{i}.average2)", f"v(det_out{i})"]
        return i

    def save(self, node):
        self.saves.append(f"v({node})")
        return len(self.saves) - 1

    def text(self, stop, step="1p"):
        lines = self.lines + [f".ic {' '.join(self.presets)}",
                              ".option method=trap",
                              f".save {' '.join(self.saves)}",
                              f".tran {step} {stop:.6g} 0 2p uic",
                              ".control", "run",
                              f"wrdata waves.txt {' '.join(self.saves)}",
                              ".endc", ".end"]
        return "\n".join(lines) + "\n"


def simulate(deck, stop, name, step="1p"):
    directory = spice.workdir("qdet_char")
    text = deck.text(stop, step)
    spice.run(text, directory, name)
    time, waves = spice.read_wrdata(directory / "waves.txt", len(deck.saves), spice.tran_stop(text))
    return directory, time, waves


def gain_and_sign(corner, frequency, mode, decide):
    moved, sign, select = MODES[mode]
    deck = Deck(corner, frequency)
    cases = []
    for error in (-ERROR_DEG, ERROR_DEG):
        clocks = deck.clocks(f"e{len(cases)}", moved, error)
        first, second = fractions(mode, error)
        for swap in (0, 1):
            index = deck.detector(clocks, select, 0, swap, OFFSET_MID, decide,
                                  first * deck.vdd, second * deck.vdd)
            cases.append((error, swap, index))
    stop = decide + 0.4e-9
    _, time, waves = simulate(deck, stop, f"qdet_{corner}_mode{mode}")
    result = {}
    for error, swap, index in cases:
        difference = waves[3 * index] - waves[3 * index + 1]
        mean = window_mean(time, difference, decide - 1e-9, decide - 50e-12)
        decision = value_at(time, waves[3 * index + 2], decide + 0.35e-9) > deck.vdd / 2
        result[(error, swap)] = (mean, int(decision))
    return result


def duty_gain_and_sign(corner, frequency, clock, decide):
    """Averaged difference and decision with one clock's duty at 50 % -+ DUTY_ERROR_PCT.

    The duty is read at the detector's pin, after the tap_buffer that drives it, so the
    offset is the detector's own."""
    deck = Deck(corner, frequency)
    cases = []
    pins = {}
    for error in (-DUTY_ERROR_PCT, DUTY_ERROR_PCT):
        name = f"d{len(pins)}"
        clocks = deck.clocks(name, stretched=clock, duty_pct=50.0 + error)
        pins[error] = deck.save(f"{name}_clk{clock}")
        share = (50.0 + error) / 100
        for swap in (0, 1):
            index = deck.detector(clocks, DUTY_SELECT, 0, swap, OFFSET_MID, decide,
                                  share * deck.vdd, (1 - share) * deck.vdd, DUTY_CLOCKS[clock])
            cases.append((error, swap, index))
    _, time, waves = simulate(deck, decide + 0.4e-9, f"qdet_{corner}_duty{clock}")
    window = time >= decide - 8 / frequency
    result = {}
    for error, swap, index in cases:
        pin = waves[pins[error]]
        high = deck.vdd / 2
        seen = duty_pct(rising_edges(time[window], pin[window], high),
                        falling_edges(time[window], pin[window], high))
        column = deck.columns[index]
        difference = waves[column] - waves[column + 1]
        mean = window_mean(time, difference, decide - 1e-9, decide - 50e-12)
        decision = value_at(time, waves[column + 2], decide + 0.35e-9) > deck.vdd / 2
        result[(error, swap)] = (seen, mean, int(decision))
    return result


def duty_gain_and_offset(low, high):
    """Gain per % and the pin duty minus 50 % at which the averaged difference is zero,
    from (duty %, mean) at the two duty points."""
    gain = (high[1] - low[1]) / (high[0] - low[0])
    if not np.isfinite(gain) or gain <= 0:
        raise MeasureError(f"no duty gain between means {low[1]:.4g} and {high[1]:.4g}")
    return gain, low[0] - low[1] / gain - 50.0


def settling(corner, frequency, decide):
    """Residual after a full-range trim step, from averagers preset to the old phase."""
    deck = Deck(corner, frequency)
    clocks = deck.clocks("step", 90, 0.0)
    first, second = fractions("00", SETTLE_STEP_DEG)
    deck.detector(clocks, MODES["00"][2], 0, 0, OFFSET_MID, decide,
                  first * deck.vdd, second * deck.vdd)
    clocks = deck.clocks("hold", 90, 0.0)
    first, second = fractions("00", 0.0)
    deck.detector(clocks, MODES["00"][2], 0, 0, OFFSET_MID, decide,
                  first * deck.vdd, second * deck.vdd)
    _, time, waves = simulate(deck, decide + 0.1e-9, f"qdet_{corner}_settle")
    stepped = waves[0] - waves[1]
    held = waves[3] - waves[4]
    start = decide - deck.period
    return window_mean(time, stepped, start, decide) - window_mean(time, held, start, decide)


def offset_decision(corner, code, difference, name):
    """Decision with the averagers preset apart and every clock held low."""
    deck = Deck(corner, 4e9)
    clocks = deck.clocks("static", running=False)
    centre = deck.vdd / 2
    decide = 0.3e-9
    deck.detector(clocks, MODES["10"][2], 0, 0, code, decide,
                  centre + difference / 2, centre - difference / 2)
    _, time, waves = simulate(deck, decide + 0.4e-9, name)
    seen = value_at(time, waves[0] - waves[1], decide)
    decision = value_at(time, waves[2], decide + 0.35e-9) > deck.vdd / 2
    return seen, decision


def trip_point(corner, code, span=0.12, steps=8):
    """Averager difference at which the decision flips, by bisection."""
    low, high = -span, span
    seen_low, decision_low = offset_decision(corner, code, low, "offset_low")
    seen_high, decision_high = offset_decision(corner, code, high, "offset_high")
    if decision_low == decision_high:
        raise MeasureError(f"offset code {code}: no trip point within {span} V")
    for _ in range(steps):
        middle = (low + high) / 2
        seen, decision = offset_decision(corner, code, middle, "offset_mid")
        if decision == decision_high:
            high, seen_high = middle, seen
        else:
            low, seen_low = middle, seen
    return (seen_low + seen_high) / 2


def gain_and_offset(low, high):
    """Gain per degree and systematic offset in degrees from the means at -ERROR_DEG and +ERROR_DEG."""
    gain = (high - low) / (2 * ERROR_DEG)
    if not np.isfinite(gain) or gain == 0:
        raise MeasureError(f"no gain between means {low:.4g} and {high:.4g}")
    return gain, -(high + low) / 2 / gain


def expected_decision(error, sign, swap):
    return int((error * sign > 0) != bool(swap))


def monotonic(values):
    step = np.diff(values)
    return bool(np.all(step > 0) or np.all(step < 0))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=list(corners.corners()), default="tt")
    parser.add_argument("--frequency", type=float, default=4e9)
    parser.add_argument("--decide", type=float, default=12e-9)
    parser.add_argument("--skip", default="", help="comma list of gain, duty, settle, offset")
    args = parser.parse_args()
    with corners.at_corner(args.corner, spice.workdir("qdet_char")):
        return measure(args)


def measure(args):
    skip = set(filter(None, args.skip.split(",")))
    failures = []

    # gain and decision sign in every mode
    if "gain" not in skip:
        for mode, (moved, sign, _) in MODES.items():
            result = gain_and_sign(args.corner, args.frequency, mode, args.decide)
            gain, offset = gain_and_offset(result[(-ERROR_DEG, 0)][0], result[(ERROR_DEG, 0)][0])
            print(f"qdet.mode{mode}.gain_mv_per_deg = {gain * 1e3:.3f}")
            print(f"qdet.mode{mode}.systematic_offset_deg = {offset:.3f}")
            for (error, swap), (mean, decision) in sorted(result.items()):
                expected = expected_decision(error, sign, swap)
                print(f"qdet.mode{mode}.error{error:+.0f}_swap{swap}_decision = {decision}")
                if decision != expected:
                    failures.append(f"mode {mode}, {error:+.0f} degrees, swap {swap}")
            if sign * gain <= 0:
                failures.append(f"mode {mode}: gain of the wrong sign")

    # duty mode, one clock at a time
    if "duty" not in skip:
        for clock in PHASES:
            result = duty_gain_and_sign(args.corner, args.frequency, clock, args.decide)
            low, high = (result[(e, 0)][:2] for e in (-DUTY_ERROR_PCT, DUTY_ERROR_PCT))
            gain, offset = duty_gain_and_offset(low, high)
            print(f"qdet.duty{clock}.pin_duty_low_pct = {low[0]:.3f}")
            print(f"qdet.duty{clock}.pin_duty_high_pct = {high[0]:.3f}")
            print(f"qdet.duty{clock}.gain_mv_per_pct = {gain * 1e3:.3f}")
            print(f"qdet.duty{clock}.systematic_offset_pct = {offset:.3f}")
            for (error, swap), (_, _, decision) in sorted(result.items()):
                expected = expected_decision(error, +1, swap)
                print(f"qdet.duty{clock}.error{error:+.0f}_swap{swap}_decision = {decision}")
                if decision != expected:
                    failures.append(f"duty of clk{clock}, {error:+.0f} %, swap {swap}")

    # settling after a full-range trim step
    if "settle" not in skip:
        decide = 8 * 4e-9
        residual = settling(args.corner, args.frequency, decide)
        gain_00 = 2 * spice.corner_value("vdd", 0.7) / 180
        print(f"qdet.settle_residual_deg = {residual / gain_00:.4f}")

    # offset trim, from the trip point of the comparator alone
    if "offset" not in skip:
        codes = [0, 8, 15, OFFSET_MID, 17, 24, 31]
        trips = {code: trip_point(args.corner, code) for code in codes}
        for code in codes:
            print(f"qdet.offset_code{code}_mv = {trips[code] * 1e3:.2f}")
        print(f"qdet.offset_step_mid_mv = {(trips[17] - trips[15]) / 2 * 1e3:.3f}")
        print(f"qdet.offset_step_mean_mv = {(trips[31] - trips[0]) / 31 * 1e3:.3f}")
        print(f"qdet.offset_range_mv = {(trips[31] - trips[0]) * 1e3:.2f}")
        if not monotonic([trips[c] for c in codes]):
            failures.append("offset trim is not monotonic")

    return failures


if __name__ == "__main__":
    finish("qdet_char", main)
