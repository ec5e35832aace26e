"""Edge, period and timing measurements on simulated waveforms."""

from collections import namedtuple

import numpy as np


class MeasureError(Exception):
    pass


Spacing = namedtuple("Spacing", "signed absolute")
StepMetrics = namedtuple("StepMetrics", "rise_time overshoot overshoot_pct initial final")


def _edges(edges, name="edges", minimum=1):
    """Edge times as a 1-D float array, checked finite and strictly increasing."""
    try:
        edges = np.asarray(edges, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name}: not a list of times ({error})") from error
    if edges.ndim != 1:
        raise MeasureError(f"{name}: expected a flat list of times, got shape {edges.shape}")
    if edges.size < minimum:
        raise MeasureError(f"{name}: needs {minimum} edges or more, got {edges.size}")
    if not np.all(np.isfinite(edges)):
        raise MeasureError(f"{name}: contains non-finite times")
    if not np.all(np.diff(edges) > 0):
        raise MeasureError(f"{name}: times are not strictly increasing")
    return edges


def _positive(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name}: not a number") from error
    if not np.isfinite(value) or value <= 0:
        raise MeasureError(f"{name}: must be finite and positive, got {value}")
    return value


def crossings(time, value, level, rising=True):
    """Times at which value crosses level in one direction, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("waveform needs matching time and value arrays of two points or more")
    if not np.all(np.isfinite(value)) or not np.all(np.diff(time) >= 0):
        raise MeasureError("waveform has non-finite values or time running backwards")
    above = value >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def rising_edges(time, value, level):
    """Rising crossings of level; a waveform without one is an error."""
    edges = crossings(time, value, level, rising=True)
    if edges.size == 0:
        raise MeasureError(f"no rising crossing of {level}")
    return edges


def falling_edges(time, value, level):
    """Falling crossings of level; a waveform without one is an error."""
    edges = crossings(time, value, level, rising=False)
    if edges.size == 0:
        raise MeasureError(f"no falling crossing of {level}")
    return edges


def periods(edges, skip=0):
    """Intervals between successive edges, after dropping `skip` edges."""
    edges = _edges(edges)[skip:]
    if edges.size < 2:
        raise MeasureError("periods need two edges or more after the skip")
    return np.diff(edges)


def frequency(edges, skip=0):
    """Mean frequency from rising-edge times, after dropping `skip` edges."""
    edges = _edges(edges)[skip:]
    if edges.size < 2:
        raise MeasureError("frequency needs two edges or more")
    return (edges.size - 1) / (edges[-1] - edges[0])


def cycles_window(edges, start, window, cycles):
    """Length of a window from start that holds `cycles` whole periods, never less than window.

    A window that already holds them is returned as it is. Otherwise the period
    is the median spacing of the edges after start, or of every edge where
    fewer than two lie after it, and the window is stretched to cycles + 2 of
    them to cover its phase against the edges and a drift of the estimate.
    """
    edges = _edges(edges, "edges for the period", 2)
    if isinstance(cycles, bool) or not isinstance(cycles, int) or cycles < 1:
        raise MeasureError(f"cycles must be a positive whole number, not {cycles!r}")
    window = _positive(window, "window")
    inside = edges[edges >= start]
    if np.count_nonzero(inside <= start + window) >= cycles + 1:
        return window
    basis = inside if inside.size >= 2 else edges
    return max(window, (cycles + 2) * float(np.median(np.diff(basis))))


def tie_pp(edges_a, edges_b, skip_before, window):
    """Peak-to-peak, detrended, of edges_b minus edges_a over [skip_before, skip_before + window).

    An edge lying within the shift of a window end can fall inside in one run and
    outside in the other, which is reported as a count mismatch; put the window
    ends between edges.
    """
    edges_a = _edges(edges_a, "edges_a", 2)
    edges_b = _edges(edges_b, "edges_b", 2)
    window = _positive(window, "window")
    start, stop = float(skip_before), float(skip_before) + window

    # edges in the window
    a = edges_a[(edges_a >= start) & (edges_a < stop)]
    b = edges_b[(edges_b >= start) & (edges_b < stop)]
    if a.size != b.size:
        raise MeasureError(f"runs have {a.size} and {b.size} edges in the window")
    if a.size < 3:
        raise MeasureError("TIE needs three edges or more in the window")

    # pairing check
    half_period = 0.5 * np.median(np.diff(a))
    difference = b - a
    if np.any(np.abs(difference) >= half_period):
        raise MeasureError("matching edges are half a period or more apart")

    # linear trend removed
    slope, offset = np.polyfit(a - a[0], difference, 1)
    residual = difference - (offset + slope * (a - a[0]))
    return float(residual.max() - residual.min())


def overlap_min_pct(bands):
    """Least shared span of adjacent bands, in percent of the narrower span."""
    try:
        bands = np.asarray(bands, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"bands: not a list of (f_min, f_max) ({error})") from error
    if bands.ndim != 2 or bands.shape[1] != 2 or bands.shape[0] < 2:
        raise MeasureError("bands must be two or more (f_min, f_max) pairs")
    if not np.all(np.isfinite(bands)):
        raise MeasureError("bands contain non-finite frequencies")
    low, high = bands[:, 0], bands[:, 1]
    if not np.all(high > low):
        raise MeasureError("every band needs f_max above f_min")

    shared = np.minimum(high[:-1], high[1:]) - np.maximum(low[:-1], low[1:])
    narrower = np.minimum(high[:-1] - low[:-1], high[1:] - low[1:])
    return float(np.min(100.0 * shared / narrower))


def _cycle_edges(reference, others):
    """For each cycle of reference, the one edge of every other list inside it.

    Returns (starts, periods, matrix) where matrix[i, k] is the edge of others[k]
    in [reference[i], reference[i + 1]). A cycle holding no edge or two edges of
    a list makes the result None, so the caller can decide.
    """
    starts = reference[:-1]
    ends = reference[1:]
    matrix = np.empty((starts.size, len(others)))
    for k, edges in enumerate(others):
        first = np.searchsorted(edges, starts, side="left")
        last = np.searchsorted(edges, ends, side="left")
        if np.any(last - first != 1):
            return starts, ends - starts, None
        matrix[:, k] = edges[first]
    return starts, ends - starts, matrix


def phase_order_ok(edge_lists, period, tolerance=0.4, period_tolerance=0.2):
    """True when eight phases rise in list order, each an eighth of a period after the last.

    Every cycle of phase 0 must hold exactly one edge of each other phase, in
    order, with each gap (the last one wrapping to the next phase-0 edge) within
    `tolerance` eighths of that cycle's own period, and the cycle must lie within
    `period_tolerance` of `period`. Checking against the cycle's own period is
    what rejects the third-harmonic mode, whose gaps in time equal the wanted
    mode's.
    """
    if len(edge_lists) != 8:
        raise MeasureError(f"phase order needs eight edge lists, got {len(edge_lists)}")
    lists = [_edges(e, f"phase {k}", 1) for k, e in enumerate(edge_lists)]
    if lists[0].size < 2:
        raise MeasureError("phase 0 needs two edges or more")
    period = _positive(period, "period")

    starts, cycle, matrix = _cycle_edges(lists[0], lists[1:])
    if matrix is None:
        return False
    if np.any(np.abs(cycle / period - 1.0) > period_tolerance):
        return False

    times = np.column_stack([starts, matrix, starts + cycle])
    gaps = np.diff(times, axis=1) / (cycle[:, None] / 8.0)
    return bool(np.all(np.abs(gaps - 1.0) <= tolerance))


def spacing_errors_deg(edges0, edges90, edges180, edges270):
    """Adjacent rising-edge spacings, averaged over the cycles of clk0, less 90 degrees.

    Returns Spacing(signed, absolute), each four values for 0-90, 90-180,
    180-270 and 270-0.
    """
    lists = [_edges(e, name, 1) for e, name in
             ((edges0, "clk0"), (edges90, "clk90"), (edges180, "clk180"), (edges270, "clk270"))]
    if lists[0].size < 2:
        raise MeasureError("clk0 needs two edges or more")

    starts, cycle, matrix = _cycle_edges(lists[0], lists[1:])
    if matrix is None:
        raise MeasureError("some clk0 cycle does not hold exactly one edge of each other phase")

    times = np.column_stack([starts, matrix, starts + cycle])
    spacing = 360.0 * np.diff(times, axis=1) / cycle[:, None]
    signed = spacing.mean(axis=0) - 90.0
    return Spacing(signed, np.abs(signed))


def duty_pct(rising, falling):
    """Total high time as a share of the total period, over every full cycle."""
    rising = _edges(rising, "rising", 2)
    falling = _edges(falling, "falling", 1)

    starts, cycle, matrix = _cycle_edges(rising, [falling])
    if matrix is None:
        raise MeasureError("rising and falling edges do not alternate")
    return float(100.0 * np.sum(matrix[:, 0] - starts) / np.sum(cycle))


def phase_error_trajectory(ref_edges, fb_edges):
    """(ref times, fb minus ref) for every reference edge, each paired with its nearest fb edge.

    Reference edges beyond half a reference period outside the span of fb edges
    are dropped, since their nearest fb edge belongs to another cycle.
    """
    ref = _edges(ref_edges, "ref_edges", 2)
    fb = _edges(fb_edges, "fb_edges", 2)
    half = 0.5 * np.median(np.diff(ref))
    ref = ref[(ref > fb[0] - half) & (ref < fb[-1] + half)]
    if ref.size == 0:
        raise MeasureError("no reference edge lies within the span of fb edges")

    after = np.clip(np.searchsorted(fb, ref), 1, fb.size - 1)
    before = after - 1
    nearest = np.where(np.abs(fb[after] - ref) < np.abs(fb[before] - ref), after, before)
    return ref, fb[nearest] - ref


def static_phase_offset_ps(errors, count=32):
    """Mean of the last `count` phase errors, in ps."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < count:
        raise MeasureError(f"static phase offset needs {count} errors or more")
    if not np.all(np.isfinite(errors)):
        raise MeasureError("phase errors contain non-finite values")
    return float(1e12 * errors[-count:].mean())


