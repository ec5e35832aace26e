"""Noise inputs of the jitter estimate: ring phase noise and pump current noise."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from cinchquad import ipdeck, measure, spice
from cinchquad.measure import MeasureError

# ring kick run
SETTLE = 7e-9
SETTLE_WINDOW = 2e-9
SETTLE_TOLERANCE = 1e-4
FREQUENCY_TOLERANCE = 0.01
KICKS = 16
KICK_CHARGES = (0.25e-15, 0.5e-15)
CHECK_PHASES = (7 / 16, 15 / 16)
KICK_EDGE = 1e-12
KICK_FLAT = 2e-12
SPACING_CYCLES = 5
GOLDEN = 0.618
GUARD_CYCLES = 3
LEAD_CYCLES = 0.25
FIT_RESIDUAL_LIMIT = 20e-15
PHASE_GAP_LIMIT = 2 * np.pi / 6
LINEARITY_LIMIT = 0.1
NODES = 8
RING_FALLBACK_STEP = "1p"

# frozen bias points and their .noise sweep
POINTS = 16
RING_SWEEP = (1e5, 1e7, 1)
RING_NOISE_AT = 1e6
PUMP_SWEEP = (1e3, 1e9, 4)
CAPACITANCE_FREQUENCY = 1e9


class NoiseError(Exception):
    pass


# edges and ISF

def edge_series(time, waves, vdd):
    """Edge lists whose shifts give the ring's phase.

    The first list is ph0 rising through vdd/2, which sets the phase origin of
    the ISF. Then come the rising and falling zero crossings of the four
    differential pairs (ph0 - ph4 to ph3 - ph7).
    """
    if len(waves) != NODES:
        raise MeasureError(f"edge series need the eight ring phases, got {len(waves)}")
    series = [measure.rising_edges(time, waves[0], 0.5 * vdd)]
    for k in range(4):
        difference = waves[k] - waves[k + 4]
        series.append(measure.rising_edges(time, difference, 0.0))
        series.append(measure.falling_edges(time, difference, 0.0))
    return series


def fit_phase_steps(series, kick_times, period_guess, guard_cycles=GUARD_CYCLES, start=None):
    """Edge shift caused by every kick, from one run with a common period.

    Every edge list is modelled as offset + n * period plus the sum of the
    shifts of the kicks before it. Edges within guard_cycles after a kick are
    left out while the ring recovers, as are edges a quarter cycle or less
    ahead of a kick, which its pulse can already reach, and edges before `start`. Returns a
    dict with period, offsets (one per list), steps (s, positive = later edges),
    cumulative shift before each kick and the residual rms.
    """
    kick_times = np.asarray(kick_times, dtype=float)
    if kick_times.ndim != 1 or kick_times.size < 1 or not np.all(np.diff(kick_times) > 0):
        raise MeasureError("kick times must be a non-empty increasing list")
    period_guess = measure._positive(period_guess, "period_guess")
    if start is None:
        start = kick_times[0] - 8 * period_guess
    guard = guard_cycles * period_guess
    lead = LEAD_CYCLES * period_guess

    rows, times, segments = [], [], []
    count = len(series) + 1 + kick_times.size
    for index, edges in enumerate(series):
        edges = measure._edges(edges, f"edge list {index}", 2)
        edges = edges[edges >= start]
        if edges.size < 2:
            raise MeasureError(f"edge list {index} has fewer than two edges after the start")
        cycles = np.rint((edges - edges[0]) / period_guess)
        if np.any(np.diff(cycles) != 1):
            raise MeasureError(f"edge list {index} skips or repeats a cycle")
        before = np.searchsorted(kick_times, edges)
        for edge, cycle, kicks in zip(edges, cycles, before):
            if kicks > 0 and edge - kick_times[kicks - 1] < guard:
                continue
            if kicks < kick_times.size and kick_times[kicks] - edge < lead:
                continue
            row = np.zeros(count)
            row[index] = 1.0
            row[len(series)] = cycle
            row[len(series) + 1:len(series) + 1 + kicks] = 1.0
            rows.append(row)
            times.append(edge)
            segments.append(kicks)

    per_segment = np.bincount(segments, minlength=kick_times.size + 1)
    if np.any(per_segment < len(series)):
        raise MeasureError("some kick is followed by too few settled edges before the next one")
    matrix = np.array(rows)
    times = np.array(times)
    origin = times.mean()
    solution, *_ = np.linalg.lstsq(matrix, times - origin, rcond=None)
    residual = times - origin - matrix @ solution
    steps = solution[len(series) + 1:]
    return {
        "period": float(solution[len(series)]),
        "offsets": solution[:len(series)] + origin,
        "steps": steps,
        "shift_before": np.concatenate([[0.0], np.cumsum(steps)[:-1]]),
        "residual_rms": float(np.sqrt(np.mean(residual ** 2))),
    }


def kick_phases(fit, reference_edges, kick_times):
    """Phase (rad, 0 to 2 pi) of each kick after the unkicked reference edge before it.

    The reference edges are taken before the first kick only, since a single-ended
    crossing of the kicked node takes many cycles to lose a kick's common-mode part.
    """
    kick_times = np.asarray(kick_times, dtype=float)
    period = fit["period"]
    edges = measure._edges(reference_edges, "reference_edges", 1)
    edges = edges[edges < kick_times[0]]
    if edges.size < 2:
        raise MeasureError("phases need two reference edges before the first kick")
    origin = float(np.mean(edges - period * np.arange(edges.size)))
    elapsed = kick_times - origin - fit["shift_before"]
    return 2 * np.pi * np.mod(elapsed / period, 1.0)


def isf_samples(steps, period, charges, qmax):
    """Gamma of each kick: phase shift in rad (advance positive) times qmax over the charge."""
    steps = np.asarray(steps, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if steps.shape != charges.shape or steps.ndim != 1:
        raise MeasureError("steps and charges differ in shape")
    if np.any(charges == 0) or not np.all(np.isfinite(charges)):
        raise MeasureError("every kick needs a finite, non-zero charge")
    period = measure._positive(period, "period")
    qmax = measure._positive(qmax, "qmax")
    return -2 * np.pi * steps / period * qmax / charges


def isf_on_grid(phases, gammas, grid):
    """Periodic linear interpolation of ISF samples onto phases in rad."""
    phases = np.asarray(phases, dtype=float)
    gammas = np.asarray(gammas, dtype=float)
    if phases.shape != gammas.shape or phases.ndim != 1 or phases.size < 4:
        raise MeasureError("the ISF needs four samples or more with matching phases")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(gammas))):
        raise MeasureError("ISF samples are not finite")
    order = np.argsort(np.mod(phases, 2 * np.pi))
    x = np.mod(phases, 2 * np.pi)[order]
    y = gammas[order]
    return np.interp(np.mod(grid, 2 * np.pi), x, y, period=2 * np.pi)


def largest_phase_gap(phases):
    x = np.sort(np.mod(np.asarray(phases, dtype=float), 2 * np.pi))
    return float(np.max(np.diff(np.concatenate([x, [x[0] + 2 * np.pi]]))))


def isf_figures(phases, gammas, points=1024):
    """Gamma_rms and Gamma_dc of the interpolated ISF over one cycle."""
    grid = 2 * np.pi * np.arange(points) / points
    values = isf_on_grid(phases, gammas, grid)
    return float(np.sqrt(np.mean(values ** 2))), float(np.mean(values))


# noise arithmetic

def phase_noise_coefficients(sensitivity, white, flicker, nodes=NODES):
    """Coefficients of S_phi(f) = cw / (2 pi f)^2 + cf / ((2 pi f)^2 f), one-sided.

    sensitivity is dphi/dq (rad/C, Gamma over qmax) at each frozen bias point,
    spread evenly over one cycle. white is the node's white noise current there
    (A^2/Hz, one-sided), flicker holds one row for each device, its 1/f
    coefficient B (A^2) at each point. White noise enters through the mean of
    Gamma^2 times the local PSD. Each device's flicker enters through the mean
    of Gamma times its local amplitude, which is Gamma_dc weighted by that
    device's noise, and the devices add in power. Every node contributes alike
    and independently.
    """
    sensitivity = np.asarray(sensitivity, dtype=float)
    white = np.asarray(white, dtype=float)
    flicker = np.atleast_2d(np.asarray(flicker, dtype=float))
    if sensitivity.ndim != 1 or white.shape != sensitivity.shape or flicker.shape[1] != sensitivity.size:
        raise MeasureError("sensitivity and noise points differ in shape")
    if sensitivity.size < 4:
        raise MeasureError("phase noise needs four bias points or more")
    if np.any(white < 0) or np.any(flicker < 0):
        raise MeasureError("noise densities must not be negative")
    if not (np.all(np.isfinite(sensitivity)) and np.all(np.isfinite(white)) and np.all(np.isfinite(flicker))):
        raise MeasureError("sensitivity and noise must be finite")
    cw = nodes * float(np.mean(sensitivity ** 2 * white))
    cf = nodes * float(np.sum(np.mean(sensitivity * np.sqrt(flicker), axis=1) ** 2))
    return cw, cf


class PhaseNoise:
    """One-sided S_phi(f) in rad^2/Hz of the free-running ring, with its figures.

    bias, if given, is the PSD of the ring's angular frequency ((rad/s)^2/Hz)
    that the bias lines' noise causes.
    """

    def __init__(self, white, flicker, bias=None, figures=None):
        self.white = float(white)
        self.flicker = float(flicker)
        self.bias = bias
        self.figures = dict(figures or {})

    def __call__(self, frequency):
        f = np.asarray(frequency, dtype=float)
        if np.any(f <= 0):
            raise ValueError("phase noise is defined at positive offsets only")
        omega2 = (2 * np.pi * f) ** 2
        total = self.white / omega2 + self.flicker / (omega2 * f)
        if self.bias is not None:
            total = total + self.bias(f) / omega2
        return total


class Spectrum:
    """A tabulated one-sided PSD, split into a flicker part and the rest.

    The rest is interpolated in log frequency and held beyond the table's ends.
    The flicker part times f is interpolated the same way, so it keeps falling
    as 1/f beyond them.
    """

    def __init__(self, frequency, rest, flicker, figures=None):
        self.frequency = np.asarray(frequency, dtype=float)
        self.rest = np.asarray(rest, dtype=float)
        self.flicker = np.asarray(flicker, dtype=float)
        if not (self.frequency.shape == self.rest.shape == self.flicker.shape) or self.frequency.size < 2:
            raise MeasureError("spectrum tables differ in shape")
        if not np.all(np.diff(self.frequency) > 0) or np.any(self.frequency <= 0):
            raise MeasureError("spectrum frequencies must rise and be positive")
        if np.any(self.rest < 0) or np.any(self.flicker < 0) or not np.all(np.isfinite(self.rest + self.flicker)):
            raise MeasureError("a spectrum must be finite and not negative")
        self.figures = dict(figures or {})

    def __call__(self, frequency):
        f = np.asarray(frequency, dtype=float)
        if np.any(f <= 0):
            raise ValueError("a spectrum is defined at positive frequencies only")
        x = np.log(self.frequency)
        rest = np.interp(np.log(f), x, self.rest)
        coefficient = np.interp(np.log(f), x, self.flicker * self.frequency)
        return rest + coefficient / f


CurrentNoise = Spectrum


def dbc_per_hz(s_phi):
    """L(f) in dBc/Hz from a one-sided S_phi, small-angle."""
    return 10 * math.log10(s_phi / 2)


def figure_of_merit(l_dbc, carrier, offset, power_w):
    return l_dbc - 20 * math.log10(carrier / offset) + 10 * math.log10(power_w / 1e-3)


def gated_noise(white, flicker, duty):
    """Time-averaged PSD (A, B) of a noise present a share `duty` of every period.

    White noise scales with the duty. Flicker keeps the square of the duty at
    low frequency, since the gating's other harmonics move it to multiples of
    the reference, where it is negligible against the white floor.
    """
    if not 0 <= duty <= 1:
        raise MeasureError(f"duty {duty} is outside 0 to 1")
    return white * duty, flicker * duty ** 2


# ring decks

def ring_lines(band, vctrl):
    """The ring with its IP loads, vctrl held from vss and the ring on its own supply."""
    lines = [spice.corner_header(),
             spice.leaf_cells("ring_stage", "band_cell", "replica_bias", "qbuf", "tap_buffer"),
             spice.levels("ring"), "Vdd vdd 0 {vdd}", "Vring vring 0 {vdd}",
             "Vbench vbench 0 {vdd}", f"Vforce vctrl 0 {vctrl:.6f}",
             f"xring vctrl 0 {' '.join(ipdeck.bits(band, 4))} "
             + " ".join(f"ph{k}" for k in range(NODES)) + " vring 0 ring"]
    lines += ipdeck.ring_loads()
    return lines


def kick_source(times, charges):
    """PWL current into ph0, one trapezoid of the given signed charge centred on each time."""
    width = KICK_EDGE + KICK_FLAT
    points = ["0 0"]
    for time, charge in zip(times, charges):
        level = charge / width
        begin = time - width / 2 - KICK_EDGE / 2
        points += [f"{begin:.6e} 0", f"{begin + KICK_EDGE:.6e} {level:.6e}",
                   f"{begin + KICK_EDGE + KICK_FLAT:.6e} {level:.6e}",
                   f"{begin + 2 * KICK_EDGE + KICK_FLAT:.6e} 0"]
    return f"Ikick 0 ph0 PWL({' '.join(points)})"


RING_SAVES = tuple(f"v(ph{k})" for k in range(NODES)) + ("v(xring.vpb)", "v(xring.vnb)", "i(vring)")


def kick_deck(band, vctrl, kick_times, charges, stop, data_file, step=ipdeck.STEP):
    """The ring from an operating point with ph0 held high and ph4 low, kicked into ph0.

    The operating point puts the replica bias near its running level, so the
    ring settles in a few nanoseconds and the bias start-up from zero, which
    stalls ngspice on ff models, is never simulated.
    """
    vdd = spice.corner_value("vdd", 0.7)
    lines = [f"* ring ISF kicks, band {band}, vctrl {vctrl:.4f}"] + ring_lines(band, vctrl)
    if len(kick_times):
        lines.append(kick_source(kick_times, charges))
    saves = " ".join(RING_SAVES)
    lines += [f".ic v(ph0)={vdd:g} v(ph4)=0", ".option method=trap", f".tran {step} {stop:.6e}",
              f".save {saves}", ".control", "run", f"wrdata {data_file} {saves}", "quit", ".endc",
              ".end", ""]
    return "\n".join(lines)


def phase_order(count):
    """Grid indices in the order they are kicked, a stride near the golden fraction apart.

    Successive kicks then sit far apart in phase, so a slow drift of the ring
    does not turn into a slope of the ISF.
    """
    stride = int(np.ceil((1 - GOLDEN) * count))
    while math.gcd(stride, count) != 1:
        stride += 1
    return [(k * stride) % count for k in range(count)]


def kick_schedule(period, origin, after, phases=KICKS, sizes=KICK_CHARGES, checks=CHECK_PHASES):
    """Kick times, signed charges and grid index of every kick.

    Grid phase k is k/phases of a cycle after ph0's rising crossing, and the
    crossings are origin + n period. Every grid phase gets a kick of +sizes[0]
    and one of -sizes[0], and the check phases also get +sizes[1] and -sizes[1].
    The ISF comes from half the difference of the two shifts at one phase,
    which cancels the delay that a kick of either sign causes (up to 15 % of
    the largest shift at 0.25 fC, and more at larger kicks), and the kicks
    inject no net charge. Kicks are SPACING_CYCLES apart and the first comes
    after `after`.
    """
    period = measure._positive(period, "period")
    if phases < 4:
        raise MeasureError("the ISF needs four kick phases or more")
    if len(sizes) != 2 or not 0 < sizes[0] < sizes[1]:
        raise MeasureError("kick sizes must be two charges, the smaller first")
    checked = {round(fraction * phases) % phases for fraction in checks}
    cycle = math.floor((after - origin) / period) + 1
    times, charges, index = [], [], []
    for k in phase_order(phases):
        for size in sizes if k in checked else sizes[:1]:
            for sign in (1.0, -1.0):
                times.append(origin + period * (cycle + k / phases))
                charges.append(sign * size)
                index.append(k)
                cycle += SPACING_CYCLES
    return np.array(times), np.array(charges), np.array(index)


def pair_parts(steps, charges, index, size):
    """Odd and even part of the edge shift at every grid index kicked with +size and -size.

    Returns the grid indices, the odd part (half the difference of the two
    shifts) and the even part (their mean), and the positions of the two kicks.
    """
    steps = np.asarray(steps, dtype=float)
    charges = np.asarray(charges, dtype=float)
    index = np.asarray(index)
    if not steps.shape == charges.shape == index.shape:
        raise MeasureError("steps, charges and grid indices differ in shape")
    found, odd, even, positions = [], [], [], []
    for k in sorted(set(index.tolist())):
        plus = np.nonzero((index == k) & np.isclose(charges, size, rtol=1e-6, atol=0))[0]
        minus = np.nonzero((index == k) & np.isclose(charges, -size, rtol=1e-6, atol=0))[0]
        if plus.size == 0 and minus.size == 0:
            continue
        if plus.size != 1 or minus.size != 1:
            raise MeasureError(f"grid phase {k} needs one kick of each sign at {size * 1e15:g} fC")
        found.append(k)
        odd.append(0.5 * (steps[plus[0]] - steps[minus[0]]))
        even.append(0.5 * (steps[plus[0]] + steps[minus[0]]))
        positions.append((plus[0], minus[0]))
    if not found:
        raise MeasureError(f"no pair of kicks at {size * 1e15:g} fC")
    return np.array(found), np.array(odd), np.array(even), np.array(positions)


def pair_phases(phases, positions):
    """Mean phase of the two kicks of every pair, in rad."""
    phases = np.asarray(phases, dtype=float)
    first, second = phases[positions[:, 0]], phases[positions[:, 1]]
    apart = np.mod(second - first + np.pi, 2 * np.pi) - np.pi
    return np.mod(first + 0.5 * apart, 2 * np.pi)


def linearity(small, large):
    """Slope less one of the large kicks' Gamma against the small kicks' at the same phases."""
    small = np.asarray(small, dtype=float)
    large = np.asarray(large, dtype=float)
    if small.shape != large.shape or small.ndim != 1 or small.size < 1:
        raise MeasureError("linearity needs Gamma of both sizes at the same phases")
    if not np.any(small):
        raise MeasureError("the small kicks moved no phase")
    return float(np.dot(small, large) / np.dot(small, small) - 1)


def settled_period(edges, end, window=SETTLE_WINDOW, tolerance=SETTLE_TOLERANCE):
    """Mean period over the window before `end`; fails if it still drifts between its halves."""
    edges = measure._edges(edges, "edges", 2)
    first = edges[(edges >= end - window) & (edges < end - window / 2)]
    second = edges[(edges >= end - window / 2) & (edges < end)]
    if first.size < 3 or second.size < 3:
        raise MeasureError("too few edges to judge the bias settling")
    early, late = measure.frequency(first), measure.frequency(second)
    if abs(early / late - 1) > tolerance:
        raise MeasureError(f"the ring has not settled: its frequency moves by {abs(early / late - 1):.2e} "
                           f"within {window * 1e9:g} ns before the kicks")
    return 1 / measure.frequency(edges[(edges >= end - window) & (edges < end)])


# frozen bias points

# rshunt of the frozen decks, the second taken when a forced point's operating
# point fails at the first. With the RC-trimmed buffers as loads, point 4 of
# band 2 at ss_hot (0.287 V) failed at 1e9 Ohm and solved at 1e8, while a point
# of band 1 at tt failed at 1e8 and solved at 1e9 (the buffers' keepers and tap
# buffers on forced mid-swing inputs); at ss_hot the other fifteen points'
# output noise moved by under 1e-5 of itself from one shunt to the other
FROZEN_SHUNTS = (1e9, 1e8)


def frozen_deck(band, voltages, data_stem, shunt=FROZEN_SHUNTS[0]):
    """The four stages with their band banks and loads, every ring node and both bias lines forced.

    Each point of `voltages` holds ph0..ph7, vpb and vnb at one instant of the
    cycle. The starve nodes stay free, so a starve device's noise reaches ph0
    through the switching device. A .noise gives the short-circuit noise current
    into ph0 and an .ac its small-signal capacitance.
    """
    first = voltages[0]
    lines = [f"* ring frozen bias points, band {band}", spice.corner_header(),
             spice.leaf_cells("ring_stage", "band_cell", "qbuf", "tap_buffer"),
             "Vdd vdd 0 {vdd}", "Vbench vbench 0 {vdd}"]
    lines += [f"Vb{k} b{k} 0 {level}" for k, level in
              enumerate("{vdd}" if bit == "vdd" else "0" for bit in ipdeck.bits(band, 4))]
    lines += [
        f"Vph0 ph0_force 0 dc {first['ph0']:.6f} ac 1",
        "Vsense ph0 ph0_force 0",
        "Hsense sense 0 Vsense 1",
    ]
    lines += [f"Vph{k} ph{k} 0 dc {first[f'ph{k}']:.6f}" for k in range(1, NODES)]
    lines += [f"Vvpb vpb 0 dc {first['vpb']:.6f} ac 0", f"Vvnb vnb 0 dc {first['vnb']:.6f} ac 0"]
    for stage, (a, b, c, d) in enumerate(((0, 4, 1, 5), (1, 5, 2, 6), (2, 6, 3, 7), (3, 7, 4, 0))):
        lines.append(f"Xs{stage} ph{a} ph{b} ph{c} ph{d} vpb vnb 0 vdd 0 ring_stage")
    for k in range(NODES):
        lines.append(f"Xband{k} ph{k} b0 b1 b2 b3 vdd 0 band_cell")
    lines += ipdeck.ring_loads()
    # KLU breaks .noise in this ngspice, so the sparse solver is asked for. The
    # model cards set shmod=0, so each device's thermal node has no path but
    # rshunt: at 1e12 Ohm one forced point at ss, -40 C and 0.665 V (band 0,
    # 0.412 V) went to NaN and failed its operating point; at 1e9 Ohm it solves,
    # and the noise at three other points moved by under 3e-5 of itself. With
    # the RC-trimmed buffers as loads some forced points fail at one shunt and
    # solve at the other (FROZEN_SHUNTS)
    lines += [f".option sparse rshunt={shunt:g}", ".control", "set filetype=ascii"]
    low, high, per_decade = RING_SWEEP
    for index, point in enumerate(voltages):
        for node, value in point.items():
            source = {"vpb": "vvpb", "vnb": "vvnb"}.get(node, f"v{node}")
            lines.append(f"alter {source} dc={value:.6f}")
        lines += [f"noise v(sense) vph0 dec {per_decade} {low:g} {high:g} 1",
                  "setplot noise1", f"write {data_stem}{index}.raw",
                  f"ac lin 1 {CAPACITANCE_FREQUENCY:g} {CAPACITANCE_FREQUENCY:g}",
                  f"let cap{index} = -imag(i(vph0))/(2*pi*{CAPACITANCE_FREQUENCY:g})",
                  f"print cap{index}", "alter vph0 ac=0"]
        for bias in ("vnb", "vpb"):
            lines += [f"alter v{bias} ac=1", f"ac lin 1 {low:g} {low:g}",
                      f"let g{bias}{index} = real(i(vsense))", f"print g{bias}{index}", f"alter v{bias} ac=0"]
        # plots are numbered by a running count, so each point starts afresh
        lines += ["alter vph0 ac=1", "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def read_noise_raw(path):
    """Frequency and every vector of an ASCII raw file of a noise plot, the densities squared."""
    path = Path(path)
    if not path.exists():
        raise spice.SimulationError(f"{path} was not written")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split()[1] for k in range(count)]
        values = lines.index("Values:") + 1
        numbers = []
        for line in lines[values:]:
            fields = line.split()
            if fields:
                numbers.append(float(fields[-1]))
    except (StopIteration, ValueError, IndexError) as error:
        raise MeasureError(f"{path}: not a readable raw file ({error})") from error
    if len(numbers) != count * points or names[0] != "frequency":
        raise MeasureError(f"{path}: expected {count * points} values of a noise plot, found {len(numbers)}")
    table = np.array(numbers).reshape(points, count)
    vectors = {}
    for index, name in enumerate(names[1:], start=1):
        # a source listed twice (BSIM-CMG's two id terms) is kept as its sum
        vectors[name] = vectors.get(name, 0.0) + table[:, index] ** 2
    return table[:, 0], vectors


def device_noise(vectors):
    """Each device's output noise, split into its flicker part and the rest.

    A device's total is the vector that other vectors extend by a suffix
    (onoise_n.xs3.na1 has onoise_n.xs3.na1_id and onoise_n.xs3.na1_1overf).
    The device totals must add up to onoise_spectrum.
    """
    names = [name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"]
    devices = {}
    for name in names:
        if any(other.startswith(name + "_") for other in names):
            total = vectors[name]
            flicker = vectors.get(name + "_1overf", np.zeros_like(total))
            devices[name[len("onoise_"):]] = (flicker, np.maximum(total - flicker, 0.0))
    if not devices or "onoise_spectrum" not in vectors:
        raise MeasureError("the noise plot holds no device contributions")
    summed = sum(flicker + rest for flicker, rest in devices.values())
    if not np.allclose(summed, vectors["onoise_spectrum"], rtol=0.01, atol=0):
        raise MeasureError("device contributions do not add up to the output noise")
    return devices


def bias_deck(vctrl, point, gains, data_stem):
    """The replica bias on the starve gates of the four stages, with vnb and vpb weighed by the ring.

    The ring nodes are held at one frozen point, so the stages only load the
    bias lines. A controlled source adds vnb and vpb with the given gains
    (scaled to order one), and its .noise is the noise of the ring's angular
    frequency, correlation between the lines included.
    """
    lines = ["* replica bias noise weighed by the ring", spice.corner_header(),
             spice.leaf_cells("ring_stage", "replica_bias"), "Vdd vdd 0 {vdd}",
             f"Vforce vctrl 0 dc {vctrl:.6f} ac 1", "Xbias vctrl 0 vnb vpb vdd 0 replica_bias"]
    lines += [f"Vph{k} ph{k} 0 dc {point[f'ph{k}']:.6f}" for k in range(NODES)]
    for stage, (a, b, c, d) in enumerate(((0, 4, 1, 5), (1, 5, 2, 6), (2, 6, 3, 7), (3, 7, 4, 0))):
        lines.append(f"Xs{stage} ph{a} ph{b} ph{c} ph{d} vpb vnb 0 vdd 0 ring_stage")
    lines.append(f"Ephase phase 0 poly(2) vnb 0 vpb 0 0 {gains[0]:.6e} {gains[1]:.6e}")
    low, high, per_decade = PUMP_SWEEP
    lines += [f".nodeset v(vnb)={point['vnb']:.4f} v(vpb)={point['vpb']:.4f}",
              ".option sparse rshunt=1e12", ".control", "set filetype=ascii",
              f"noise v(phase) vforce dec {per_decade} {low:g} {high:g} 1", "setplot noise1",
              f"write {data_stem}.raw", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def frozen_points(time, waves, start, period, points=POINTS):
    """Node and bias voltages at `points` instants spread over one cycle from `start`."""
    names = [f"ph{k}" for k in range(NODES)] + ["vpb", "vnb"]
    instants = start + period * np.arange(points) / points
    return instants, [{name: measure.value_at(time, wave, when) for name, wave in zip(names, waves)}
                      for when in instants]


# ring phase noise

def check_frequency(period, frequency_guess):
    """Fail unless the ring's period is within FREQUENCY_TOLERANCE of the expected frequency, if any."""
    if frequency_guess is not None and abs(frequency_guess * period - 1) > FREQUENCY_TOLERANCE:
        raise MeasureError(f"the ring runs at {1e-9 / period:.4f} GHz, more than "
                           f"{FREQUENCY_TOLERANCE:.0%} from the expected {frequency_guess * 1e-9:.4f} GHz")


