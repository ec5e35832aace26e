"""Known answers for the ISF extraction and the phase-noise arithmetic."""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from cinchquad import ipdeck, noise
from cinchquad.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BOLTZMANN = 1.380649e-23
PERIOD = 250e-12


def ideal_edges(kick_times, steps, offsets=(3e-12, 40e-12, 170e-12), stop=40e-9, recovery=0.0):
    """Edge lists of an ideal oscillator whose edges move by steps[k] after kick k.

    With recovery set, the first edge after every kick lands off by that much,
    as a ring's edge does while it recovers.
    """
    series = []
    for offset in offsets:
        edges = offset + PERIOD * np.arange(int(stop / PERIOD))
        shifted = edges.copy()
        for time, step in zip(kick_times, steps):
            later = edges > time
            shifted[later] += step
            first = np.nonzero(later)[0]
            if first.size:
                shifted[first[0]] += recovery
        series.append(shifted)
    return series


def schedule(count=12):
    return noise.kick_schedule(PERIOD, 3e-12, 10e-9)[0][:count]


# edge fit

def test_fit_recovers_known_steps():
    kicks = schedule()
    steps = 1e-13 * np.sin(np.arange(kicks.size)) + 2e-14
    fit = noise.fit_phase_steps(ideal_edges(kicks, steps, recovery=5e-13), kicks, PERIOD)
    assert fit["period"] == pytest.approx(PERIOD, rel=1e-9)
    assert np.allclose(fit["steps"], steps, atol=1e-18)
    assert fit["residual_rms"] < 1e-18


def test_fit_keeps_the_sign_of_a_step():
    kicks = schedule(6)
    steps = np.array([1e-13, -1e-13, 2e-13, -2e-13, 5e-14, -5e-14])
    fit = noise.fit_phase_steps(ideal_edges(kicks, steps), kicks, PERIOD)
    assert np.allclose(fit["steps"], steps, atol=1e-18)


def test_fit_without_guard_sees_the_recovery():
    kicks = schedule(6)
    steps = np.full(6, 1e-13)
    series = ideal_edges(kicks, steps, recovery=5e-13)
    fit = noise.fit_phase_steps(series, kicks, PERIOD, guard_cycles=0.1)
    assert fit["residual_rms"] > 1e-14


def test_fit_leaves_out_an_edge_that_the_kick_already_reaches():
    kicks = schedule(6)
    steps = np.full(6, 1e-13)
    offset = np.mod(kicks[2] - 5e-12, PERIOD)
    series = ideal_edges(kicks, steps, offsets=(3e-12, offset))
    # the edge 5 ps ahead of the third kick, half moved by its pulse
    ahead = np.argmin(np.abs(series[1] - (kicks[2] - 5e-12)))
    series[1][ahead] += 5e-14
    fit = noise.fit_phase_steps(series, kicks, PERIOD)
    assert np.allclose(fit["steps"], steps, atol=1e-18)
    assert fit["residual_rms"] < 1e-18


def test_fit_rejects_a_missing_edge():
    kicks = schedule(6)
    series = ideal_edges(kicks, np.full(6, 1e-13))
    series[1] = np.delete(series[1], 60)
    with pytest.raises(MeasureError, match="skips"):
        noise.fit_phase_steps(series, kicks, PERIOD)


def test_fit_rejects_kicks_too_close():
    kicks = 10e-9 + PERIOD * np.array([0.5, 1.5, 6.5])
    with pytest.raises(MeasureError, match="too few settled"):
        noise.fit_phase_steps(ideal_edges(kicks, np.full(3, 1e-13)), kicks, PERIOD)


@pytest.mark.parametrize("kicks", [[], [2e-9, 1e-9], [[1e-9]]])
def test_fit_rejects_garbled_kicks(kicks):
    series = ideal_edges([], [])
    with pytest.raises(MeasureError):
        noise.fit_phase_steps(series, kicks, PERIOD)


def test_fit_rejects_garbled_edges():
    kicks = schedule(4)
    series = ideal_edges(kicks, np.full(4, 1e-13))
    series[0] = series[0][::-1]
    with pytest.raises(MeasureError):
        noise.fit_phase_steps(series, kicks, PERIOD)


# kick phases and ISF