def settling_time(trajectory_times, errors, band_ps, count=32):
    """Time of the first sample after which the error stays within band_ps of its final value.

    The final value is the mean of the last `count` errors. An error that leaves
    the band at its last sample has not settled, which is an error.
    """
    times = _edges(trajectory_times, "trajectory_times", 1)
    errors = np.asarray(errors, dtype=float)
    if errors.shape != times.shape:
        raise MeasureError("times and errors differ in length")
    band = _positive(band_ps, "band_ps") * 1e-12
    final = static_phase_offset_ps(errors, count) * 1e-12

    outside = np.nonzero(np.abs(errors - final) > band)[0]
    if outside.size == 0:
        return float(times[0])
    if outside[-1] == times.size - 1:
        raise MeasureError("phase error has not settled within the band by the last sample")
    return float(times[outside[-1] + 1])


def locked(ref_edges, fb_edges, ring_edges, n, window=32, spread_ps=2):
    """1 when the last `window` reference cycles are locked, else 0.

    The cycles are bounded by the last window + 1 reference edges. Lock needs
    the fb-to-ref time at those edges to spread by at most spread_ps, and exactly
    n ring rising edges in each interval between the matching fb edges.
    """
    if int(n) != n or n < 1:
        raise MeasureError(f"n must be a positive integer, got {n}")
    if int(window) != window or window < 1:
        raise MeasureError(f"window must be a positive integer, got {window}")
    spread = _positive(spread_ps, "spread_ps") * 1e-12
    ring = _edges(ring_edges, "ring_edges", 1)

    ref, error = phase_error_trajectory(ref_edges, fb_edges)
    if ref.size < window + 1:
        raise MeasureError(f"lock needs {window + 1} paired reference edges, got {ref.size}")
    ref, error = ref[-window - 1:], error[-window - 1:]
    fb = ref + error
    if ring[0] > fb[0] or ring[-1] < fb[-1]:
        raise MeasureError("ring edges do not cover the fb edges of the lock window")

    if error.max() - error.min() > spread:
        return 0
    counts = np.diff(np.searchsorted(ring, fb, side="right"))
    return int(np.all(counts == n))