def ring_runs(directory, name, band, vctrl, frequency_guess, kicks, sizes, step):
    """Settling run, then the kick run from the same start with the kicks placed by its period.

    The two runs share their start and step, so up to the first kick the kick
    run repeats the settling run, and the kicks land at the planned phases of
    the ring's own period. Returns the kick run's time and waves, the kicks and
    the settled period.
    """
    vdd = spice.corner_value("vdd", 0.7)
    spice.run(kick_deck(band, vctrl, [], [], SETTLE, f"{name}_settle.dat", step), directory,
              f"{name}_settle")
    t, waves = spice.read_wrdata(directory / f"{name}_settle.dat", len(RING_SAVES), SETTLE)
    series = edge_series(t, waves[:NODES], vdd)
    period = settled_period(series[1], SETTLE)
    check_frequency(period, frequency_guess)
    rising = series[0][series[0] > SETTLE - SETTLE_WINDOW]
    origin = float(np.mean(rising - period * np.arange(rising.size)))

    times, charges, index = kick_schedule(period, origin, SETTLE + 0.5 * period, kicks, sizes)
    stop = times[-1] + (SPACING_CYCLES + 0.5) * period
    spice.run(kick_deck(band, vctrl, times, charges, stop, f"{name}.dat", step), directory, name)
    t, waves = spice.read_wrdata(directory / f"{name}.dat", len(RING_SAVES), stop)
    return t, waves, times, charges, index, period


