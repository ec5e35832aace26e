import numpy as np
import pytest

from cinchquad.measure import (MeasureError, corrects, crossings, cycle_counts_ok, cycles_window,
                               duty_pct, falling_edges, frequency, locked, overlap_min_pct, periods,
                               phase_error_trajectory,
                               phase_order_ok, rising_edges, settling_time, spacing_errors_deg,
                               static_phase_offset_ps, step_response_metrics, tie_pp, value_at,
                               window_mean)

PS = 1e-12
NS = 1e-9
T_REF = 4 * NS
T_VCO = T_REF / 14


# edges and periods

def sine(f=1e9, cycles=5, points=2000, offset=0.0):
    t = np.linspace(0, cycles / f, points)
    return t, np.sin(2 * np.pi * f * t) + offset


def test_crossings_of_a_sine():
    t, v = sine(offset=0.5)
    up = crossings(t, v, 0.5, rising=True)
    down = crossings(t, v, 0.5, rising=False)
    assert np.allclose(up, np.arange(1, 5) * NS, atol=1e-4 * NS)
    assert np.allclose(down, np.arange(0.5, 5, 1) * NS, atol=1e-4 * NS)


def test_edges_at_a_level_off_centre():
    t, v = sine()
    level = np.sin(np.pi / 6)
    up = rising_edges(t, v, level)
    down = falling_edges(t, v, level)
    assert up[0] == pytest.approx(NS / 12, abs=1e-3 * NS)
    assert down[0] == pytest.approx(5 * NS / 12, abs=1e-3 * NS)


def test_edges_missing_or_garbled():
    t = np.linspace(0, 1 * NS, 10)
    with pytest.raises(MeasureError):
        rising_edges(t, np.zeros(10), 0.5)
    with pytest.raises(MeasureError):
        falling_edges(t, np.zeros(10), 0.5)
    with pytest.raises(MeasureError):
        crossings(t, np.zeros(9), 0.5)
    with pytest.raises(MeasureError):
        crossings(t, np.full(10, np.nan), 0.5)
    with pytest.raises(MeasureError):
        crossings(t[::-1], np.arange(10.0), 0.5)


def test_periods_and_frequency():
    edges = np.array([0.0, 1.0, 2.5, 4.5]) * NS
    assert np.allclose(periods(edges), np.array([1.0, 1.5, 2.0]) * NS)
    assert np.allclose(periods(edges, skip=1), np.array([1.5, 2.0]) * NS)
    assert frequency(edges) == pytest.approx(3 / (4.5 * NS))
    assert frequency(edges, skip=2) == pytest.approx(1 / (2 * NS))


@pytest.mark.parametrize("edges", [[], [1 * NS], [0, 2 * NS, 1 * NS], [0, np.nan, 1 * NS],
                                   [[0, 1 * NS], [2 * NS, 3 * NS]], "abc", [0, 0, 1 * NS]])
def test_periods_and_frequency_refuse_garbled_edges(edges):
    with pytest.raises(MeasureError):
        periods(edges)
    with pytest.raises(MeasureError):
        frequency(edges)


# TIE