def cycle_counts_ok(fb_edges, ring_edges, n):
    """1 when every interval between successive fb edges holds exactly n ring rising edges."""
    if int(n) != n or n < 1:
        raise MeasureError(f"n must be a positive integer, got {n}")
    fb = _edges(fb_edges, "fb_edges", 2)
    ring = _edges(ring_edges, "ring_edges", 1)
    if ring[0] > fb[0] or ring[-1] < fb[-1]:
        raise MeasureError("ring edges do not cover the fb edges")
    counts = np.diff(np.searchsorted(ring, fb, side="right"))
    return int(np.all(counts == n))


def corrects(errors, cycles, minimum_ps=10.0, fraction=0.5):
    """1 when a phase error is corrected with the right sign within `cycles` reference cycles.

    The first step must move the error towards zero, and the mean of the errors
    at cycles - 2 to cycles must be within fraction of the initial error on
    either side of zero.
    """
    errors = np.asarray(errors, dtype=float)
    if int(cycles) != cycles or cycles < 3:
        raise MeasureError(f"cycles must be an integer of 3 or more, got {cycles}")
    if errors.ndim != 1 or errors.size < cycles + 1:
        raise MeasureError(f"a correction check needs {cycles + 1} errors, got {errors.size}")
    if not np.all(np.isfinite(errors[:cycles + 1])):
        raise MeasureError("phase errors contain non-finite values")
    initial = errors[0]
    if abs(initial) < minimum_ps * 1e-12:
        raise MeasureError(f"initial error {1e12 * initial:.3f} ps is below {minimum_ps} ps")
    first_towards_zero = np.sign(initial - errors[1]) == np.sign(initial)
    late = errors[cycles - 2:cycles + 1].mean()
    return int(bool(first_towards_zero) and abs(late) < fraction * abs(initial))