def test_kick_phases_known_answer():
    kicks = 10e-9 + np.array([0.25, 5.5, 9.9]) * PERIOD
    steps = np.array([20e-12, -30e-12, 10e-12])
    # the reference node's unkicked edges sit at 0.1 of a period
    reference, *series = ideal_edges(kicks, steps, offsets=(0.1 * PERIOD, 0.3 * PERIOD, 0.6 * PERIOD))
    fit = noise.fit_phase_steps(series, kicks, PERIOD, guard_cycles=1.5)
    phases = noise.kick_phases(fit, reference, kicks) / (2 * np.pi)
    expected = np.array([0.15, (5.4 - 20e-12 / PERIOD) % 1, (9.8 - (20e-12 - 30e-12) / PERIOD) % 1])
    assert np.allclose(phases, expected, atol=1e-9)


def test_kick_phases_ignore_the_reference_after_the_kicks():
    kicks = 10e-9 + np.array([0.25, 5.5]) * PERIOD
    reference, *series = ideal_edges(kicks, [1e-12, 1e-12], offsets=(0.1 * PERIOD, 0.3 * PERIOD))
    reference[reference > kicks[0]] += 7e-12
    fit = noise.fit_phase_steps(series, kicks, PERIOD, guard_cycles=1.5)
    assert noise.kick_phases(fit, reference, kicks)[0] / (2 * np.pi) == pytest.approx(0.15)


def test_kick_phases_need_reference_edges_before_the_kicks():
    kicks = 10e-9 + np.array([0.25, 5.5]) * PERIOD
    reference, *series = ideal_edges(kicks, [1e-12, 1e-12], offsets=(0.1 * PERIOD, 0.3 * PERIOD))
    fit = noise.fit_phase_steps(series, kicks, PERIOD, guard_cycles=1.5)
    with pytest.raises(MeasureError):
        noise.kick_phases(fit, reference[reference > kicks[0]], kicks)


def test_schedule_places_both_signs_at_every_grid_phase():
    origin = 3e-12
    times, charges, index = noise.kick_schedule(PERIOD, origin, 10e-9, 16)
    assert times[0] > 10e-9 and np.all(np.diff(times) > 0)
    phases = np.mod((times - origin) / PERIOD, 1.0)
    assert np.allclose(phases, index / 16, atol=1e-9)
    small, large = noise.KICK_CHARGES
    for k in range(16):
        mine = charges[index == k]
        expected = [small, -small, large, -large] if k in (7, 15) else [small, -small]
        assert list(mine) == expected
    assert times.size == 2 * 16 + 4
    assert np.sum(charges) == pytest.approx(0.0, abs=1e-30)


def test_schedule_spacing_and_order():
    times, _, index = noise.kick_schedule(PERIOD, 0.0, 5e-9, 16)
    gaps = np.diff(times) / PERIOD
    assert np.min(gaps) > noise.SPACING_CYCLES - 1
    # successive phases of the grid are kicked far apart in time
    first = [list(index).index(k) for k in range(16)]
    assert min(abs(a - b) for a, b in zip(first, first[1:])) >= 2


@pytest.mark.parametrize("count", [12, 16, 20, 24])
def test_phase_order_is_a_permutation(count):
    order = noise.phase_order(count)
    assert sorted(order) == list(range(count))
    steps = np.mod(np.diff(order), count)
    assert np.all((steps > 1) & (steps < count - 1))


def test_schedule_rejects_bad_sizes_or_phases():
    with pytest.raises(MeasureError):
        noise.kick_schedule(PERIOD, 0.0, 5e-9, 16, (0.5e-15, 0.25e-15))
    with pytest.raises(MeasureError):
        noise.kick_schedule(PERIOD, 0.0, 5e-9, 3)


def test_pair_parts_split_odd_and_even():
    _, charges, index = noise.kick_schedule(PERIOD, 0.0, 5e-9, 8, checks=(7 / 8,))
    slope = 1e-13 / 1e-15 * np.sin(2 * np.pi * index / 8)
    # a delay of either sign grows with the charge's size, as at ff_cold
    steps = slope * charges + 4e-14 * np.abs(charges) / 1e-15
    grid, odd, even, positions = noise.pair_parts(steps, charges, index, noise.KICK_CHARGES[0])
    assert list(grid) == list(range(8))
    assert np.allclose(odd, slope[positions[:, 0]] * noise.KICK_CHARGES[0], atol=1e-20)
    assert np.allclose(even, 1e-14, rtol=1e-9)
    grid, odd, _, _ = noise.pair_parts(steps, charges, index, noise.KICK_CHARGES[1])
    assert list(grid) == [7]


