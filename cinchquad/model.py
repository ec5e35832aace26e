"""Sampled z-domain model of the charge-pump loop, linear and cycle by cycle."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

BOLTZMANN = 1.380649e-23


@dataclass(frozen=True)
class LoopParameters:
    fref: float
    ndiv: int
    icp: float
    kvco: float
    r: float
    c1: float
    c2: float
    treset: float = 0.0
    tdiv: float = 0.0
    # the ring's control lag: how long its frequency trails a step of vctrl,
    # taken as a delay (the first moment of the step response, blocks.ring_lag)
    tlag: float = 0.0
    temperature: float = 300.15
    offset_charge: float = 0.0

    def __post_init__(self):
        for name in ("fref", "icp", "kvco", "r", "c1", "c2", "temperature"):
            value = getattr(self, name)
            if not isinstance(value, (int, float, np.floating, np.integer)) or not np.isfinite(value) \
                    or value <= 0:
                raise ValueError(f"{name} must be a finite positive number, got {value!r}")
        for name in ("treset", "tdiv", "tlag"):
            value = getattr(self, name)
            if not isinstance(value, (int, float, np.floating, np.integer)) or not np.isfinite(value) \
                    or value < 0:
                raise ValueError(f"{name} must be a finite delay of zero or more, got {value!r}")
        if not isinstance(self.offset_charge, (int, float, np.floating, np.integer)) \
                or not np.isfinite(self.offset_charge):
            raise ValueError(f"offset_charge must be a finite charge, got {self.offset_charge!r}")
        if isinstance(self.ndiv, bool) or int(self.ndiv) != self.ndiv or self.ndiv < 1:
            raise ValueError(f"ndiv must be a positive integer, got {self.ndiv!r}")

    @property
    def period(self):
        return 1.0 / self.fref

    @property
    def ctotal(self):
        return self.c1 + self.c2

    @property
    def tau_zero(self):
        return self.r * self.c1

    @property
    def tau_pole(self):
        return self.r * self.c1 * self.c2 / self.ctotal

    @property
    def delay(self):
        """Loop delay: divider edge delay, the PFD's reset width and the ring's control lag.

        The replica bias makes the ring's frequency trail vctrl. Below the
        bias's own bandwidth (some 200 MHz against a crossover near 10 MHz)
        that lag acts on the loop as a delay of its first moment, so it joins
        the delay here. The cycle-by-cycle acquisition (acquire) does not
        carry it: there treset and tdiv time the PFD's edges.
        """
        return self.treset + self.tdiv + self.tlag

    @property
    def fout(self):
        return self.ndiv * self.fref

    @property
    def static_offset(self):
        """fb minus ref in lock, where the pump's net charge at zero error is cancelled."""
        return -self.offset_charge / self.icp


# Filter and ring over one interval
#
# The state is (vm, d, theta): vm is the charge on C1 and C2 over their sum,
# d is vctrl minus the C1 node, and theta is the shift of the fb edges from
# their start, in seconds (fb minus ref grows with theta). vctrl is
# vm + d * c1 / ctotal. All are deviations from the preset, where the ring
# runs frequency_offset from N * fref.

def filter_response(p, t):
    """Exact response over a time t: x(t) = phi x(0) + gamma * i + delta * frequency_offset."""
    a = np.exp(-t / p.tau_pole)
    share = p.c1 / p.ctotal
    slope = p.kvco / p.fout

    # vctrl integrated over the interval, for each initial state and for the current
    vm_area = t
    d_area = share * p.tau_pole * (1.0 - a)
    current_area = t * t / (2.0 * p.ctotal) + share * (p.tau_pole / p.c2) * (t - p.tau_pole * (1.0 - a))

    phi = np.array([[1.0, 0.0, 0.0],
                    [0.0, a, 0.0],
                    [-slope * vm_area, -slope * d_area, 1.0]])
    gamma = np.array([t / p.ctotal, p.tau_pole / p.c2 * (1.0 - a), -slope * current_area])
    delta = np.array([0.0, 0.0, -t / p.fout])
    return phi, gamma, delta


def pump_charge(p, error_s):
    """Net charge of one reference cycle: Icp for the time between the ref and fb edges."""
    return p.icp * error_s


def charge_kick(p):
    """State change per coulomb put onto vctrl at one instant (all of it lands on C2)."""
    return np.array([1.0 / p.ctotal, 1.0 / p.c2, 0.0])