def step_response_metrics(times, phase, tail=8, final=None):
    """10-90 % rise time and peak overshoot of a step response.

    The step runs from the first sample to the mean of the last `tail` samples,
    in either direction, or to `final` where the response is cut before it
    settles. Overshoot is the peak excursion beyond the final value, in the
    units of phase and in percent of the step. With `final` given the peak must
    lie before the last sample.
    """
    times = _edges(times, "times", tail + 2)
    phase = np.asarray(phase, dtype=float)
    if phase.shape != times.shape:
        raise MeasureError("times and phase differ in length")
    if not np.all(np.isfinite(phase)):
        raise MeasureError("phase contains non-finite values")

    initial = phase[0]
    cut = final is not None
    if cut and not np.isfinite(final):
        raise MeasureError("final value is not finite")
    final = float(final) if cut else phase[-tail:].mean()
    step = final - initial
    if abs(step) <= 1e-9 * max(abs(initial), abs(final), 1e-30):
        raise MeasureError("response has no step")
    normal = (phase - initial) / step

    # interpolated first crossings of 10 % and 90 %
    crossing = []
    for level in (0.1, 0.9):
        index = np.nonzero(normal >= level)[0]
        if index.size == 0:
            raise MeasureError(f"response never reaches {level:.0%} of its step")
        i = index[0]
        t0, t1, y0, y1 = times[i - 1], times[i], normal[i - 1], normal[i]
        crossing.append(t0 + (level - y0) * (t1 - t0) / (y1 - y0))

    peak = normal.max() - 1.0
    if cut and int(np.argmax(normal)) == normal.size - 1:
        raise MeasureError("the response is cut before its peak")
    return StepMetrics(float(crossing[1] - crossing[0]), float(peak * abs(step)),
                       float(100.0 * peak), float(initial), float(final))


def _waveform(time, value):
    """Time and value as float arrays, checked for matching length and forward time."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("waveform needs matching time and value arrays of two points or more")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise MeasureError("waveform has non-finite times or values")
    if not np.all(np.diff(time) >= 0):
        raise MeasureError("waveform has time running backwards")
    return time, value


def value_at(time, value, when):
    """Linearly interpolated value at one time inside the waveform."""
    time, value = _waveform(time, value)
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"time {when:.4e} lies outside the waveform ({time[0]:.4e} to {time[-1]:.4e})")
    return float(np.interp(when, time, value))


def window_mean(time, value, start, stop):
    """Mean of the linearly interpolated waveform from start to stop."""
    time, value = _waveform(time, value)
    if not stop > start:
        raise MeasureError(f"window {start:.4e} to {stop:.4e} is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:.4e} to {stop:.4e} runs outside the waveform")
    inside = (time > start) & (time < stop)
    times = np.concatenate([[start], time[inside], [stop]])
    values = np.concatenate([[np.interp(start, time, value)], value[inside],
                             [np.interp(stop, time, value)]])
    return float(np.trapezoid(values, times) / (stop - start))


def mean_power(time, current, vdd, start, stop):
    """Mean of current times vdd over [start, stop], by the trapezoid rule on the samples."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    inside = (time >= start) & (time <= stop)
    if time.shape != current.shape or np.count_nonzero(inside) < 2 or stop <= start:
        raise MeasureError("power needs samples inside a window of positive length")
    if not np.all(np.isfinite(current[inside])):
        raise MeasureError("supply current has non-finite samples")
    t, i = time[inside], current[inside]
    return vdd * float(np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t)) / (t[-1] - t[0]))