def test_pair_parts_need_both_signs():
    charges = np.array([0.25e-15, 0.25e-15, -0.25e-15])
    with pytest.raises(MeasureError, match="each sign"):
        noise.pair_parts([1e-13, 1e-13, 1e-13], charges, [0, 1, 1], 0.25e-15)
    with pytest.raises(MeasureError, match="no pair"):
        noise.pair_parts([1e-13, 1e-13, 1e-13], charges, [0, 1, 1], 0.5e-15)


def test_pair_phases_across_the_cycle_start():
    phases = np.array([2 * np.pi - 0.01, 0.03, 1.0, 1.02])
    mean = noise.pair_phases(phases, np.array([[0, 1], [2, 3]]))
    assert mean == pytest.approx([0.01, 1.01])


def test_linearity_known_answer():
    small = np.array([0.5, -0.3, 0.1, 0.8])
    assert noise.linearity(small, 1.1 * small) == pytest.approx(0.1)
    assert noise.linearity(1.1 * small, small) == pytest.approx(1 / 1.1 - 1)


def test_linearity_needs_matching_samples():
    with pytest.raises(MeasureError):
        noise.linearity([0.5, 0.5], [0.4])
    with pytest.raises(MeasureError):
        noise.linearity([0.0, 0.0], [0.1, 0.2])


def test_isf_from_pairs_of_a_ring_with_a_delay_of_either_sign():
    # the edge fit and the pairs recover the odd part when every kick also delays
    kicks, charges, index = noise.kick_schedule(PERIOD, 3e-12, 10e-9, 8, checks=(7 / 8,))
    slope = 2e-13 / 1e-15 * np.cos(2 * np.pi * index / 8)
    steps = slope * charges + 3e-14 * (np.abs(charges) / 1e-15) ** 2
    reference, *series = ideal_edges(kicks, steps, offsets=(3e-12, 40e-12, 170e-12),
                                     stop=kicks[-1] + 10 * PERIOD)
    fit = noise.fit_phase_steps(series, kicks, PERIOD)
    grid, odd, _, positions = noise.pair_parts(fit["steps"], charges, index, noise.KICK_CHARGES[0])
    gammas = noise.isf_samples(odd, PERIOD, np.full(odd.size, noise.KICK_CHARGES[0]), 50e-15)
    expected = -2 * np.pi * 2e-13 / PERIOD * 50e-15 / 1e-15 * np.cos(2 * np.pi * grid / 8)
    assert gammas == pytest.approx(expected, abs=1e-6)
    phases = noise.pair_phases(noise.kick_phases(fit, reference, kicks), positions)
    assert np.allclose(np.mod(phases - 2 * np.pi * grid / 8 + np.pi, 2 * np.pi) - np.pi, 0, atol=0.01)


def test_isf_sign_and_scale():
    # a kick of qmax/100 that makes edges 1 % of a period later is Gamma = -2 pi
    gamma = noise.isf_samples([0.01 * PERIOD], PERIOD, [1e-15], 100e-15)
    assert gamma[0] == pytest.approx(-2 * np.pi)


def test_isf_of_a_negative_kick():
    # taking charge out and seeing later edges is an advance for positive charge
    gamma = noise.isf_samples([0.01 * PERIOD], PERIOD, [-1e-15], 100e-15)
    assert gamma[0] == pytest.approx(2 * np.pi)


def test_isf_rejects_zero_charge():
    with pytest.raises(MeasureError):
        noise.isf_samples([1e-13, 1e-13], PERIOD, [1e-15, 0.0], 50e-15)


def test_isf_figures_of_a_known_shape():
    phases = 2 * np.pi * np.mod(0.618 * np.arange(40), 1.0)
    gammas = 0.2 + 0.5 * np.sin(phases)
    gamma_rms, gamma_dc = noise.isf_figures(phases, gammas)
    assert gamma_dc == pytest.approx(0.2, abs=0.01)
    assert gamma_rms == pytest.approx(math.sqrt(0.04 + 0.125), rel=0.02)


