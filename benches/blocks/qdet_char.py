#!/usr/bin/env python3
"""Gain, null, decision sign, ripple, settling and offset trim of the quadrature detector, and its duty mode."""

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
DUTY_SPREAD_PCT = 2.0
SETTLE_STEP_DEG = 25.0
SETTLE_CYCLES = 8
REFERENCE = 250e6
MEAN_PERIODS = 6
ZERO_START = False

# moved clock, nominal spacing of each path in degrees, and the select pins (sel0, sel1)
MODES = {
    "10": (180, 180, (0, 1)),
    "00": (90, 90, (0, 0)),
    "01": (270, 90, (1, 0)),
}

# duty mode: sel1 sel0 = 11, and duty1 duty0 picks the clock, given here as (duty0, duty1)
DUTY_SELECT = (1, 1)
DUTY_CLOCKS = {0: (0, 0), 90: (1, 0), 180: (0, 1), 270: (1, 1)}


def bits(value, count):
    return [(value >> k) & 1 for k in range(count)]


def level(bit):
    return "hi" if bit else "lo"


def spacings(mode, error, swap):
    """Spacing from set to reset of the first and second gate, in degrees."""
    nominal = MODES[mode][1]
    first, second = nominal + error, nominal - error
    return (second, first) if swap else (first, second)


def starting_low(mode, swap):
    """Whether each gate output is low at time zero, just ahead of clk0's first edge.

    The run starts from an operating point with the latches held by .ic in their running
    state. A latch left to settle on its own starts in whatever state it falls into, and
    the averagers carry that first wrong pulse for nanoseconds."""
    moved, nominal, _ = MODES[mode]
    first_set = {"10": 0, "00": 0, "01": 180}[mode]
    gates = [(first_set, first_set + nominal), (first_set + nominal, first_set + 2 * nominal)]
    if swap:
        gates.reverse()
    return tuple(int(start % 360 > end % 360 or end % 360 == 0) for start, end in gates)


def averages(vdd, first, second):
    """Averager levels for a gate that is low from set to reset."""
    return vdd * (1 - first / 360), vdd * (1 - second / 360)


class Deck:
    def __init__(self, corner, frequency):
        self.corner = corner
        self.vdd = spice.corner_value("vdd", 0.7)
        self.period = 1 / frequency
        self.lines = ["* qdet characterisation", header(corner),
                      spice.leaf_cells("qdet", "tap_buffer"),
                      "Vsupply vdd 0 {vdd}", "Vdetector detector_supply 0 {vdd}",
                      "Vhigh hi 0 {vdd}", "Vlow lo 0 0"]
        self.presets = []
        self.saves = ["i(vdetector)"]
        self.columns = []
        self.count = 0

    def clocks(self, name, moved=None, error=0.0, running=True, stretched=None, duty=50.0):
        nets = []
        for phase in PHASES:
            shift = phase + (error if phase == moved else 0.0)
            delay = shift / 360 * self.period + 20e-12
            share = duty if phase == stretched else 50.0
            source = f"{name}_source{phase}"
            if running:
                self.lines.append(f"V{source} {source} 0 pulse(0 {{vdd}} {delay:.6g} 15p 15p "
                                  f"{share / 100 * self.period - 15e-12:.6g} {self.period:.6g})")
            else:
                self.lines.append(f"V{source} {source} 0 0")
            self.lines.append(f"X{source} {source} {name}_clk{phase} vdd 0 tap_buffer")
            nets.append(f"{name}_clk{phase}")
        return nets

    def detector(self, clocks, select, short, swap, code, decide, first, second, duty=(0, 0), low=None):
        i = self.count
        self.count += 1
        self.lines.append(f"Vstrobe{i} strobe{i} 0 pulse(0 {{vdd}} {decide - 10e-12:.6g} 15p 15p 1.5n 4n)")
        self.lines.append(f"Xstrobe{i} strobe{i} det_clk{i} vdd 0 tap_buffer")
        controls = [level(select[0]), level(select[1]), level(duty[0]), level(duty[1]),
                    level(short), swap if isinstance(swap, str) else level(swap)]
        controls += [level(b) for b in bits(code, 5)]
        self.lines.append(f"Xdetector{i} {' '.join(clocks)} {' '.join(controls)} det_clk{i} "
                          f"detector_supply det_out{i} detector_supply 0 qdet")
        self.lines.append(f"Cout{i} det_out{i} 0 1f")
        for node, value in (("filter1", first), ("average1", first),
                            ("filter2", second), ("average2", second)):
            self.presets.append(f"v(xdetector{i}.{node})={value:.6g}")
        for gate, state in enumerate(low or (), 1):
            self.presets.append(f"v(xdetector{i}.low{gate})={self.vdd * (1 - state):.6g}")
            self.presets.append(f"v(xdetector{i}.high{gate})={self.vdd * state:.6g}")
        self.columns.append(len(self.saves))
        self.saves += [f"v(xdetector{i}.average1)", f"v(xdetector{i}.average2)", f"v(det_out{i})",
                       f"v(xdetector{i}.gate1)", f"v(xdetector{i}.gate2)"]
        return i

    def save(self, node):
        self.saves.append(f"v({node})")
        return len(self.saves) - 1

    def text(self, stop, step="1p"):
        lines = self.lines + [f".ic {' '.join(self.presets)}",
                              ".option method=trap rshunt=1e12",
                              f".save {' '.join(self.saves)}",
                              f".tran {step} {stop:.6g} 0 {step}" + (" uic" if ZERO_START else ""),
                              ".control", "run",
                              f"wrdata waves.txt {' '.join(self.saves)}",
                              ".endc", ".end"]
        return "\n".join(lines) + "\n"