class Still(MeasureError):
    """A ring that does not oscillate."""


class Latched(Still):
    """A ring at rest with ph0 and ph4 at one level, the common-mode latched state."""


class Unsettled(MeasureError):
    """A ring whose bias has not settled with a whole window of cycles left after it."""

    def __init__(self, message, settled=None, period=None):
        super().__init__(message)
        self.settled = settled
        self.period = period


def cycle_means(time, value, edges):
    """Mean of value over each interval between successive edges, by the trapezoid rule."""
    time, value = _waveform(time, value)
    edges = _edges(edges, "edges", 2)
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise MeasureError("the edges run outside the waveform")
    integral = np.concatenate([[0.0], np.cumsum(0.5 * (value[1:] + value[:-1]) * np.diff(time))])
    return np.diff(np.interp(edges, time, integral)) / np.diff(edges)


def settle_time(time, value, edges, tolerance):
    """Edge from which the mean of value over every later cycle stays within tolerance of the last cycle's.

    Taking the mean of each cycle removes the ripple at the ring's own
    frequency, which a mismatched ring puts on its bias.
    """
    tolerance = _positive(tolerance, "tolerance")
    edges = _edges(edges, "edges", 3)
    means = cycle_means(time, value, edges)
    outside = np.nonzero(np.abs(means - means[-1]) > tolerance)[0]
    if outside.size == 0:
        return float(edges[0])
    return float(edges[outside[-1] + 1])


def pair_delays_deg(first, second, start, stop):
    """Delay from each rising edge of first in [start, stop) to the next of second, in degrees of first's cycle.

    Every cycle of first must hold exactly one edge of second.
    """
    first = _edges(first, "first", 2)
    second = _edges(second, "second", 1)
    inside = np.nonzero((first[:-1] >= start) & (first[:-1] < stop))[0]
    if inside.size < 2:
        raise MeasureError(f"fewer than two whole cycles of the first node between {start:.4e} "
                           f"and {stop:.4e} s")
    starts, ends = first[inside], first[inside + 1]
    lower = np.searchsorted(second, starts, side="left")
    upper = np.searchsorted(second, ends, side="left")
    if np.any(upper - lower != 1):
        raise MeasureError("some cycle of the first node does not hold exactly one edge of the second")
    return 360.0 * (second[lower] - starts) / (ends - starts)


def in_order(edge_lists, start, stop):
    """True when every cycle of the first list in [start, stop) holds exactly one edge of each other, in list order."""
    lists = [_edges(e, f"phase {k}", 0) for k, e in enumerate(edge_lists)]
    if len(lists) < 2:
        raise MeasureError("an order needs two edge lists or more")
    reference = lists[0][(lists[0] >= start) & (lists[0] <= stop)]
    if reference.size < 2:
        raise MeasureError("the first list needs two edges or more in the window")
    _, _, matrix = _cycle_edges(reference, lists[1:])
    if matrix is None:
        return False
    times = np.column_stack([reference[:-1], matrix, reference[1:]])
    return bool(np.all(np.diff(times, axis=1) > 0))


def _swing(value):
    return float(value.max() - value.min())