def test_isf_needs_samples():
    with pytest.raises(MeasureError):
        noise.isf_figures([0.1, 0.2, 0.3], [1.0, 1.0, 1.0])
    with pytest.raises(MeasureError):
        noise.isf_figures([0.1, 0.2, 0.3, np.nan], [1.0, 1.0, 1.0, 1.0])


@pytest.mark.parametrize("order", [1, -1])
def test_largest_gap_in_either_order(order):
    phases = np.array([0.1, 0.5, 2.5, 3.0, 4.5, 6.0])[::order]
    assert noise.largest_phase_gap(phases) == pytest.approx(2.0)


# settling

def test_settled_period_known_answer():
    edges = PERIOD * np.arange(60)
    assert noise.settled_period(edges, 12e-9) == pytest.approx(PERIOD, rel=1e-9)


def test_settled_period_fails_on_drift():
    periods = PERIOD * (1 + 1e-2 * np.linspace(1, 0, 80))
    edges = np.concatenate([[0.0], np.cumsum(periods)])
    with pytest.raises(MeasureError, match="not settled"):
        noise.settled_period(edges, 14e-9)


# noise plots

def test_noise_plot_known_answer():
    # one nmos_lvt (nfin 96) and 1 MOhm in a subcircuit, short-circuit current at 25 C
    frequency, vectors = noise.read_noise_raw(CASES / "noise_plot.txt")
    assert list(frequency) == [1e3, 1e4]
    devices = noise.device_noise(vectors)
    assert sorted(devices) == ["n.x1.n1", "r.x1.r1"]
    flicker, rest = devices["r.x1.r1"]
    assert rest == pytest.approx(4 * BOLTZMANN * 298.15 / 1e6, rel=1e-4)
    assert not np.any(flicker)
    flicker, rest = devices["n.x1.n1"]
    assert flicker[0] / flicker[1] == pytest.approx(10, rel=1e-6)
    assert rest[0] == pytest.approx(rest[1], rel=1e-3)


def test_noise_plot_split_adds_up():
    _, vectors = noise.read_noise_raw(CASES / "noise_plot.txt")
    flicker, rest = noise.split(noise.device_noise(vectors))
    assert flicker + rest == pytest.approx(vectors["onoise_spectrum"], rel=1e-3)
    flicker, rest = noise.split(noise.device_noise(vectors), ["r.x1.r1"])
    assert rest[0] == pytest.approx(1.6466e-26, rel=1e-3)
    with pytest.raises(MeasureError):
        noise.split(noise.device_noise(vectors), ["n.x9.n1"])


def test_noise_plot_that_does_not_add_up():
    _, vectors = noise.read_noise_raw(CASES / "noise_plot.txt")
    vectors["onoise_spectrum"] = 2 * vectors["onoise_spectrum"]
    with pytest.raises(MeasureError, match="add up"):
        noise.device_noise(vectors)


def test_noise_plot_truncated_or_missing(tmp_path):
    with pytest.raises(MeasureError):
        noise.read_noise_raw(CASES / "noise_plot_truncated.txt")
    with pytest.raises(Exception, match="was not written"):
        noise.read_noise_raw(tmp_path / "absent.raw")


def test_spectrum_interpolates_and_extends_flicker():
    spectrum = noise.Spectrum([1e3, 1e5], [1e-24, 3e-24], [1e-20, 1e-22])
    assert spectrum(1e3) == pytest.approx(1e-24 + 1e-20)
    assert spectrum(1e4) == pytest.approx(2e-24 + 1e-21)
    assert spectrum(1e2) == pytest.approx(1e-24 + 1e-19)
    assert spectrum(1e7) == pytest.approx(3e-24 + 1e-24)
    with pytest.raises(ValueError):
        spectrum(0.0)
    with pytest.raises(MeasureError):
        noise.Spectrum([1e5, 1e3], [1e-24, 1e-24], [0, 0])
    with pytest.raises(MeasureError):
        noise.Spectrum([1e3, 1e5], [1e-24, -1e-24], [0, 0])


# phase-noise arithmetic