class Result:
    """Waveforms of one run, read per detector.

    The averagers' settled levels are the means of the gate outputs over whole periods, since
    nothing draws a steady current from an averager. The runs can then stop long before the
    averagers have settled from their presets.
    """

    def __init__(self, deck, time, waves, decide):
        self.deck, self.time, self.waves, self.decide = deck, time, waves, decide
        self.end = decide - 50e-12
        self.start = self.end - MEAN_PERIODS * deck.period

    def difference(self, index, offset=0):
        column = self.deck.columns[index] + offset
        return self.waves[column + 1] - self.waves[column]

    def common_mode(self, index):
        column = self.deck.columns[index] + 3
        middle = (self.waves[column] + self.waves[column + 1]) / 2
        return window_mean(self.time, middle, self.start, self.end)

    def mean(self, index):
        return window_mean(self.time, self.difference(index, 3), self.start, self.end)

    def averaged(self, index):
        return window_mean(self.time, self.difference(index), self.end - self.deck.period, self.end)

    def ripple(self, index):
        """Largest departure of the averaged difference from its trend over the last two periods."""
        window = (self.time >= self.end - 2 * self.deck.period) & (self.time <= self.end)
        time, value = self.time[window], self.difference(index)[window]
        trend = np.polyval(np.polyfit(time - time[0], value, 1), time - time[0])
        return float(np.max(np.abs(value - trend)))

    def decision(self, index):
        column = self.deck.columns[index]
        return int(value_at(self.time, self.waves[column + 2], self.decide + 0.35e-9) > self.deck.vdd / 2)

    def power(self):
        """Mean detector power before the decision, per detector."""
        current = window_mean(self.time, -self.waves[0], self.start, self.end)
        return current * self.deck.vdd / self.deck.count


def simulate(deck, stop, name, decide, step="1p"):
    directory = spice.workdir("qdet_char")
    text = deck.text(stop, step)
    spice.run(text, directory, name)
    time, waves = spice.read_wrdata(directory / "waves.txt", len(deck.saves), spice.tran_stop(text))
    return Result(deck, time, waves, decide)


def phase_mode(corner, frequency, mode, decide):
    """One detector for each error and swap."""
    moved, _, select = MODES[mode]
    deck = Deck(corner, frequency)
    cases = {}
    for error in (-ERROR_DEG, ERROR_DEG):
        clocks = deck.clocks(f"e{len(cases)}", moved, error)
        for swap in (0, 1):
            first, second = averages(deck.vdd, *spacings(mode, error, swap))
            cases[(error, swap)] = deck.detector(clocks, select, 0, swap, OFFSET_MID, decide, first, second,
                                                 low=starting_low(mode, swap))
    return simulate(deck, decide + 0.4e-9, f"qdet_{corner}_{frequency / 1e9:g}g_mode{mode}", decide), cases