def tie_runs(count=200, period=250 * PS):
    # The pattern +1 -1 -1 +1 is orthogonal to a constant and to a ramp, so
    # detrending leaves it whole and the answer is exactly 2 ps.
    a = 0.1 * period + np.arange(count) * period
    pattern = np.tile([1.0, -1.0, -1.0, 1.0], count // 4) * PS
    b = a + 7 * PS + 0.5 * PS * np.arange(count) + pattern
    return a, b


def test_tie_pp_removes_offset_and_trend():
    a, b = tie_runs()
    start = a[8] - 0.5 * 250 * PS
    assert tie_pp(a, b, start, 100 * 250 * PS) == pytest.approx(2 * PS, rel=1e-6)
    assert tie_pp(b, a, start, 100 * 250 * PS) == pytest.approx(2 * PS, rel=1e-6)


def test_tie_pp_of_identical_runs_is_zero():
    a, _ = tie_runs()
    assert tie_pp(a, a.copy(), 0.0, 20 * NS) == pytest.approx(0.0, abs=1e-18)


def test_tie_pp_only_sees_the_window():
    a, b = tie_runs()
    b = b.copy()
    b[2] += 50 * PS
    start = a[8] - 0.5 * 250 * PS
    assert tie_pp(a, b, start, 100 * 250 * PS) == pytest.approx(2 * PS, rel=1e-6)


def test_tie_pp_refuses_unequal_counts():
    a, b = tie_runs()
    with pytest.raises(MeasureError):
        tie_pp(a, np.delete(b, 20), 0.0, 40 * NS)


def test_tie_pp_refuses_edges_half_a_period_apart():
    a, _ = tie_runs()
    with pytest.raises(MeasureError):
        tie_pp(a, a + 130 * PS, 1 * NS, 10 * NS)


def test_tie_pp_refuses_garbled_input():
    a, b = tie_runs()
    with pytest.raises(MeasureError):
        tie_pp(a, b[::-1], 0.0, 40 * NS)
    with pytest.raises(MeasureError):
        tie_pp(a, b, 0.0, -1.0)
    with pytest.raises(MeasureError):
        tie_pp(a, b, 100 * NS, 1 * NS)


# band overlap

def test_overlap_first_pair_worst():
    bands = [(3.0e9, 3.4e9), (3.3e9, 3.8e9), (3.7e9, 4.0e9)]
    assert overlap_min_pct(bands) == pytest.approx(25.0)
    assert overlap_min_pct(bands[::-1]) == pytest.approx(25.0)


def test_overlap_second_pair_worst():
    bands = [(3.0e9, 3.5e9), (3.3e9, 3.8e9), (3.75e9, 4.0e9)]
    assert overlap_min_pct(bands) == pytest.approx(20.0)
    assert overlap_min_pct(bands[::-1]) == pytest.approx(20.0)


def test_overlap_negative_for_a_gap():
    assert overlap_min_pct([(3.0e9, 3.2e9), (3.3e9, 3.5e9)]) == pytest.approx(-50.0)


def test_overlap_uses_adjacent_codes_only():
    # Codes 0 and 2 do not overlap, but they are not adjacent.
    bands = [(3.0e9, 3.4e9), (3.2e9, 3.6e9), (3.5e9, 3.9e9)]
    assert overlap_min_pct(bands) == pytest.approx(25.0)


@pytest.mark.parametrize("bands", [[(3.0e9, 3.4e9)], [(3.4e9, 3.0e9), (3.3e9, 3.8e9)],
                                   [(3.0e9, np.nan), (3.3e9, 3.8e9)], [3.0e9, 3.4e9], []])
def test_overlap_refuses_garbled_bands(bands):
    with pytest.raises(MeasureError):
        overlap_min_pct(bands)


# ring phase order

def ring_edges(period=T_VCO, cycles=20, order=range(8), step=1 / 8, jitter=None):
    lists = [None] * 8
    for position, phase in enumerate(order):
        edges = (position * step % 1.0) * period + np.arange(cycles) * period
        if jitter is not None:
            edges = edges + jitter[phase]
        lists[phase] = edges
    return lists


def test_phase_order_wanted_mode():
    assert phase_order_ok(ring_edges(), T_VCO)


def test_phase_order_with_small_skew():
    skew = [0, 3, -2, 1, -3, 2, 0, -1]
    lists = ring_edges(jitter=[s * 360 / 1e3 * PS for s in skew])
    assert phase_order_ok(lists, T_VCO)


def test_phase_order_wanted_mode_at_the_wrong_frequency():
    assert phase_order_ok(ring_edges(period=1.15 * T_VCO), T_VCO)
    assert not phase_order_ok(ring_edges(period=1.5 * T_VCO), T_VCO)


def test_phase_order_swapped_nodes():
    assert not phase_order_ok(ring_edges(order=[0, 1, 3, 2, 4, 5, 6, 7]), T_VCO)


def test_phase_order_third_harmonic_mode():
    # Three times the frequency at 135 degrees a stage keeps the wanted mode's
    # gaps in time, so only the period gives it away.
    third = ring_edges(period=T_VCO / 3, cycles=60, step=3 / 8)
    assert not phase_order_ok(third, T_VCO)
    assert not phase_order_ok(third, T_VCO / 3)


def test_phase_order_common_mode():
    lists = [np.arange(20) * T_VCO for _ in range(8)]
    assert not phase_order_ok(lists, T_VCO)


def test_phase_order_refuses_garbled_input():
    with pytest.raises(MeasureError):
        phase_order_ok(ring_edges()[:7], T_VCO)
    lists = ring_edges()
    lists[3] = []
    with pytest.raises(MeasureError):
        phase_order_ok(lists, T_VCO)
    with pytest.raises(MeasureError):
        phase_order_ok(ring_edges(), 0.0)


# quadrature spacing

def quadrature(errors_deg, period=1 / 3e9, cycles=8, wobble_deg=0.0):
    wobble = wobble_deg * np.where(np.arange(cycles) % 2 == 0, 1.0, -1.0)
    start = np.arange(cycles + 1) * period
    lists = [start]
    for k, error in enumerate(errors_deg, start=1):
        angle = 90.0 * k + error + np.append(wobble, wobble[0])
        lists.append((start + angle / 360.0 * period)[:cycles])
    return lists


def test_spacing_errors_known_answer():
    lists = quadrature([2.0, -1.0, 0.5], wobble_deg=0.7)
    result = spacing_errors_deg(*lists)
    assert np.allclose(result.signed, [2.0, -3.0, 1.5, -0.5], atol=1e-9)
    assert np.allclose(result.absolute, [2.0, 3.0, 1.5, 0.5], atol=1e-9)


def test_spacing_errors_other_sign():
    result = spacing_errors_deg(*quadrature([-2.0, 1.0, -0.5]))
    assert np.allclose(result.signed, [-2.0, 3.0, -1.5, 0.5], atol=1e-9)


def test_spacing_errors_refuse_a_missing_edge():
    lists = quadrature([0.0, 0.0, 0.0])
    lists[2] = np.delete(lists[2], 3)
    with pytest.raises(MeasureError):
        spacing_errors_deg(*lists)


def test_spacing_errors_refuse_garbled_input():
    lists = quadrature([0.0, 0.0, 0.0])
    with pytest.raises(MeasureError):
        spacing_errors_deg(lists[0][:1], *lists[1:])
    with pytest.raises(MeasureError):
        spacing_errors_deg(lists[0], lists[1][::-1], *lists[2:])


# duty cycle

def test_duty_known_answer_and_swap():
    rising = np.arange(10) * 0.25 * NS
    falling = rising + 0.4 * 0.25 * NS
    assert duty_pct(rising, falling) == pytest.approx(40.0)
    assert duty_pct(falling, rising) == pytest.approx(60.0)


def test_duty_weights_cycles_by_length():
    rising = np.cumsum(np.tile([0.2, 0.3], 5)) * NS
    falling = rising + 0.1 * NS
    assert duty_pct(rising, falling) == pytest.approx(100 * 0.9 / 2.3)


def test_duty_refuses_edges_that_do_not_alternate():
    rising = np.arange(10) * 0.25 * NS
    falling = np.delete(rising + 0.1 * NS, 4)
    with pytest.raises(MeasureError):
        duty_pct(rising, falling)
    with pytest.raises(MeasureError):
        duty_pct(rising, [])


# phase-error trajectory and lock

def loop_edges(cycles=100, errors=None, ratio=14, delay=20 * PS, extra_ring=()):
    ref = 1 * NS + np.arange(cycles) * T_REF
    if errors is None:
        errors = np.full(cycles, 5 * PS)
    fb = ref + errors
    # Each fb edge follows every 14th ring edge by the divider delay.
    ring = []
    for k in range(cycles):
        first = fb[k] - delay
        step = T_REF / ratio if k == cycles - 1 else (fb[k + 1] - fb[k]) / ratio
        ring.append(first + np.arange(ratio) * step)
    ring = np.sort(np.concatenate(ring + [np.asarray(extra_ring, dtype=float)]))
    return ref, fb, ring


def test_trajectory_pairs_nearest_edges():
    errors = 60 * PS * np.exp(-np.arange(100) / 10.0) - 3 * PS
    ref, fb, _ = loop_edges(errors=errors)
    times, result = phase_error_trajectory(ref, fb)
    assert np.allclose(times, ref)
    assert np.allclose(result, errors, atol=1e-18)


def test_trajectory_sign_is_fb_minus_ref():
    ref, fb, _ = loop_edges(errors=np.full(100, -40 * PS))
    _, result = phase_error_trajectory(ref, fb)
    assert np.allclose(result, -40 * PS)


def test_trajectory_drops_reference_edges_beyond_fb():
    ref, fb, _ = loop_edges()
    times, result = phase_error_trajectory(ref, fb[3:-5])
    assert times.size == 92
    assert np.allclose(result, 5 * PS)


def test_trajectory_refuses_garbled_input():
    ref, fb, _ = loop_edges()
    with pytest.raises(MeasureError):
        phase_error_trajectory(ref, fb[::-1])
    with pytest.raises(MeasureError):
        phase_error_trajectory(ref, [])
    with pytest.raises(MeasureError):
        phase_error_trajectory(ref, fb + 1e-6)


def test_locked_steady_loop():
    assert locked(*loop_edges(), 14) == 1


def test_locked_wrong_ratio():
    assert locked(*loop_edges(), 13) == 0
    assert locked(*loop_edges(), 15) == 0


def test_locked_spread_either_side_of_limit():
    ramp = np.linspace(0, 1, 100)
    assert locked(*loop_edges(errors=5 * PS + 1.5 * PS * ramp), 14) == 1
    late = 5 * PS + np.where(np.arange(100) >= 80, 2.5 * PS, 0.0)
    assert locked(*loop_edges(errors=late), 14) == 0


def test_locked_window_is_the_last_33_reference_edges():
    # 32 cycles are bounded by 33 edges, here indices 67 to 99.
    outside = 5 * PS + np.where(np.arange(100) < 67, 2.5 * PS, 0.0)
    assert locked(*loop_edges(errors=outside), 14) == 1
    inside = 5 * PS + np.where(np.arange(100) < 68, 2.5 * PS, 0.0)
    assert locked(*loop_edges(errors=inside), 14) == 0


def test_locked_ignores_settling_before_the_window():
    errors = 60 * PS * np.exp(-np.arange(100) / 5.0)
    assert locked(*loop_edges(errors=errors), 14) == 1
    assert locked(*loop_edges(errors=errors), 14, window=90) == 0


def test_locked_frequency_offset():
    ref, fb, ring = loop_edges()
    slow = 1 * NS + np.arange(100) * T_REF * (1 + 1e-3)
    assert locked(ref, slow + 5 * PS, ring, 14) == 0


def test_locked_extra_ring_edge_in_one_cycle():
    ref, fb, ring = loop_edges()
    extra = ring[14 * 90 + 3] + 1 * PS
    assert locked(*loop_edges(extra_ring=[extra]), 14) == 0


def test_locked_refuses_garbled_input():
    ref, fb, ring = loop_edges()
    with pytest.raises(MeasureError):
        locked(ref[:20], fb[:20], ring, 14)
    with pytest.raises(MeasureError):
        locked(ref, fb, ring[: 14 * 50], 14)
    with pytest.raises(MeasureError):
        locked(ref, fb, ring, 0)
    with pytest.raises(MeasureError):
        locked(ref, fb, ring, 14, spread_ps=np.nan)


# settling and static offset

def test_static_phase_offset():
    errors = np.concatenate([np.full(50, 50 * PS), np.full(32, 2 * PS)])
    assert static_phase_offset_ps(errors) == pytest.approx(2.0)
    assert static_phase_offset_ps(-errors) == pytest.approx(-2.0)


def test_static_phase_offset_refuses_short_or_garbled_input():
    with pytest.raises(MeasureError):
        static_phase_offset_ps(np.zeros(31))
    with pytest.raises(MeasureError):
        static_phase_offset_ps(np.full(40, np.nan))


def test_settling_time_of_an_exponential():
    times = np.arange(101) * T_REF
    errors = 60 * PS * np.exp(-times / (20 * NS))
    # 60 ps exp(-t / 20 ns) falls below 1 ps at 81.9 ns, so the first sample in is 84 ns.
    assert settling_time(times, errors, 1.0) == pytest.approx(84 * NS)
    assert settling_time(times, -errors, 1.0) == pytest.approx(84 * NS)
    assert settling_time(times, errors, 2.0) == pytest.approx(72 * NS)


def test_settling_time_after_a_late_excursion():
    times = np.arange(100) * T_REF
    errors = np.full(100, 1 * PS)
    errors[50] = 3 * PS
    errors[20] = -5 * PS
    assert settling_time(times, errors, 1.0) == pytest.approx(51 * T_REF)
    errors[60] = -0.5 * PS
    assert settling_time(times, errors, 1.0) == pytest.approx(61 * T_REF)


def test_settling_time_refuses_an_unsettled_or_garbled_run():
    times = np.arange(100) * T_REF
    errors = np.zeros(100)
    errors[-1] = 5 * PS
    with pytest.raises(MeasureError):
        settling_time(times, errors, 1.0)
    with pytest.raises(MeasureError):
        settling_time(times[:-1], errors, 1.0)
    with pytest.raises(MeasureError):
        settling_time(times, errors, 0.0)


# step response

def second_order(zeta, wn=2 * np.pi * 10e6, span=400 * NS, points=40001):
    t = np.linspace(0, span, points)
    wd = wn * np.sqrt(1 - zeta ** 2)
    y = 1 - np.exp(-zeta * wn * t) * (np.cos(wd * t) + zeta / np.sqrt(1 - zeta ** 2) * np.sin(wd * t))
    return t, y


def test_step_first_order():
    tau = 20 * NS
    t = np.linspace(0, 400 * NS, 40001)
    metrics = step_response_metrics(t, 60 * PS * (1 - np.exp(-t / tau)))
    assert metrics.rise_time == pytest.approx(tau * np.log(9), rel=1e-3)
    assert metrics.overshoot_pct == pytest.approx(0.0, abs=1e-3)


def test_step_second_order_overshoot_either_direction():
    zeta = 0.5
    t, y = second_order(zeta)
    expected = 100 * np.exp(-np.pi * zeta / np.sqrt(1 - zeta ** 2))
    rising = step_response_metrics(t, 10 * PS + 60 * PS * y)
    falling = step_response_metrics(t, 60 * PS * (1 - y))
    for metrics in (rising, falling):
        assert metrics.overshoot_pct == pytest.approx(expected, rel=1e-3)
        assert metrics.overshoot == pytest.approx(60 * PS * expected / 100, rel=1e-3)
    assert rising.rise_time == pytest.approx(falling.rise_time, rel=1e-9)
    assert falling.initial == pytest.approx(60 * PS)
    assert falling.final == pytest.approx(0.0, abs=1e-3 * PS)


def test_step_damping_orders_rise_and_overshoot():
    light = step_response_metrics(*second_order(0.4))
    heavy = step_response_metrics(*second_order(0.8))
    assert light.rise_time < heavy.rise_time
    assert light.overshoot_pct > heavy.overshoot_pct


def test_step_refuses_no_step_or_garbled_input():
    t = np.linspace(0, 100 * NS, 101)
    with pytest.raises(MeasureError):
        step_response_metrics(t, np.full(101, 5 * PS))
    with pytest.raises(MeasureError):
        step_response_metrics(t, np.full(100, 5 * PS))
    y = 1 - np.exp(-t / (10 * NS))
    y[40] = np.nan
    with pytest.raises(MeasureError):
        step_response_metrics(t, y)


# values and window means

def test_value_at_interpolates():
    t = np.array([0.0, 1.0, 3.0]) * NS
    v = np.array([0.0, 0.7, -0.1])
    assert value_at(t, v, 0.5 * NS) == pytest.approx(0.35)
    assert value_at(t, v, 2.0 * NS) == pytest.approx(0.3)
    assert value_at(t, v, 3.0 * NS) == pytest.approx(-0.1)


def test_value_at_refuses_a_time_outside_or_garbled_input():
    t = np.array([0.0, 1.0, 3.0]) * NS
    v = np.array([0.0, 0.7, -0.1])
    with pytest.raises(MeasureError):
        value_at(t, v, 3.1 * NS)
    with pytest.raises(MeasureError):
        value_at(t, v, -0.1 * NS)
    with pytest.raises(MeasureError):
        value_at(t, v[:2], 0.5 * NS)
    with pytest.raises(MeasureError):
        value_at(t, np.array([0.0, np.nan, 0.1]), 0.5 * NS)


def test_window_mean_of_a_ramp_between_samples():
    t = np.linspace(0, 10 * NS, 11)
    # the mean of t over 2.5 to 6.5 ns is 4.5 ns, with both ends between samples
    assert window_mean(t, t / NS, 2.5 * NS, 6.5 * NS) == pytest.approx(4.5)
    assert window_mean(t, -t / NS, 2.5 * NS, 6.5 * NS) == pytest.approx(-4.5)


def test_window_mean_of_a_sine_over_whole_and_half_cycles():
    t, v = sine(offset=0.25)
    assert window_mean(t, v, 1 * NS, 3 * NS) == pytest.approx(0.25, abs=1e-5)
    assert window_mean(t, v, 1 * NS, 1.5 * NS) == pytest.approx(0.25 + 2 / np.pi, abs=1e-4)
    assert window_mean(t, v, 1.5 * NS, 2 * NS) == pytest.approx(0.25 - 2 / np.pi, abs=1e-4)


def test_window_mean_refuses_bad_windows_or_garbled_input():
    t = np.linspace(0, 10 * NS, 11)
    with pytest.raises(MeasureError):
        window_mean(t, t, 6 * NS, 2 * NS)
    with pytest.raises(MeasureError):
        window_mean(t, t, 2 * NS, 11 * NS)
    with pytest.raises(MeasureError):
        window_mean(t, t[:-1], 2 * NS, 6 * NS)
    with pytest.raises(MeasureError):
        window_mean(t[::-1], t, 2 * NS, 6 * NS)


# two-run checks: ring count and the sign of the correction

def test_cycle_counts_of_a_steady_loop():
    ref, fb, ring = loop_edges()
    assert cycle_counts_ok(fb[:11], ring, 14) == 1
    assert cycle_counts_ok(fb[:11], ring, 13) == 0
    assert cycle_counts_ok(fb[:11], ring, 15) == 0


def test_cycle_counts_catch_one_extra_edge():
    extra = loop_edges()[2][14 * 5 + 3] + 1 * PS
    ref, fb, ring = loop_edges(extra_ring=[extra])
    assert cycle_counts_ok(fb[:11], ring, 14) == 0


def test_cycle_counts_refuse_garbled_input():
    ref, fb, ring = loop_edges()
    with pytest.raises(MeasureError):
        cycle_counts_ok(fb[:11], ring[14 * 3:], 14)
    with pytest.raises(MeasureError):
        cycle_counts_ok(fb[:1], ring, 14)
    with pytest.raises(MeasureError):
        cycle_counts_ok(fb[:11], ring, 2.5)


def test_corrects_a_decaying_error_of_either_sign():
    decay = 60 * PS * np.exp(-np.arange(11) / 3.0)
    assert corrects(decay, 10) == 1
    assert corrects(-decay, 10) == 1


def test_corrects_refuses_the_wrong_sign():
    growing = 60 * PS * (1 + 0.1 * np.arange(11))
    assert corrects(growing, 10) == 0
    assert corrects(-growing, 10) == 0


def test_corrects_needs_more_than_a_start_towards_zero():
    # moves towards zero, then stalls at 40 ps: two thirds of the step remain
    stalled = 60 * PS - 20 * PS * (1 - np.exp(-np.arange(11)))
    assert corrects(stalled, 10) == 0
    # overshoot through zero to -20 ps is within half the step either side
    overshoot = 60 * PS * np.cos(np.arange(11) * np.pi / 10) * np.exp(-np.arange(11) / 8.0)
    overshoot[8:] = -20 * PS
    assert corrects(overshoot, 10) == 1


def test_corrects_refuses_garbled_input():
    with pytest.raises(MeasureError):
        corrects(np.full(11, 1 * PS), 10)
    with pytest.raises(MeasureError):
        corrects(60 * PS * np.ones(5), 10)
    bad = 60 * PS * np.ones(11)
    bad[4] = np.nan
    with pytest.raises(MeasureError):
        corrects(bad, 10)


def test_step_cut_before_settling_with_a_given_final():
    zeta = 0.5
    t, y = second_order(zeta)
    expected = 100 * np.exp(-np.pi * zeta / np.sqrt(1 - zeta ** 2))
    whole = step_response_metrics(t, 60 * PS * (1 - y))
    # cut just after the first peak, where the tail's mean would be far from zero
    peak_time = np.pi / (2 * np.pi * 10e6 * np.sqrt(1 - zeta ** 2))
    keep = t <= 1.3 * peak_time
    cut = step_response_metrics(t[keep], 60 * PS * (1 - y[keep]), final=0.0)
    assert cut.overshoot_pct == pytest.approx(expected, rel=1e-3)
    assert cut.rise_time == pytest.approx(whole.rise_time, rel=1e-9)
    # an offset final moves the overshoot by the offset
    offset = step_response_metrics(t[keep], 60 * PS * (1 - y[keep]), final=-2 * PS)
    assert offset.overshoot == pytest.approx(cut.overshoot - 2 * PS, rel=1e-3)


def test_step_cut_before_its_peak_is_refused():
    t, y = second_order(0.5)
    keep = t <= 0.8 * np.pi / (2 * np.pi * 10e6 * np.sqrt(0.75))
    with pytest.raises(MeasureError):
        step_response_metrics(t[keep], 60 * PS * (1 - y[keep]), final=0.0)
    with pytest.raises(MeasureError):
        step_response_metrics(t, 60 * PS * (1 - y), final=np.nan)


# windows in cycles

def test_cycles_window_keeps_a_window_that_holds_the_cycles():
    edges = np.arange(0.1, 12.0, 0.4) * NS
    assert cycles_window(edges, 6 * NS, 2 * NS, 4) == 2 * NS


def test_cycles_window_stretches_from_the_period_after_start():
    # 0.6 ns after 6 ns: three edges in 2 ns, so six periods are asked for
    edges = np.r_[np.arange(0.1, 6.0, 0.5), np.arange(6.1, 8.0, 0.6)] * NS
    assert cycles_window(edges, 6 * NS, 2 * NS, 4) == pytest.approx(3.6 * NS)


def test_cycles_window_falls_back_to_every_edge():
    edges = np.array([1.0, 2.5, 4.0, 5.5, 7.0]) * NS
    assert cycles_window(edges, 6.5 * NS, 2 * NS, 4) == pytest.approx(9 * NS)


def test_cycles_window_refuses_a_dead_ring_or_a_garbled_count():
    with pytest.raises(MeasureError, match="needs 2 edges"):
        cycles_window(np.array([3 * NS]), 6 * NS, 2 * NS, 4)
    with pytest.raises(MeasureError, match="cycles"):
        cycles_window(np.arange(10) * NS, 6 * NS, 2 * NS, 0)
    with pytest.raises(MeasureError, match="window"):
        cycles_window(np.arange(10) * NS, 6 * NS, -2 * NS, 4)
