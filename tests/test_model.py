"""Known answers for the sampled loop model."""

import numpy as np
import pytest
from scipy.optimize import brentq

from cinchquad.measure import settling_time, step_response_metrics
from cinchquad.model import (BOLTZMANN, LoopParameters, acquire, continuous_crossover, crossover,
                             jitter, loop_gain, open_loop, phase_step_response)
from cinchquad.plots import phase_noise_by_source

KNOWN_ANSWER = dict(fref=10e6, ndiv=10, icp=10e-6, kvco=50e6, r=13.4e3, c1=472e-12, c2=31.8e-12)
TYPICAL = dict(fref=250e6, ndiv=14, icp=105e-6, kvco=4.4e9, r=1.6e3, c1=40e-12, c2=2e-12,
               treset=40e-12)
BEHAVIOURAL = dict(fref=250e6, ndiv=14, icp=100e-6, kvco=1.5e9, r=6.2e3, c1=16e-12, c2=0.8e-12,
                   treset=40e-12, tdiv=10e-12)
PS, NS = 1e-12, 1e-9


def proportional(gain, **changes):
    """A loop whose filter is R alone (C1 huge, C2 tiny), so G(z) = gain / (z - 1)."""
    values = dict(fref=250e6, ndiv=14, kvco=5e9, r=1e3, c1=1.0, c2=1e-18)
    values["icp"] = gain * values["ndiv"] * values["fref"] / (values["kvco"] * values["r"])
    values.update(changes)
    return LoopParameters(**values)


def line(p, centre=0.3, frequency=None):
    """Ring tuning line through N * fref (or `frequency`) at `centre` with the loop's Kvco."""
    f0 = p.fout if frequency is None else frequency
    return lambda vctrl: f0 + p.kvco * (vctrl - centre)


# known-answer loop

def test_known_answer_loop():
    p = LoopParameters(**KNOWN_ANSWER)
    bandwidth, margin = crossover(p)
    bandwidth_ct, margin_ct = continuous_crossover(p)
    assert bandwidth_ct == pytest.approx(100e3, rel=0.02)
    assert margin_ct == pytest.approx(61.8, abs=0.5)
    assert bandwidth == pytest.approx(bandwidth_ct, rel=0.05)
    assert margin == pytest.approx(margin_ct, abs=3.0)


# crossover against analytic answers

@pytest.mark.parametrize("gain, tdiv, whole", [(0.5, 0.0, 0), (0.2, 0.0, 0), (0.5, 3.0e-9, 0),
                                              (0.5, 4.8e-9, 1)])
def test_first_order_sampled_crossover(gain, tdiv, whole):
    p = proportional(gain, tdiv=tdiv)
    bandwidth, margin = crossover(p)
    expected = p.fref / np.pi * np.arcsin(gain / 2)
    assert bandwidth == pytest.approx(expected, rel=1e-6)

    # half a period of lag, and a delay counts only in whole periods because
    # an R-only filter has moved the ring's phase in full by the next edge
    assert margin == pytest.approx(90 - 180 * expected / p.fref - 360 * expected * whole * p.period,
                                   abs=1e-4)


def test_second_order_continuous_crossover():
    p = LoopParameters(fref=250e6, ndiv=14, icp=105e-6, kvco=4.4e9, r=1.6e3, c1=40e-12, c2=1e-20)
    gain = p.icp * p.kvco / (p.ndiv * p.ctotal)
    tau = p.tau_zero
    omega = np.sqrt((gain ** 2 * tau ** 2 + np.sqrt(gain ** 4 * tau ** 4 + 4 * gain ** 2)) / 2)
    bandwidth, margin = continuous_crossover(p)
    assert bandwidth == pytest.approx(omega / (2 * np.pi), rel=1e-6)
    assert margin == pytest.approx(np.degrees(np.arctan(omega * tau)), abs=1e-4)