def duty_spread(corner, frequency, mode, decide):
    """Averaged difference at quadrature with the moved clock's duty either side of 50 %."""
    moved, _, select = MODES[mode]
    deck = Deck(corner, frequency)
    cases = {}
    for duty in (50 - DUTY_SPREAD_PCT, 50 + DUTY_SPREAD_PCT):
        clocks = deck.clocks(f"s{len(cases)}", stretched=moved, duty=duty)
        for swap in (0, 1):
            first, second = averages(deck.vdd, *spacings(mode, 0.0, swap))
            cases[(duty, swap)] = deck.detector(clocks, select, 0, swap, OFFSET_MID, decide, first, second,
                                                low=starting_low(mode, swap))
    run = simulate(deck, decide + 0.4e-9, f"qdet_{corner}_{frequency / 1e9:g}g_spread{mode}", decide)
    return {key: run.mean(index) for key, index in cases.items()}


def mismatch_nulls(corner, frequency, seed, parts):
    """Null of each pass and their mean for several mismatched parts at exact quadrature.

    Each part runs both passes in one run, swap rising halfway, and each pass is read
    from the gate outputs, so the comparator's own offset, which the chop removes, is
    left out. The gain is the nominal 2 vdd / 360 a degree."""
    deck = Deck(corner, frequency)
    half = 0.5e-9 + MEAN_PERIODS * deck.period
    deck.lines.append(f"Vswap swap_pass 0 pwl(0 0 {half:.6g} 0 {half + 20e-12:.6g} {{vdd}})")
    clocks = deck.clocks("q")
    cases = {}
    for mode in MODES:
        first, second = averages(deck.vdd, *spacings(mode, 0.0, 0))
        for part in range(parts):
            cases[(mode, part)] = deck.detector(clocks, MODES[mode][2], 0, "swap_pass", OFFSET_MID,
                                                2 * half, first, second, low=starting_low(mode, 0))
    text = spice.with_mismatch(deck.text(2 * half + 0.05e-9), seed)
    directory = spice.workdir("qdet_char")
    name = f"qdet_{corner}_{frequency / 1e9:g}g_seed{seed}"
    spice.run(text, directory, name)
    time, waves = spice.read_wrdata(directory / "waves.txt", len(deck.saves), spice.tran_stop(text))
    gain = 2 * deck.vdd / 360
    result = {}
    for (mode, part), index in cases.items():
        column = deck.columns[index] + 3
        difference = waves[column + 1] - waves[column]
        direct = window_mean(time, difference, half - MEAN_PERIODS * deck.period, half)
        swapped = window_mean(time, difference, 2 * half - MEAN_PERIODS * deck.period, 2 * half)
        result[(mode, part)] = (-direct / gain, swapped / gain)
    return result


def null_of(low, high):
    """Gain per degree and the error in degrees at which the difference is zero."""
    gain = (high - low) / (2 * ERROR_DEG)
    if not np.isfinite(gain) or gain == 0:
        raise MeasureError(f"no gain between means {low:.4g} and {high:.4g}")
    return gain, -(high + low) / 2 / gain