def period_map(p):
    """One reference period of the linear loop.

    The charge of reference edge k lands as an impulse `delay` after the edge.
    A delay of m whole periods and a fraction f of one gives
    x[k+1] = phi x[k] + kick e[k-m] + offset * frequency_offset.
    """
    whole, fraction = divmod(p.delay, p.period)
    before, _, before_offset = filter_response(p, fraction)
    after, _, after_offset = filter_response(p, p.period - fraction)
    phi = after @ before
    kick = after @ charge_kick(p) * pump_charge(p, 1.0)
    offset = after_offset + after @ before_offset
    return phi, kick, offset, int(whole)


def open_loop(p):
    """G(z) from the phase error at the reference edges back to itself, as a sampled system.

    The loop is e = disturbance - G e, so G is positive where a late fb edge
    pumps up and pulls the next fb edge in.
    """
    # imported here because it takes seconds to load, which every run of the logic bench would pay
    import control

    phi, kick, _, whole = period_map(p)
    system = control.ss(phi, kick.reshape(3, 1), np.array([[0.0, 0.0, -1.0]]), 0.0, dt=p.period)
    if whole:
        system = system * control.tf([1.0], [1.0] + [0.0] * whole, dt=p.period)
    return system


def loop_gain(p, frequency):
    """G(e^(j w T)) at each frequency in Hz, from the same period map."""
    phi, kick, _, whole = period_map(p)
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    z = np.exp(2j * np.pi * frequency * p.period)
    resolvent = z[:, None, None] * np.eye(3) - phi
    theta = np.linalg.solve(resolvent, np.broadcast_to(kick, (z.size, 3))[..., None])[:, 2, 0]
    return -theta * z ** (-whole)