def ring_mode(time, phases, bias, start, cycles=32, tolerance=1e-4, still_swing=0.1):
    """How eight ring phases run after start, read over `cycles` periods of phases[0] once bias has settled.

    The ring is still when phases[0] swings less than still_swing or rises
    fewer than twice over the second half of the run after start, and latched
    when phases[0] and phases[4] then rest within still_swing of each other.
    The bias has settled once the mean of each of its nodes over every cycle
    of phases[0] stays within tolerance of the last cycle's, and the window
    opens at the first rising edge of phases[0] after that. Every node is cut at the middle of its own swing over the
    window.
    """
    if len(phases) != 8:
        raise MeasureError(f"a ring mode needs eight phases, got {len(phases)}")
    if len(bias) < 1:
        raise MeasureError("a ring mode needs the bias nodes")
    if isinstance(cycles, bool) or not isinstance(cycles, int) or cycles < 2:
        raise MeasureError(f"cycles must be a whole number of 2 or more, not {cycles!r}")
    waves = [_waveform(time, value)[1] for value in list(phases) + list(bias)]
    time = _waveform(time, waves[0])[0]
    phases, bias = waves[:8], waves[8:]
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"start {start:.4e} s lies outside the run")

    # still or latched
    tail = time >= 0.5 * (start + time[-1])
    ph0 = phases[0]
    swing = _swing(ph0[tail])
    count = crossings(time[tail], ph0[tail], ph0[tail].min() + 0.5 * swing).size
    if swing < still_swing or count < 2:
        rest = (float(ph0[tail].mean()), float(phases[4][tail].mean()))
        if abs(rest[0] - rest[1]) < still_swing:
            raise Latched(f"latched: ph0 and ph4 rest at {rest[0]:.3f} and {rest[1]:.3f} V")
        raise Still(f"still: ph0 swings {1e3 * swing:.1f} mV with {count} rising edges over the "
                    f"run's second half")

    # bias settled, read over the cycles of ph0
    cycles_after = crossings(time, ph0, ph0[tail].min() + 0.5 * swing)
    cycles_after = cycles_after[cycles_after >= start]
    if cycles_after.size < 3:
        raise Unsettled(f"unsettled: ph0 gives {cycles_after.size} rising edges after the start")
    settled = max(settle_time(time, value, cycles_after, tolerance) for value in bias)

    # settled falls on an edge of ph0, so the window's edges are taken from a quarter period before it
    period = float(np.median(np.diff(cycles_after)))
    after = time >= settled - 0.25 * period
    level = ph0[after].min() + 0.5 * _swing(ph0[after])
    edges = crossings(time[after], ph0[after], level)
    edges = edges[edges >= settled - 0.25 * period]
    period = float(np.median(np.diff(edges))) if edges.size >= 2 else None
    if edges.size < cycles + 1:
        raise Unsettled(f"unsettled: the bias settles {1e9 * (settled - start):.2f} ns after the "
                        f"start, leaving {max(edges.size - 1, 0)} cycles of ph0, not {cycles}",
                        settled, period)

    # every node cut at the middle of its swing over the window
    span = (time >= edges[0]) & (time <= edges[cycles])
    lists, swings = [], []
    for wave in phases:
        swings.append(_swing(wave[span]))
        lists.append(crossings(time[after], wave[after], wave[span].min() + 0.5 * swings[-1]))
    window = lists[0][lists[0] >= settled - 0.25 * period][:cycles + 1]
    if window.size < cycles + 1:
        raise Unsettled(f"unsettled: {window.size - 1} cycles of ph0 after the bias settles, "
                        f"not {cycles}", settled, period)
    lengths = np.diff(window)
    ordered = in_order(lists, window[0], window[-1]) and min(swings) >= still_swing
    spaced = ordered and phase_order_ok(lists, float(lengths.mean()))

    # complementary pairs
    pairs = []
    for k in range(4):
        try:
            delays = pair_delays_deg(lists[k], lists[k + 4], window[0] - 0.25 * period,
                                     window[-1] - 0.25 * period)
        except MeasureError:
            pairs.append(None)
            continue
        pairs.append({"mean": float(delays.mean()), "move": float(delays.max() - delays.min())})

    return {"frequency": float(cycles / (window[-1] - window[0])),
            "period_spread_pct": float(100 * (lengths.max() - lengths.min()) / lengths.mean()),
            "pairs": pairs, "in_order": bool(ordered), "spaced": bool(spaced),
            "swing_min": float(min(swings)), "settled": float(settled - start),
            "window": (float(window[0]), float(window[-1]))}