def duty_mode(corner, frequency, clock, decide):
    """Averaged difference and decision with one clock's duty at 50 % -+ DUTY_ERROR_PCT.

    The duty is read at the detector's pin, after the tap_buffer that drives it, so the
    offset is the detector's own."""
    deck = Deck(corner, frequency)
    cases = []
    pins = {}
    for error in (-DUTY_ERROR_PCT, DUTY_ERROR_PCT):
        name = f"d{len(pins)}"
        clocks = deck.clocks(name, stretched=clock, duty=50.0 + error)
        pins[error] = deck.save(f"{name}_clk{clock}")
        share = (50.0 + error) / 100
        for swap in (0, 1):
            low, high = (1 - share, share) if swap == 0 else (share, 1 - share)
            index = deck.detector(clocks, DUTY_SELECT, 0, swap, OFFSET_MID, decide,
                                  low * deck.vdd, high * deck.vdd, DUTY_CLOCKS[clock], starting_low("10", swap))
            cases.append((error, swap, index))
    run = simulate(deck, decide + 0.4e-9, f"qdet_{corner}_{frequency / 1e9:g}g_duty{clock}", decide)
    window = run.time >= decide - 8 / frequency
    result = {}
    for error, swap, index in cases:
        pin = run.waves[pins[error]]
        seen = duty_pct(rising_edges(run.time[window], pin[window], deck.vdd / 2),
                        falling_edges(run.time[window], pin[window], deck.vdd / 2))
        result[(error, swap)] = (seen, run.mean(index), run.decision(index), run.ripple(index))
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
    first, second = averages(deck.vdd, *spacings("00", SETTLE_STEP_DEG, 0))
    deck.detector(clocks, MODES["00"][2], 0, 0, OFFSET_MID, decide, first, second, low=starting_low("00", 0))
    run = simulate(deck, decide + 0.1e-9, f"qdet_{corner}_{frequency / 1e9:g}g_settle", decide)
    return run.averaged(0) - run.mean(0)


def offset_decision(corner, code, difference, name):
    """Decision with the averagers preset apart about three quarters of vdd and every clock held low."""
    deck = Deck(corner, 4e9)
    clocks = deck.clocks("static", running=False)
    centre = 0.75 * deck.vdd
    decide = 0.3e-9
    deck.detector(clocks, MODES["00"][2], 0, 0, code, decide,
                  centre - difference / 2, centre + difference / 2, low=(0, 0))
    run = simulate(deck, decide + 0.4e-9, name, decide)
    return value_at(run.time, run.difference(0), decide), bool(run.decision(0))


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
    """Gain per degree and null in degrees from the means at -ERROR_DEG and +ERROR_DEG."""
    return null_of(low, high)


def expected_decision(error, sign, swap):
    return int((error * sign > 0) != bool(swap))


def monotonic(values):
    step = np.diff(values)
    return bool(np.all(step > 0) or np.all(step < 0))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=list(corners.corners()), default="tt")
    parser.add_argument("--frequency", type=float, default=4e9)
    parser.add_argument("--decide", type=float, default=3e-9)
    parser.add_argument("--seed", type=int, help="only the mismatch deck, with this seed")
    parser.add_argument("--parts", type=int, default=6)
    parser.add_argument("--zero-start", action="store_true",
                        help="start every node at zero, where the operating point fails (ff_cold)")
    parser.add_argument("--skip", default="",
                        help="comma list of gain, spread, duty, settle, offset")
    args = parser.parse_args()
    global ZERO_START
    ZERO_START = args.zero_start
    with corners.at_corner(args.corner, spice.workdir("qdet_char")):
        return measure(args)