def test_white_phase_noise_known_answer():
    # h = 1e13 rad/C at every point, 1e-22 A^2/Hz white on each of 8 nodes:
    # S_phi(1 MHz) = 8 * 1e26 * 1e-22 / (2 pi 1e6)^2
    h = np.full(16, 1e13)
    cw, cf = noise.phase_noise_coefficients(h, np.full(16, 1e-22), np.zeros(16))
    assert cf == 0
    s_phi = noise.PhaseNoise(cw, cf)(1e6)
    assert s_phi == pytest.approx(8e4 / (2 * np.pi * 1e6) ** 2, rel=1e-12)


def test_white_phase_noise_weights_the_cycle():
    # noise only where the ISF is zero gives no phase noise, and vice versa
    h = np.array([0.0, 0.0, 1e13, 1e13])
    quiet = noise.phase_noise_coefficients(h, np.array([1e-22, 1e-22, 0, 0]), np.zeros(4))[0]
    loud = noise.phase_noise_coefficients(h, np.array([0, 0, 1e-22, 1e-22]), np.zeros(4))[0]
    assert quiet == 0
    assert loud == pytest.approx(8 * 0.5 * 1e26 * 1e-22)


def test_flicker_goes_through_the_mean_of_the_isf():
    # an ISF of zero mean under stationary flicker upconverts nothing
    h = 1e13 * np.sin(2 * np.pi * np.arange(16) / 16)
    _, cf = noise.phase_noise_coefficients(h, np.zeros(16), np.full(16, 1e-17))
    assert cf < 1e-12 * 8 * 1e26 * 1e-17
    _, cf = noise.phase_noise_coefficients(h + 2e12, np.zeros(16), np.full(16, 1e-17))
    assert cf == pytest.approx(8 * (2e12) ** 2 * 1e-17)
    s_phi = noise.PhaseNoise(0.0, cf)
    assert s_phi(1e5) / s_phi(1e6) == pytest.approx(1000)


def test_flicker_of_separate_devices_adds_in_power():
    # one device acts in the first half, another in the second, under an ISF of
    # opposite signs: each upconverts on its own, and they do not cancel
    h = np.array([1e13] * 4 + [-1e13] * 4)
    rows = np.array([[1e-17] * 4 + [0] * 4, [0] * 4 + [1e-17] * 4])
    _, separate = noise.phase_noise_coefficients(h, np.zeros(8), rows)
    _, lumped = noise.phase_noise_coefficients(h, np.zeros(8), rows.sum(axis=0))
    assert separate == pytest.approx(2 * 8 * (0.5e13) ** 2 * 1e-17)
    assert lumped == pytest.approx(0, abs=1e-12 * separate)


def test_bias_spectrum_adds_as_frequency_noise():
    # 1e6 (rad/s)^2/Hz of white frequency noise is 1e6 / (2 pi f)^2 of phase
    bias = noise.Spectrum([1e3, 1e9], [1e6, 1e6], [0, 0])
    s_phi = noise.PhaseNoise(0.0, 0.0, bias)
    assert s_phi(1e6) == pytest.approx(1e6 / (2 * np.pi * 1e6) ** 2)


def test_phase_noise_rejects_garbage():
    with pytest.raises(MeasureError):
        noise.phase_noise_coefficients(np.ones(4), np.ones(3), np.ones(4))
    with pytest.raises(MeasureError):
        noise.phase_noise_coefficients(np.ones(4), -np.ones(4), np.ones(4))
    with pytest.raises(ValueError):
        noise.PhaseNoise(1.0, 1.0)(np.array([1e6, 0.0]))


def test_dbc_and_figure_of_merit():
    assert noise.dbc_per_hz(2e-12) == pytest.approx(-120.0)
    # -100 dBc/Hz at 1 MHz from 4 GHz on 1 mW
    assert noise.figure_of_merit(-100.0, 4e9, 1e6, 1e-3) == pytest.approx(-100 - 20 * math.log10(4000))


# pump

def test_gated_noise_scales_white_by_duty_and_flicker_by_its_square():
    white, flicker = noise.gated_noise(1e-22, 1e-16, 0.01)
    assert white == pytest.approx(1e-24)
    assert flicker == pytest.approx(1e-20)
    with pytest.raises(MeasureError):
        noise.gated_noise(1e-22, 1e-16, 1.5)