@pytest.mark.parametrize("delay", [0.0, 40e-12, 1.5 * 4e-9])
def test_loop_gain_is_the_modified_z_transform(delay):
    p = LoopParameters(**{**TYPICAL, "treset": 0.0, "tdiv": delay})
    gain = p.icp * p.kvco / (p.ndiv * p.fref * p.ctotal)
    whole, fraction = divmod(delay, p.period)
    a = np.exp(-p.period / p.tau_pole)
    for frequency in (1e6, 9e6, 60e6):
        z = np.exp(2j * np.pi * frequency * p.period)
        ramp = p.period * z / (z - 1) ** 2 - fraction / (z - 1)
        settle = 1 / (z - 1) - np.exp(fraction / p.tau_pole) * a / (z - a)
        expected = gain * z ** -whole * (ramp + (p.tau_zero - p.tau_pole) * settle)
        assert loop_gain(p, frequency)[0] == pytest.approx(expected, rel=1e-9)
        system = open_loop(p)
        assert complex(system(z)) == pytest.approx(expected, rel=1e-9)


def test_typical_loop_sits_inside_the_specification():
    bandwidth, margin = crossover(LoopParameters(**TYPICAL))
    assert 5e6 < bandwidth < 20e6
    assert margin > 45


# phase-step response

def fine_step_loop(p, phase_error, frequency_offset, cycles, per_period=2000):
    """Forward-stepped loop with real pump pulses between the ref and fb edges, linear ring.

    Current steps land at their exact times inside a step, so treset must be
    longer than a step.
    """
    dt = p.period / per_period
    assert p.treset > dt
    v1 = v2 = 0.0
    fb_phase = -(p.fout + frequency_offset) / p.ndiv * (phase_error - p.tdiv)
    count, state, current = 0.0, 0, 0.0
    changes, errors, pending_fb = [], [None] * cycles, []
    for step in range(cycles * per_period):
        t = step * dt

        # detector at the edges
        if step % per_period == 0:
            if state == -1:
                state = 0
                changes.append((t + p.treset, 0.0))
            elif state == 0:
                state = 1
                changes.append((t + p.treset, p.icp))
        while pending_fb and pending_fb[0] <= t:
            edge = pending_fb.pop(0)
            index = int(round(edge / p.period))
            if index < cycles:
                errors[index] = edge - index * p.period
            if state == 1:
                state = 0
                changes.append((edge + p.treset, 0.0))
            elif state == 0:
                state = -1
                changes.append((edge + p.treset, -p.icp))

        # pump charge over the step
        charge, start = 0.0, t
        while changes and changes[0][0] < t + dt:
            when, value = changes.pop(0)
            charge += current * (when - start)
            start, current = when, value
        charge += current * (t + dt - start)

        # filter and ring
        before = v2
        flow = (v2 - v1) / p.r
        v1 += dt * flow / p.c1
        v2 += (charge - dt * flow) / p.c2
        frequency = (p.fout + frequency_offset + p.kvco * 0.5 * (before + v2)) / p.ndiv
        fb_phase += frequency * dt
        if fb_phase >= count:
            pending_fb.append(t + dt - (fb_phase - count) / frequency + p.tdiv)
            count += 1
    return np.array([e for e in errors if e is not None])


@pytest.mark.parametrize("offset", [0.0, 2e6])
def test_phase_step_against_fine_step_simulation(offset):
    p = LoopParameters(**TYPICAL)
    cycles = 60
    fine = fine_step_loop(p, 60 * PS, offset, cycles)
    model = phase_step_response(p, 60 * PS, offset, cycles)[:fine.size]
    assert fine.size >= cycles - 1
    assert np.max(np.abs(model - fine)) < 0.03 * 60 * PS
    times = np.arange(fine.size) * p.period
    if offset == 0.0:
        a, b = step_response_metrics(times, model), step_response_metrics(times, fine)
        assert a.rise_time == pytest.approx(b.rise_time, rel=0.03)
        assert a.overshoot == pytest.approx(b.overshoot, rel=0.05)