def measure(args):
    skip = set(filter(None, args.skip.split(",")))
    failures = []
    prefix = f"qdet.{args.frequency / 1e9:g}ghz"
    vdd = spice.corner_value("vdd", 0.7)
    gains = {}

    # mismatched parts, each pass and the chopped mean
    if args.seed is not None:
        result = mismatch_nulls(args.corner, args.frequency, args.seed, args.parts)
        for mode in MODES:
            passes = np.array([result[(mode, part)] for part in range(args.parts)])
            for part, (direct, swapped) in enumerate(passes):
                print(f"{prefix}.seed{args.seed}.mode{mode}.part{part}.null_deg = "
                      f"{direct:.3f} {swapped:.3f} {(direct + swapped) / 2:.3f}")
            print(f"{prefix}.seed{args.seed}.mode{mode}.pass_sigma_deg = {np.std(passes, ddof=1):.3f}")
            print(f"{prefix}.seed{args.seed}.mode{mode}.chopped_sigma_deg = "
                  f"{np.std(passes.mean(axis=1), ddof=1):.3f}")
        return failures

    # gain, null, sign, common mode, ripple and power in every phase mode
    if "gain" not in skip:
        for mode in MODES:
            run, cases = phase_mode(args.corner, args.frequency, mode, args.decide)
            nulls = []
            for swap in (0, 1):
                gain, null = null_of(run.mean(cases[(-ERROR_DEG, swap)]), run.mean(cases[(ERROR_DEG, swap)]))
                gains[(mode, swap)] = gain
                nulls.append(null)
                print(f"{prefix}.mode{mode}.swap{swap}.gain_mv_per_deg = {gain * 1e3:.3f}")
                print(f"{prefix}.mode{mode}.swap{swap}.null_deg = {null:.3f}")
                if (gain > 0) == bool(swap):
                    failures.append(f"mode {mode}, swap {swap}: gain of the wrong sign")
            print(f"{prefix}.mode{mode}.chopped_null_deg = {np.mean(nulls):.3f}")
            ripple = max(run.ripple(index) for index in cases.values())
            print(f"{prefix}.mode{mode}.ripple_deg = {ripple / abs(gains[(mode, 0)]):.4f}")
            middle = [run.common_mode(index) for index in cases.values()]
            print(f"{prefix}.mode{mode}.common_mode_v = {np.mean(middle):.4f}")
            print(f"{prefix}.mode{mode}.power_uw = {run.power() * 1e6:.1f}")
            for (error, swap), index in sorted(cases.items()):
                decision = run.decision(index)
                print(f"{prefix}.mode{mode}.error{error:+.0f}_swap{swap}_decision = {decision}")
                if decision != expected_decision(error, +1, swap):
                    failures.append(f"mode {mode}, {error:+.0f} degrees, swap {swap}")

    # null with the moved clock's duty off 50 %, rising edges at quadrature
    if "spread" not in skip and gains:
        for mode, (moved, _, _) in MODES.items():
            means = duty_spread(args.corner, args.frequency, mode, args.decide)
            nulls = {}
            for duty in (50 - DUTY_SPREAD_PCT, 50 + DUTY_SPREAD_PCT):
                nulls[duty] = np.mean([-means[(duty, swap)] / gains[(mode, swap)] for swap in (0, 1)])
                print(f"{prefix}.mode{mode}.clk{moved}_duty{duty:g}.chopped_null_deg = {nulls[duty]:.3f}")
            move = nulls[50 + DUTY_SPREAD_PCT] - nulls[50 - DUTY_SPREAD_PCT]
            print(f"{prefix}.mode{mode}.null_move_deg_per_pct = {move / (2 * DUTY_SPREAD_PCT):.4f}")

    # duty mode, one clock at a time
    if "duty" not in skip:
        for clock in PHASES:
            result = duty_mode(args.corner, args.frequency, clock, args.decide)
            low, high = (result[(e, 0)][:2] for e in (-DUTY_ERROR_PCT, DUTY_ERROR_PCT))
            gain, offset = duty_gain_and_offset(low, high)
            swapped = duty_gain_and_offset(*((result[(e, 1)][0], -result[(e, 1)][1])
                                            for e in (-DUTY_ERROR_PCT, DUTY_ERROR_PCT)))
            print(f"{prefix}.duty{clock}.pin_duty_low_pct = {low[0]:.3f}")
            print(f"{prefix}.duty{clock}.pin_duty_high_pct = {high[0]:.3f}")
            print(f"{prefix}.duty{clock}.gain_mv_per_pct = {gain * 1e3:.3f}")
            print(f"{prefix}.duty{clock}.swap0.offset_pct = {offset:.3f}")
            print(f"{prefix}.duty{clock}.swap1.offset_pct = {swapped[1]:.3f}")
            ripple = max(item[3] for item in result.values())
            print(f"{prefix}.duty{clock}.ripple_pct = {ripple / gain:.4f}")
            for (error, swap), (_, _, decision, _) in sorted(result.items()):
                print(f"{prefix}.duty{clock}.error{error:+.0f}_swap{swap}_decision = {decision}")
                if decision != expected_decision(error, +1, swap):
                    failures.append(f"duty of clk{clock}, {error:+.0f} %, swap {swap}")

    # settling after a full-range trim step
    if "settle" not in skip:
        decide = SETTLE_CYCLES / REFERENCE
        residual = settling(args.corner, args.frequency, decide)
        print(f"{prefix}.settle_residual_deg = {residual / (2 * vdd / 360):.4f}")

    # offset trim, from the trip point of the comparator alone
    if "offset" not in skip:
        codes = [0, 15, 17, 31]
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