def ring_phase_noise(directory, band, vctrl, frequency_guess=None, kicks=KICKS, points=POINTS,
                     sizes=KICK_CHARGES, step=None):
    """S_phi(f) of the free-running ring at one band and vctrl, from kicks and frozen .noise.

    A settling run of the ring with its IP loads gives its period, and a second
    run from the same start kicks ph0 at `kicks` phases of that period with
    both signs of sizes[0], and at the check phases with both signs of sizes[1]
    as well. The cycle before the first kick gives the frozen bias points, where
    a .noise finds the noise current into ph0, and .ac runs the node capacitance
    and the current that each bias line pushes into ph0. A last .noise on the
    replica bias weighs vnb and vpb by those currents and the ISF.
    frequency_guess, if given, is the frequency the caller expects (the locked
    frequency, for example), and the ring must run within FREQUENCY_TOLERANCE
    of it. The runs use the corner's IP step unless `step` is given.
    The ASAP7 cards carry no noise parameters, so every noise figure comes from
    the BSIM-CMG defaults.
    """
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    vdd = spice.corner_value("vdd", 0.7)
    name = f"isf_b{band}_v{round(vctrl * 1000)}"

    # settling and kick runs, again at 1 ps if ngspice's step collapses
    step = step or ipdeck.default_step()
    try:
        t, waves, times, charges, index, period = ring_runs(directory, name, band, vctrl, frequency_guess,
                                                            kicks, sizes, step)
    except spice.SimulationError as error:
        if "Timestep too small" not in str(error) or step == RING_FALLBACK_STEP:
            raise
        step = RING_FALLBACK_STEP
        t, waves, times, charges, index, period = ring_runs(directory, name, band, vctrl, frequency_guess,
                                                            kicks, sizes, step)
    series = edge_series(t, waves[:NODES], vdd)
    period = settled_period(series[1], times[0] - 0.5 * period)
    fit = fit_phase_steps(series[1:], times, period)
    if fit["residual_rms"] > FIT_RESIDUAL_LIMIT:
        raise MeasureError(f"edge fit leaves {fit['residual_rms'] * 1e15:.1f} fs rms, "
                           f"over {FIT_RESIDUAL_LIMIT * 1e15:g} fs")
    phases = kick_phases(fit, series[0][series[0] > times[0] - 8 * period], times)

    # odd part of each pair for the ISF, both sizes at the check phases
    grid, odd, even, positions = pair_parts(fit["steps"], charges, index, sizes[0])
    sample_phases = pair_phases(phases, positions)
    gap = largest_phase_gap(sample_phases)
    if gap > PHASE_GAP_LIMIT:
        raise MeasureError(f"kicks leave a phase gap of {np.degrees(gap):.0f} deg")
    check_grid, check_odd, check_even, _ = pair_parts(fit["steps"], charges, index, sizes[1])
    small_at_check = odd[np.searchsorted(grid, check_grid)] / sizes[0]
    nonlinearity = linearity(small_at_check, check_odd / sizes[1])
    if abs(nonlinearity) > LINEARITY_LIMIT:
        raise MeasureError(f"Gamma moves by {nonlinearity:+.1%} from the small kicks to the large")

    # frozen bias points over the cycle before the kicks
    reference = series[0][series[0] < times[0] - 1.5 * period][-1]
    instants, voltages = frozen_points(t, waves[:NODES + 2], reference, period, points)
    frozen = f"frozen_b{band}_v{round(vctrl * 1000)}"
    try:
        log = spice.run(frozen_deck(band, voltages, f"{frozen}_"), directory, frozen)
    except spice.SimulationError as error:
        if "Timestep too small" not in str(error):
            raise
        print(f"note: {frozen}: an operating point failed at rshunt {FROZEN_SHUNTS[0]:g}, "
              f"run again at {FROZEN_SHUNTS[1]:g}", file=sys.stderr)
        log = spice.run(frozen_deck(band, voltages, f"{frozen}_", FROZEN_SHUNTS[1]), directory, frozen)
    capacitance = np.array(list(spice.measures(log, [f"cap{k}" for k in range(points)]).values()))
    bias_current = {line: np.array(list(spice.measures(log, [f"g{line}{k}" for k in range(points)]).values()))
                    for line in ("vnb", "vpb")}
    if np.any(capacitance <= 0):
        raise MeasureError("the node's small-signal capacitance is not positive at every point")
    white = np.zeros(points)
    flicker = {}
    for k in range(points):
        frequency, vectors = read_noise_raw(directory / f"{frozen}_{k}.raw")
        at = int(np.argmin(np.abs(np.log(frequency / RING_NOISE_AT))))
        for device, (part, rest) in device_noise(vectors).items():
            white[k] += rest[at]
            flicker.setdefault(device, np.zeros(points))[k] = part[at] * frequency[at]
    devices = sorted(flicker)
    flicker = np.array([flicker[device] for device in devices])

    # ISF, normalised to qmax = mean C times the swing
    inside = (t >= reference) & (t <= reference + period)
    swing = float(waves[0][inside].max() - waves[0][inside].min())
    qmax = float(capacitance.mean()) * swing
    gammas = isf_samples(odd, fit["period"], np.full(odd.size, sizes[0]), qmax)
    gamma_rms, gamma_dc = isf_figures(sample_phases, gammas)
    check_gammas = [isf_samples(values, fit["period"], np.full(values.size, size), qmax)
                    for values, size in ((small_at_check * sizes[0], sizes[0]), (check_odd, sizes[1]))]

    sensitivity = isf_on_grid(sample_phases, gammas, 2 * np.pi * (instants - reference) / period) / qmax
    cw, cf = phase_noise_coefficients(sensitivity, white, flicker)
    # bias lines, common to every node
    gains = np.array([NODES * float(np.mean(sensitivity * bias_current[line])) for line in ("vnb", "vpb")])
    scale = float(np.max(np.abs(gains)))
    if not scale > 0:
        raise MeasureError("the bias lines move no phase")
    stem = f"bias_b{band}_v{round(vctrl * 1000)}"
    spice.run(bias_deck(vctrl, voltages[0], gains / scale, stem), directory, stem)
    frequency, vectors = read_noise_raw(directory / f"{stem}.raw")
    bias_flicker, bias_rest = split(device_noise(vectors))
    bias = Spectrum(frequency, bias_rest * scale ** 2, bias_flicker * scale ** 2)
    # the same deck's gain from vctrl is the oscillator gain that the ISF predicts
    kvco = scale * math.sqrt(vectors["onoise_spectrum"][0] / vectors["inoise_spectrum"][0]) / (2 * np.pi)
    # repeated instances (npb1 to npb4) are summed as one group
    at = int(np.argmin(np.abs(np.log(frequency / 1e6))))
    bias_shares = {}
    for device, (part, rest) in device_noise(vectors).items():
        group = re.sub(r"\d+$", "", device) if device.startswith("n.") else device
        bias_shares[group] = bias_shares.get(group, 0.0) + float(part[at] + rest[at])
    bias_total = sum(bias_shares.values())

    shares = {device: phase_noise_coefficients(sensitivity, np.zeros(points), row[None, :])[1] / cf
              for device, row in zip(devices, flicker)} if cf > 0 else {}

    # ring power from its own supply over the settled window
    power = measure.mean_power(t, -waves[NODES + 2], vdd, reference - 4 * period, reference + period)
    carrier = 1 / fit["period"]
    noise = PhaseNoise(cw, cf, bias)
    at_1mhz = float(noise(1e6))
    omega2 = (2 * np.pi * 1e6) ** 2
    l_1mhz = dbc_per_hz(at_1mhz)
    simple = NODES * gamma_rms ** 2 * float(np.mean(white)) / qmax ** 2 / (2 * np.pi * 1e6) ** 2
    noise.figures = {
        "band": band, "vctrl_v": vctrl, "frequency_hz": carrier,
        "gamma_rms": gamma_rms, "gamma_dc": gamma_dc,
        "check_phases_rad": sample_phases[np.searchsorted(grid, check_grid)],
        "check_gammas_small": check_gammas[0], "check_gammas_large": check_gammas[1],
        "linearity": nonlinearity, "qmax_c": qmax, "node_capacitance_f": float(capacitance.mean()),
        "swing_v": swing, "kick_charges_c": tuple(sizes), "kick_count": times.size, "step": step,
        "fit_residual_s": fit["residual_rms"], "largest_gap_rad": gap,
        "odd_steps_s": odd, "even_steps_s": even, "check_even_steps_s": check_even,
        "even_share": float(np.max(np.abs(even)) / np.max(np.abs(odd))),
        "white_mean_a2_hz": float(np.mean(white)), "white_max_a2_hz": float(np.max(white)),
        "flicker_mean_a2": float(np.mean(flicker.sum(axis=0))),
        "flicker_corner_hz": float(np.mean(flicker.sum(axis=0)) / np.mean(white)),
        "s_phi_1mhz": at_1mhz, "l_1mhz_dbc": l_1mhz,
        "l_1mhz_white_dbc": dbc_per_hz(cw / omega2),
        "l_1mhz_devices_dbc": dbc_per_hz(float(PhaseNoise(cw, cf)(1e6))),
        "l_1mhz_bias_dbc": dbc_per_hz(float(bias(1e6)) / omega2),
        "l_100khz_dbc": dbc_per_hz(float(noise(1e5))),
        "bias_gain_hz_per_v": gains / (2 * np.pi), "kvco_from_isf_hz_per_v": kvco,
        "bias_shares": dict(sorted(((group, value / bias_total) for group, value in bias_shares.items()
                                    if value >= 0.005 * bias_total), key=lambda item: -item[1])),
        "l_1mhz_stationary_dbc": dbc_per_hz(simple),
        "flicker_corner_phase_hz": cf / cw if cw > 0 else math.inf,
        "power_w": power, "fom_dbc": figure_of_merit(l_1mhz, carrier, 1e6, power),
        "phases_rad": sample_phases, "gammas": gammas, "kick_phases_rad": phases, "charges_c": charges,
        "instants_s": instants - reference, "white_a2_hz": white, "flicker_a2": flicker.sum(axis=0),
        "flicker_shares": dict(sorted(shares.items(), key=lambda item: -item[1])[:6]),
        "capacitance_f": capacitance,
    }
    return noise