def test_phase_step_against_the_behavioural_loop():
    # ngspice behavioural loop at its defaults over 300 ns: rise 20.4 ns,
    # overshoot 7.43 ps and settling to 1 ps in 172 ns from 59.9 ps
    p = LoopParameters(**BEHAVIOURAL)
    errors = phase_step_response(p, 59.9 * PS, 0.0, 75)
    times = np.arange(errors.size) * p.period
    metrics = step_response_metrics(times, errors)
    assert metrics.rise_time == pytest.approx(20.4 * NS, rel=0.03)
    assert metrics.overshoot == pytest.approx(7.43 * PS, rel=0.03)
    assert settling_time(times, errors, 1.0) == pytest.approx(172 * NS, abs=p.period)


def test_offset_charge_moves_the_response_by_the_static_offset():
    # the loop is linear, so the offset charge adds its own response, which
    # settles at -q0 / Icp
    charge = 0.2e-15
    p = LoopParameters(**TYPICAL, offset_charge=charge)
    plain = phase_step_response(LoopParameters(**TYPICAL), 60 * PS, 0.0, 400)
    offset = phase_step_response(p, 60 * PS, 0.0, 400)
    assert p.static_offset == pytest.approx(-charge / TYPICAL["icp"])
    assert offset[-1] - plain[-1] == pytest.approx(p.static_offset, rel=1e-3)
    # a positive offset charge raises vctrl, so the fb edges come earlier from the first period
    assert offset[1] < plain[1]
    # the small-signal loop is the same
    assert crossover(p) == pytest.approx(crossover(LoopParameters(**TYPICAL)))


@pytest.mark.parametrize("charge", [float("nan"), float("inf"), "0"])
def test_offset_charge_must_be_a_finite_number(charge):
    with pytest.raises(ValueError):
        LoopParameters(**TYPICAL, offset_charge=charge)


def test_phase_step_signs():
    p = LoopParameters(**TYPICAL)
    errors = phase_step_response(p, 60 * PS, 0.0, 3)
    assert errors[0] == 60 * PS
    assert 0 < errors[1] < errors[0]
    late = phase_step_response(p, -60 * PS, 0.0, 3)
    np.testing.assert_allclose(late, -errors, rtol=1e-12)

    # a fast ring pulls the fb edges in by T * offset / (N fref) in the first period
    offset = 2e6
    fast = phase_step_response(p, 60 * PS, offset, 3)
    assert fast[1] - errors[1] == pytest.approx(-p.period * offset / p.fout, rel=1e-9)


def test_step_metrics_on_analytic_second_order():
    zeta, wn = 0.5, 2 * np.pi * 10e6
    wd = wn * np.sqrt(1 - zeta ** 2)

    def response(t):
        return 1 - np.exp(-zeta * wn * t) * (np.cos(wd * t) + zeta / np.sqrt(1 - zeta ** 2) * np.sin(wd * t))

    rise = brentq(lambda t: response(t) - 0.9, 0, np.pi / wd) - brentq(lambda t: response(t) - 0.1, 0, np.pi / wd)
    overshoot = np.exp(-np.pi * zeta / np.sqrt(1 - zeta ** 2))
    t = np.linspace(0, 600 * NS, 60001)
    falling = step_response_metrics(t, 60 * PS * (1 - response(t)))
    rising = step_response_metrics(t, -20 * PS + 60 * PS * response(t))
    for metrics in (falling, rising):
        assert metrics.rise_time == pytest.approx(rise, rel=1e-3)
        assert metrics.overshoot == pytest.approx(60 * PS * overshoot, rel=1e-3)
    assert falling.initial == pytest.approx(60 * PS)
    assert falling.final == pytest.approx(0.0, abs=1e-3 * PS)
    assert rising.final == pytest.approx(40 * PS, abs=1e-3 * PS)


# cycle-by-cycle acquisition

@pytest.mark.parametrize("values", [TYPICAL, BEHAVIOURAL])
def test_acquire_follows_the_linear_loop_for_a_small_step(values):
    p = LoopParameters(**values)
    linear = phase_step_response(p, 60 * PS, 0.0, 80)
    run = acquire(p, line(p), 0.3, 60 * PS, 80)
    assert np.max(np.abs(run["error_s"] - linear)) < 0.1 * PS
    assert run["vctrl"][0] == 0.3