def _crossing(magnitude_minus_one, low, high, points=400):
    """Lowest frequency in (low, high) where |G| falls through 1."""
    grid = np.geomspace(low, high, points)
    values = magnitude_minus_one(grid)
    below = np.nonzero(values <= 0)[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("the open loop has no unity-gain crossing in the searched band")
    index = below[0]
    return brentq(lambda f: magnitude_minus_one(np.array([f]))[0], grid[index - 1], grid[index],
                  xtol=1e-9 * grid[index], rtol=1e-12)


def crossover(p):
    """Bandwidth (Hz) and phase margin (deg) of the sampled open loop at z = e^(j w T)."""
    nyquist = 0.5 * p.fref
    bandwidth = _crossing(lambda f: np.abs(loop_gain(p, f)) - 1.0, 1e-6 * p.fref, 0.999 * nyquist)
    phase = np.degrees(np.angle(loop_gain(p, bandwidth)[0]))
    return float(bandwidth), float(180.0 + phase)


def continuous_loop(p):
    """Continuous-time open loop without the delay: Icp Kvco Z(s) / (N s)."""
    import control

    numerator = [p.icp * p.kvco * p.tau_zero, p.icp * p.kvco]
    denominator = [p.ndiv * p.ctotal * p.tau_pole, p.ndiv * p.ctotal, 0.0, 0.0]
    return control.tf(numerator, denominator)


def continuous_crossover(p):
    """Bandwidth (Hz) and phase margin (deg) of the continuous-time loop, delay as e^(-s delay)."""
    system = continuous_loop(p)

    def magnitude_minus_one(frequency):
        return np.abs(system(2j * np.pi * frequency)) - 1.0

    bandwidth = _crossing(magnitude_minus_one, 1e-6 * p.fref, 10.0 * p.fref)
    response = system(2j * np.pi * bandwidth)
    phase = np.degrees(np.angle(response)) - 360.0 * bandwidth * p.delay
    return float(bandwidth), float(180.0 + phase)


def phase_step_response(p, phase_error_s, frequency_offset_hz, cycles):
    """fb minus ref (s) at each reference edge of the linear sampled loop after its release.

    The pump's offset charge lands with every cycle's charge, so the response
    settles at the static offset.
    """
    if int(cycles) != cycles or cycles < 1:
        raise ValueError(f"cycles must be a positive integer, got {cycles!r}")
    for name, value in (("phase_error_s", phase_error_s), ("frequency_offset_hz", frequency_offset_hz)):
        if not np.isfinite(value):
            raise ValueError(f"{name} must be finite")
    phi, kick, offset, whole = period_map(p)

    state = np.zeros(3)
    errors = np.empty(int(cycles))
    pending = [0.0] * whole
    for k in range(int(cycles)):
        errors[k] = phase_error_s + state[2]
        pending.append(errors[k])
        # kick is per second of error, so the offset charge enters as minus the static offset
        error = pending.pop(0) - p.static_offset
        state = phi @ state + kick * error + offset * frequency_offset_hz
    return errors


# Cycle-by-cycle loop with the tri-state PFD
#
# The pump's net current steps at the PFD's edges, shifted by treset as in the
# linear model. Between events the filter is solved exactly, and the ring's
# phase is integrated from curve(vctrl) by Simpson's rule over steps of at
# most one `steps`-th of the reference period.

IDLE, UP, DOWN, RESET = "idle", "up", "down", "reset"


class _Filter:
    def __init__(self, p, vctrl):
        self.p = p
        self.share = p.c1 / p.ctotal
        self.vm = vctrl
        self.d = 0.0

    def after(self, t, current):
        """(vctrl, vm, d) after a time t at a constant pump current."""
        vm = self.vm + current * t / self.p.ctotal
        a = math.exp(-t / self.p.tau_pole)
        d = self.d * a + current * self.p.tau_pole / self.p.c2 * (1.0 - a)
        return vm + self.share * d, vm, d

    def advance(self, t, current):
        _, self.vm, self.d = self.after(t, current)

    @property
    def vctrl(self):
        return self.vm + self.share * self.d


class _Detector:
    """Tri-state PFD. An edge that arrives during the reset pulse is lost."""

    def __init__(self, treset):
        self.treset = treset
        self.state, self.reset_end = IDLE, None

    def release(self, t):
        if self.state == RESET and self.reset_end <= t:
            self.state, self.reset_end = IDLE, None

    def edge(self, t, leading, trailing, current):
        """Net pump current after an edge that drives `leading` and ends `trailing`, or None."""
        self.release(t)
        if self.state == trailing:
            self.state, self.reset_end = RESET, t + self.treset
            self.release(t)
            return 0.0
        if self.state == IDLE:
            self.state = leading
            return current
        return None


def acquire(p, curve, vctrl0, phase0_s, cycles, steps=32):
    """Nonlinear acquisition from a held vctrl; curve(vctrl) gives the ring frequency in Hz.

    Returns arrays over the reference edges k = 0 .. cycles-1: 'time_s',
    'vctrl' and 'frequency_hz' at the edge, 'error_s' (the nearest fb edge
    minus the reference edge) and 'pump_s' (net up minus down pump time in
    the cycle that the edge starts).
    """
    if int(cycles) != cycles or cycles < 1:
        raise ValueError(f"cycles must be a positive integer, got {cycles!r}")
    if int(steps) != steps or steps < 2:
        raise ValueError(f"steps must be an integer of 2 or more, got {steps!r}")
    if not (np.isfinite(vctrl0) and np.isfinite(phase0_s)):
        raise ValueError("vctrl0 and phase0_s must be finite")
    cycles, period = int(cycles), p.period
    if abs(phase0_s) >= period:
        raise ValueError("phase0_s must lie within one reference period")

    def ring(vctrl):
        frequency = float(curve(vctrl))
        if not math.isfinite(frequency) or frequency <= 0:
            raise ValueError(f"curve({vctrl:.4g}) gave {frequency!r}, not a positive frequency")
        return frequency

    # held vctrl, and a divider phase that puts the first fb edge phase0_s after the reference edge at 0
    filter_ = _Filter(p, float(vctrl0))
    detector = _Detector(p.treset)
    divide = 1.0 / p.ndiv
    frequency = ring(filter_.vctrl)
    crossing = phase0_s - p.tdiv
    t = min(0.0, crossing) - 0.25 * period
    phase = -frequency * divide * (crossing - t)
    count = 0.0

    pending = []
    next_ref, stop = 0, cycles * period
    current = 0.0
    fb_edges = []
    pump_time = np.zeros(cycles)
    vctrl_at = np.empty(cycles)
    frequency_at = np.empty(cycles)

    def schedule(time, kind, value=None):
        pending.append((time, kind, value))
        pending.sort(key=lambda event: event[0])

    while t < stop:
        # next stop: an edge, a current step, the end of the PFD reset or the step limit
        target = min(next_ref * period, t + period / steps, stop)
        if pending:
            target = min(target, pending[0][0])
        if detector.reset_end is not None:
            target = min(target, detector.reset_end)
        interval = target - t

        if interval > 0:
            # ring phase by Simpson's rule
            middle, _, _ = filter_.after(0.5 * interval, current)
            end, _, _ = filter_.after(interval, current)
            f_middle, f_end = ring(middle), ring(end)
            gained = divide * interval * (frequency + 4.0 * f_middle + f_end) / 6.0

            # a divider edge inside the step, placed on the quadratic through the three points
            if phase + gained >= count:
                linear = (4.0 * f_middle - f_end - 3.0 * frequency) / interval
                square = 2.0 * (f_end - 2.0 * f_middle + frequency) / interval ** 2
                need = (count - phase) / divide

                def short(x):
                    return frequency * x + linear * x * x / 2 + square * x ** 3 / 3 - need

                # Simpson's sum and the cubic agree only to rounding, so an edge that lands on
                # the end of the step can leave the cubic a hair short there
                if short(interval) > 0:
                    interval = brentq(short, 0.0, interval, xtol=1e-9 * interval)
                end, _, _ = filter_.after(interval, current)
                f_end = ring(end)
                gained = count - phase
                schedule(t + interval + p.tdiv, "fb")
                count += 1.0

            # pump time and the exact filter step
            cycle = math.floor((t + 0.5 * interval) / period)
            if 0 <= cycle < cycles:
                pump_time[cycle] += interval * current / p.icp
            filter_.advance(interval, current)
            phase += gained
            frequency = f_end
            t += interval

        # edges and current steps due now
        detector.release(t)
        while True:
            if next_ref <= cycles and next_ref * period <= t:
                if next_ref < cycles:
                    vctrl_at[next_ref], frequency_at[next_ref] = filter_.vctrl, frequency
                next_ref += 1
                step = detector.edge(t, UP, DOWN, p.icp)
            elif pending and pending[0][0] <= t:
                _, kind, value = pending.pop(0)
                if kind == "current":
                    current = value
                    continue
                fb_edges.append(t)
                step = detector.edge(t, DOWN, UP, -p.icp)
            else:
                break
            if step is not None:
                schedule(t + p.treset, "current", step)

    references = np.arange(cycles) * period
    fb = np.asarray(fb_edges)
    if fb.size == 0:
        raise ValueError("no fb edge in the run")
    after = np.clip(np.searchsorted(fb, references), 0, fb.size - 1)
    before = np.clip(after - 1, 0, fb.size - 1)
    nearest = np.where(np.abs(fb[after] - references) < np.abs(fb[before] - references), after, before)
    return {"time_s": references, "vctrl": vctrl_at, "frequency_hz": frequency_at,
            "error_s": fb[nearest] - references, "pump_s": pump_time}


# Phase noise at clk0
#
# Each source reaches the output phase through its own open-loop path and then
# the loop's sensitivity 1 / (1 + G), with G the sampled loop gain at
# e^(j w T). The pump and resistor noise are continuous, and their aliasing by
# the detector's sampling is left out.

SOURCES = ("ring", "pump")


def _spectrum(name, source, offsets):
    if not callable(source):
        raise ValueError(f"source {name} is not a callable of frequency")
    values = np.asarray(source(offsets), dtype=float)
    if values.shape == ():
        values = np.full(offsets.shape, float(values))
    if values.shape != offsets.shape or not np.all(np.isfinite(values)) or np.any(values < 0):
        raise ValueError(f"source {name} must give a finite, non-negative density at every offset")
    return values


def jitter(p, sources, f_low=100e3, f_high=125e6, points=2000):
    """rms time jitter at clk0 over f_low..f_high, each source's share and its output phase noise."""
    if not isinstance(sources, dict) or set(sources) != set(SOURCES):
        raise ValueError(f"sources must hold exactly {', '.join(SOURCES)}")
    if not (0 < f_low < f_high) or not np.isfinite(f_high):
        raise ValueError(f"integration band {f_low!r} to {f_high!r} is not a band of positive frequencies")
    if f_high > 0.5 * p.fref * (1 + 1e-9):
        raise ValueError("the sampled loop gain holds only up to half the reference frequency")
    if int(points) != points or points < 2:
        raise ValueError(f"points must be an integer of 2 or more, got {points!r}")
    offsets = np.geomspace(f_low, f_high, int(points))
    s = 2j * np.pi * offsets

    # loop sensitivity and the paths to the output phase
    sensitivity = 1.0 / (1.0 + loop_gain(p, offsets))
    vco = 2 * np.pi * p.kvco / s
    impedance = (1 + s * p.tau_zero) / (s * p.ctotal * (1 + s * p.tau_pole))
    divider = (p.c1 / p.ctotal) / (1 + s * p.tau_pole)
    resistor = 4 * BOLTZMANN * p.temperature * p.r

    phase_noise = {
        "ring": np.abs(sensitivity) ** 2 * _spectrum("ring", sources["ring"], offsets),
        "pump": np.abs(sensitivity * vco * impedance) ** 2 * _spectrum("pump", sources["pump"], offsets),
        "resistor": np.abs(sensitivity * vco * divider) ** 2 * resistor,
    }

    # integrated phase variance
    variance = {name: float(np.trapezoid(density, offsets)) for name, density in phase_noise.items()}
    total = sum(variance.values())
    if total <= 0:
        raise ValueError("the sources give no phase noise")
    return {"rms_s": float(np.sqrt(total) / (2 * np.pi * p.fout)),
            "share": {name: value / total for name, value in variance.items()},
            "offsets_hz": offsets, "phase_noise": phase_noise}