# pump

def netlist_text(path, depth=0):
    """A netlist's text with its .include lines replaced by the files they name."""
    path = Path(path)
    if not path.exists():
        raise NoiseError(f"{path} does not exist")
    if depth > 8:
        raise NoiseError(f"{path}: includes nest deeper than 8")
    lines = []
    for line in path.read_text().splitlines():
        words = line.split(None, 1)
        if words and words[0].lower() == ".include" and len(words) == 2:
            target = Path(words[1].strip().strip('"').strip("'"))
            lines.append(netlist_text(target if target.is_absolute() else path.parent / target, depth + 1))
        else:
            lines.append(line)
    return "\n".join(lines)


def subcircuit(name):
    """Lines of one subcircuit from the signoff netlist, or from build/netlist outside signoff."""
    netlist = os.environ.get("SIGNOFF_NETLIST")
    path = Path(netlist) if netlist else spice.ROOT / "build" / "netlist" / f"{name}.sp"
    text = netlist_text(path).replace("\n+", " ")
    match = re.search(rf"^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise NoiseError(f"no subcircuit {name} in {path}")
    return match.group(1).split(), [line for line in match.group(2).splitlines()
                                    if line.strip() and not line.startswith("*")]


TERMINALS = {"n": 4, "m": 4, "c": 2, "r": 2}


def flatten(name, connections, prefix):
    """Instance lines of a subcircuit at the top level, so its inner nodes can be driven.

    connections maps ports to top-level nodes. Inner nodes and device names get
    the prefix.
    """
    ports, body = subcircuit(name)
    if set(connections) != set(ports):
        raise NoiseError(f"{name} has ports {' '.join(ports)}")
    lines = []
    for line in body:
        words = line.split()
        kind = words[0][0].lower()
        if kind not in TERMINALS:
            raise NoiseError(f"{name}: cannot flatten '{line}'")
        count = TERMINALS[kind]
        nodes = [connections.get(node, f"{prefix}{node}") for node in words[1:1 + count]]
        lines.append(" ".join([f"{words[0]}_{prefix.rstrip('_')}"] + nodes + words[1 + count:]))
    return lines


OTA_NODES = ("tail", "drain_a", "drain_b", "fold")


def pump_deck(code, vctrl, state, bias=None, data_stem="pump"):
    """The pump with vctrl held through a sense source, up and dn both off or both on.

    Off, the servo runs and sets the up source's gate. On, that gate and the
    dummy node are held at their servo values by noiseless sources, as the
    pump's capacitors hold them through a reset pulse.
    """
    on = state == "on"
    level = "{vdd}" if on else "0"
    inverse = "0" if on else "{vdd}"
    connections = {"up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb", "b0": "b0", "b1": "b1",
                   "b2": "b2", "b3": "b3", "iref": "iref", "pd": "0", "vctrl": "vctrl", "vdd": "vdd", "vss": "0"}
    # Outside sign-off the cell netlist is included as well, for the mismatch_sigma
    # default that the flattened devices use. Its subcircuit itself goes unused.
    lines = [f"* pump noise, code {code}, {state}", spice.corner_header(), spice.leaf_cells("cp"),
             "Vdd vdd 0 {vdd}", "Iref vdd iref 20u", f"Vup up 0 {level}", f"Vupb upb 0 {inverse}",
             f"Vdn dn 0 {level}", f"Vdnb dnb 0 {inverse}"]
    lines += [f"Vb{k} b{k} 0 {'{vdd}' if bit == 'vdd' else 0}" for k, bit in enumerate(ipdeck.bits(code, 4))]
    lines += [f"Vhold vctrl_force 0 dc {vctrl:.6f} ac 1", "Vsense vctrl vctrl_force 0",
              "Hsense sense 0 Vsense 1"]
    lines += flatten("cp", connections, "cp_")
    if on:
        lines += [f"Vgate cp_source_gate 0 dc {bias['source_gate']:.6f}",
                  f"Vdummy cp_dummy 0 dc {bias['dummy']:.6f}"]
    else:
        lines.append(f".nodeset v(iref)=0.3 v(cp_dummy)={vctrl} v(cp_source_gate)=0.38 v(cp_tail)=0.1")
    low, high, per_decade = PUMP_SWEEP
    sweep = f"dec {per_decade} {low:g} {high:g} 1"
    # KLU breaks .noise in this ngspice, so the sparse solver is asked for
    lines += [".option sparse rshunt=1e12", ".control", "set filetype=ascii", "op",
              "let gate_v = v(cp_source_gate)", "let dummy_v = v(cp_dummy)", "let held_a = i(vsense)",
              "print gate_v dummy_v held_a",
              f"noise v(sense) vhold {sweep}", "setplot noise1", f"write {data_stem}_out.raw"]
    if on:
        lines += ["alter vhold ac=0", "alter vgate ac=1",
                  f"ac lin 1 {low:g} {low:g}", "let gm_up = abs(real(i(vsense)))", "print gm_up"]
    else:
        lines += ["destroy all", f"noise v(cp_source_gate) vhold {sweep}", "setplot noise1",
                  f"write {data_stem}_gate.raw"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def ota_devices():
    """Names, as the noise plot gives them, of the pump's servo amplifier devices."""
    connections = {port: port for port in subcircuit("cp")[0]}
    names = []
    for line in flatten("cp", connections, "cp_"):
        words = line.split()
        if words[0][0].lower() == "n" and any(node in (f"cp_{n}" for n in OTA_NODES) for node in words[1:5]):
            names.append(words[0].lower())
    if not names:
        raise NoiseError("no servo amplifier devices found in cp")
    return names


def split(devices, names=None):
    """Summed flicker part and rest of the chosen devices (every device by default)."""
    missing = [name for name in (names or []) if name not in devices]
    if missing:
        raise MeasureError(f"devices missing from the noise plot: {', '.join(missing)}")
    chosen = [devices[name] for name in (names if names is not None else devices)]
    return sum(part for part, _ in chosen), sum(rest for _, rest in chosen)


def pump_current_noise(directory, code, vctrl, treset, fref=ipdeck.REF_FREQUENCY):
    """S_i(f) into vctrl of the pump in lock, where up and dn both pulse for treset.

    The on-state noise is that of the pump's sources, mirrors and switches with
    the up gate held, plus the servo amplifier's own noise on that gate through
    the up source's gm. The servo would cancel the part of the source noise
    that it tracks, which this leaves in, so the figure is an upper bound
    inside the servo's bandwidth. The off-state noise is the switches' leakage.
    """
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    treset = measure._positive(treset, "treset")
    duty = treset * fref
    if duty >= 1:
        raise MeasureError(f"treset {treset:.3g} s fills the reference period")
    stem = f"pump_c{code}_v{round(vctrl * 1000)}"

    off_log = spice.run(pump_deck(code, vctrl, "off", data_stem=f"{stem}_off"), directory, f"{stem}_off")
    found = spice.measures(off_log, ["gate_v", "dummy_v", "held_a"])
    bias = {"source_gate": found["gate_v"], "dummy": found["dummy_v"]}
    if abs(bias["dummy"] - vctrl) > 0.02:
        raise MeasureError(f"the servo holds dummy {bias['dummy']:.4f} V against vctrl {vctrl:.4f} V")
    on_log = spice.run(pump_deck(code, vctrl, "on", bias, f"{stem}_on"), directory, f"{stem}_on")
    on_found = spice.measures(on_log, ["held_a", "gm_up"])
    gm = on_found["gm_up"]

    frequency, off_vectors = read_noise_raw(directory / f"{stem}_off_out.raw")
    on_frequency, on_vectors = read_noise_raw(directory / f"{stem}_on_out.raw")
    gate_frequency, gate_vectors = read_noise_raw(directory / f"{stem}_off_gate.raw")
    if not (np.array_equal(frequency, on_frequency) and np.array_equal(frequency, gate_frequency)):
        raise MeasureError("the pump's noise sweeps differ in frequency")
    off_flicker, off_rest = split(device_noise(off_vectors))
    on_flicker, on_rest = split(device_noise(on_vectors))
    gate_flicker, gate_rest = split(device_noise(gate_vectors), ota_devices())

    white, flicker = gated_noise(on_rest + gm ** 2 * gate_rest, on_flicker + gm ** 2 * gate_flicker, duty)
    leak_white, leak_flicker = gated_noise(off_rest, off_flicker, 1 - duty)
    noise = CurrentNoise(frequency, white + leak_white, flicker + leak_flicker)
    at = int(np.argmin(np.abs(np.log(frequency / 1e6))))
    noise.figures = {
        "code": code, "vctrl_v": vctrl, "treset_s": treset, "duty": duty,
        "on_net_current_a": on_found["held_a"], "off_leakage_a": found["held_a"], "gm_up_s": gm,
        "on_1mhz_a2_hz": float(on_rest[at] + on_flicker[at]),
        "on_white_1mhz_a2_hz": float(on_rest[at]),
        "on_flicker_1mhz_a2_hz": float(on_flicker[at]),
        "servo_1mhz_a2_hz": float(gm ** 2 * (gate_rest[at] + gate_flicker[at])),
        "off_1mhz_a2_hz": float(off_rest[at] + off_flicker[at]),
        "s_i_1mhz": float(noise(1e6)),
        "s_i_10mhz": float(noise(1e7)),
        "s_i_1mhz_leakage": float(leak_white[at] + leak_flicker[at]),
    }
    return noise