@pytest.mark.parametrize("error", [+0.2, -0.2])
def test_acquire_pulls_in_across_cycle_slips(error):
    p = LoopParameters(**TYPICAL)
    run = acquire(p, line(p, frequency=p.fout * (1 + error)), 0.3, 0.0, 1500)
    assert np.all(np.abs(run["error_s"]) <= p.period)

    # the fb-to-ref time wraps through a slip while the tri-state detector keeps pumping one way
    jumps = np.diff(run["error_s"]) * np.sign(error)
    slip = np.nonzero(jumps > 0.5 * p.period)[0]
    assert slip.size >= 1
    pumps = run["pump_s"][1:slip[-1] + 2]
    assert np.all(pumps * np.sign(error) < 0)

    # and locks
    assert np.max(np.abs(run["error_s"][-32:])) < 1 * PS
    assert run["frequency_hz"][-1] == pytest.approx(p.fout, rel=1e-6)
    assert run["vctrl"][-1] == pytest.approx(0.3 - error * p.fout / p.kvco, rel=1e-4)


def test_acquire_phase_sign():
    p = LoopParameters(**TYPICAL)
    early = acquire(p, line(p), 0.3, -60 * PS, 5)
    assert early["error_s"][0] == pytest.approx(-60 * PS, abs=1e-15)
    assert early["pump_s"][0] < 0
    assert early["vctrl"][1] < 0.3


# jitter

def test_jitter_of_white_ring_noise_without_a_loop():
    p = LoopParameters(**{**TYPICAL, "icp": 1e-15, "r": 1e-3})
    density = 1e-12
    result = jitter(p, {"ring": lambda f: np.full(f.shape, density), "pump": lambda f: 0 * f})
    expected = np.sqrt(density * (125e6 - 100e3)) / (2 * np.pi * p.fout)
    assert result["rms_s"] == pytest.approx(expected, rel=1e-3)
    assert result["share"]["ring"] == pytest.approx(1.0, abs=1e-3)


def test_jitter_of_the_resistor_alone():
    p = LoopParameters(**{**TYPICAL, "icp": 1e-15, "c2": 1e-20})
    result = jitter(p, {"ring": lambda f: 0 * f, "pump": lambda f: 0 * f})
    variance = p.kvco ** 2 * 4 * BOLTZMANN * p.temperature * p.r * (1 / 100e3 - 1 / 125e6)
    assert result["rms_s"] == pytest.approx(np.sqrt(variance) / (2 * np.pi * p.fout), rel=2e-3)
    assert result["share"]["resistor"] == pytest.approx(1.0)


def test_jitter_of_white_pump_noise_without_a_loop():
    p = LoopParameters(**{**TYPICAL, "icp": 1e-15, "r": 1e-3, "c2": 1e-20})
    density = 1e-24
    result = jitter(p, {"ring": lambda f: 0 * f, "pump": lambda f: np.full(f.shape, density)},
                    points=20000)

    # Kvco / f times |Z| with Z = (1 + s R C1) / (s C1)
    low, high = 100e3, 125e6
    integral = (1 / low ** 3 - 1 / high ** 3) / (3 * 4 * np.pi ** 2) + p.tau_zero ** 2 * (1 / low - 1 / high)
    variance = density * (p.kvco / p.ctotal) ** 2 * integral
    assert result["rms_s"] == pytest.approx(np.sqrt(variance) / (2 * np.pi * p.fout), rel=1e-3)
    assert result["share"]["pump"] == pytest.approx(1.0, abs=1e-3)


def test_jitter_of_white_ring_noise_in_a_first_order_loop():
    gain, density = 0.5, 1e-9
    p = proportional(gain)
    result = jitter(p, {"ring": lambda f: np.full(f.shape, density), "pump": lambda f: 0 * f},
                    points=20000)

    # |1 / (1 + G)|^2 with G = gain / (z - 1), integrated over theta = w T
    b = 1 - gain

    def primitive(theta):
        return (theta - (1 - b) ** 2 * 2 / (1 - b ** 2) * np.arctan((1 + b) / (1 - b) * np.tan(theta / 2))) / b

    low, high = 2 * np.pi * 100e3 * p.period, 2 * np.pi * 125e6 * p.period * (1 - 1e-12)
    variance = density * (primitive(high) - primitive(low)) / (2 * np.pi * p.period)
    ring = result["share"]["ring"] * (result["rms_s"] * 2 * np.pi * p.fout) ** 2
    assert ring == pytest.approx(variance, rel=1e-3)