def test_current_noise_callable():
    pump = noise.CurrentNoise([1e3, 1e9], [1e-24, 1e-24], [1e-21, 1e-27])
    assert np.allclose(pump(np.array([1e6, 1e5])), [2e-24, 1.1e-23])


def test_flatten_renames_inner_nodes(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "noise_flatten.sp"))
    lines = noise.flatten("cell", {"a": "top_a", "vss": "0"}, "c_")
    assert lines == ["N1_c top_a c_inner 0 0 nmos_lvt L=20n nfin=2",
                     "C1_c c_inner 0 {1f*cscale}"]


def test_flatten_fails_on_wrong_ports_or_missing_cell(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "noise_flatten.sp"))
    with pytest.raises(noise.NoiseError):
        noise.flatten("cell", {"a": "top_a"}, "c_")
    with pytest.raises(noise.NoiseError):
        noise.flatten("other", {"a": "top_a", "vss": "0"}, "c_")


def test_servo_devices_are_found_by_their_nodes(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "noise_cp.sp"))
    assert noise.ota_devices() == ["n5_cp", "n6_cp", "n7_cp"]


def test_pump_deck_holds_the_gate_only_when_on(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "noise_cp.sp"))
    on = noise.pump_deck(2, 0.33, "on", {"source_gate": 0.39, "dummy": 0.331})
    off = noise.pump_deck(2, 0.33, "off")
    assert "Vgate cp_source_gate 0 dc 0.390000" in on and "Vgate" not in off
    assert "Vup up 0 {vdd}" in on and "Vup up 0 0" in off
    assert "N4_cp cp_source cp_source_gate vdd vdd pmos_lvt" in on
    assert ".option sparse" in on and ".option sparse" in off


def test_schedule_with_other_sizes():
    sizes = (0.5e-15, 1e-15)
    _, charges, _ = noise.kick_schedule(PERIOD, 0.0, 5e-9, 16, sizes)
    assert set(np.abs(charges)) == set(sizes)


# ring decks

def test_kick_deck_starts_from_an_operating_point():
    deck = noise.kick_deck(2, 0.33, [8e-9], [0.25e-15], 9e-9, "run.dat", "1.5p")
    assert ".ic v(ph0)=0.7 v(ph4)=0" in deck
    assert ".tran 1.5p 9.000000e-09\n" in deck and "uic" not in deck
    assert "Ikick 0 ph0 PWL(" in deck
    assert "Ikick" not in noise.kick_deck(2, 0.33, [], [], 7e-9, "run.dat")


def test_settling_run_frequency_against_the_guess():
    noise.check_frequency(250e-12, 3.98e9)
    noise.check_frequency(250e-12, None)
    with pytest.raises(MeasureError, match="expected"):
        noise.check_frequency(250e-12, 3.9e9)


def test_bench_corner_gives_the_ff_step(monkeypatch, tmp_path):
    spec = importlib.util.spec_from_file_location("noise_char", ROOT / "benches" / "noise_char.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    for key in ("HEADER", "VDD", "PROCESS"):
        monkeypatch.setenv(f"SIGNOFF_{key}", "")
    bench.use_corner("ff_cold", tmp_path)
    assert ipdeck.default_step() == "1.5p"
    assert "7nm_FF.pm" in (tmp_path / "corner.inc").read_text()
    bench.use_corner("tt", tmp_path)
    assert ipdeck.default_step() == "2p"


def test_subcircuit_follows_the_includes_of_a_signoff_netlist(tmp_path, monkeypatch):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "pump.sp").write_text(".subckt pump a b\nR1 a b 1k\n.ends\n")
    (tmp_path / "other.sp").write_text(".subckt other a\n.ends\n")
    top = tmp_path / "cells.spice"
    top.write_text(f'* cells\n.include "{tmp_path / "other.sp"}"\n.include cells/pump.sp\n')
    monkeypatch.setenv("SIGNOFF_NETLIST", str(top))
    ports, body = noise.subcircuit("pump")
    assert ports == ["a", "b"] and body == ["R1 a b 1k"]
    with pytest.raises(noise.NoiseError, match="no subcircuit"):
        noise.subcircuit("missing")
    top.write_text('.include "nowhere.sp"\n')
    with pytest.raises(noise.NoiseError, match="does not exist"):
        noise.subcircuit("pump")