def test_jitter_shares_follow_the_sources():
    p = LoopParameters(**TYPICAL)
    quiet = jitter(p, {"ring": lambda f: 1e-9 * (1e6 / f) ** 2, "pump": lambda f: 1e-24 + 0 * f})
    loud = jitter(p, {"ring": lambda f: 1e-9 * (1e6 / f) ** 2, "pump": lambda f: 1e-22 + 0 * f})
    assert loud["share"]["pump"] > quiet["share"]["pump"]
    assert loud["rms_s"] > quiet["rms_s"]
    assert sum(quiet["share"].values()) == pytest.approx(1.0)


def test_phase_noise_plot(tmp_path):
    p = LoopParameters(**TYPICAL)
    result = jitter(p, {"ring": lambda f: 1e-9 * (1e6 / f) ** 2, "pump": lambda f: 1e-23 + 0 * f})
    path = tmp_path / "phase_noise.png"
    phase_noise_by_source(path, result)
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


# garbled input

@pytest.mark.parametrize("change", [
    {"c1": -40e-12}, {"c2": -2e-12}, {"ndiv": 0}, {"ndiv": 14.5}, {"r": 0.0},
    {"kvco": float("nan")}, {"icp": float("inf")}, {"treset": -1e-12}, {"fref": "250e6"},
])
def test_garbled_parameters_fail(change):
    with pytest.raises(ValueError):
        LoopParameters(**{**TYPICAL, **change})


def test_garbled_runs_fail():
    p = LoopParameters(**TYPICAL)
    white = lambda f: 0 * f + 1e-12  # noqa: E731
    with pytest.raises(ValueError):
        phase_step_response(p, 60 * PS, 0.0, 0)
    with pytest.raises(ValueError):
        phase_step_response(p, float("nan"), 0.0, 10)
    with pytest.raises(ValueError):
        acquire(p, lambda v: -1.0, 0.3, 0.0, 10)
    with pytest.raises(ValueError):
        acquire(p, line(p), 0.3, 5e-9, 10)
    with pytest.raises(ValueError):
        jitter(p, {"ring": white})
    with pytest.raises(ValueError):
        jitter(p, {"ring": white, "pump": lambda f: -white(f)})
    with pytest.raises(ValueError):
        jitter(p, {"ring": white, "pump": lambda f: white(f)[:-1]})
    with pytest.raises(ValueError):
        jitter(p, {"ring": white, "pump": white}, f_high=200e6)
    with pytest.raises(ValueError):
        crossover(LoopParameters(**{**TYPICAL, "icp": 1e-15}))


def test_control_lag_acts_as_a_delay():
    lagged = LoopParameters(**{**TYPICAL, "tdiv": 50 * PS, "tlag": 0.8 * NS})
    delayed = LoopParameters(**{**TYPICAL, "tdiv": 50 * PS + 0.8 * NS})
    assert lagged.delay == pytest.approx(delayed.delay)
    frequencies = np.geomspace(1e6, 100e6, 7)
    assert np.allclose(loop_gain(lagged, frequencies), loop_gain(delayed, frequencies))
    # the lag costs margin, at most the 360 degrees times crossover times lag of a
    # continuous loop, since the sampled loop's delay moves its gain as well
    plain = crossover(LoopParameters(**{**TYPICAL, "tdiv": 50 * PS}))
    bandwidth, margin = crossover(lagged)
    assert bandwidth == pytest.approx(plain[0], rel=0.02)
    assert 0.3 * 360 * bandwidth * 0.8 * NS < plain[1] - margin < 360 * bandwidth * 0.8 * NS
    for bad in (-1e-12, float("nan")):
        with pytest.raises(ValueError):
            LoopParameters(**{**TYPICAL, "tlag": bad})
