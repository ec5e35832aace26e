"""Known answers for the measurements in the ring and supply benches."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from cinchquad.measure import MeasureError, mean_power

BENCHES = Path(__file__).resolve().parent.parent / "benches"


def load(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


ring = load("ring")
supply = load("supply")


def ring_waves(frequency, stop, order=range(8), step=1e-12):
    time = np.arange(0.0, stop, step)
    waves = [0.35 + 0.35 * np.sin(2 * np.pi * frequency * time - 2 * np.pi * k / 8) for k in order]
    return time, waves


# start-up order

def test_start_order_accepts_wanted_mode():
    time, waves = ring_waves(4e9, 3e-9)
    assert ring.start_order_ok(time, waves, 1e-9)


def test_start_order_rejects_reversed_and_alternate_modes():
    time, reversed_waves = ring_waves(4e9, 3e-9, order=[(8 - k) % 8 for k in range(8)])
    assert not ring.start_order_ok(time, reversed_waves, 1e-9)
    # matching nodes alternating: every other node in phase
    alternate = [0, 4, 0, 4, 4, 0, 4, 0]
    time, waves = ring_waves(4e9, 3e-9, order=alternate)
    assert not ring.start_order_ok(time, waves, 1e-9)


def test_start_order_needs_eight_nodes():
    time, waves = ring_waves(4e9, 3e-9)
    with pytest.raises(MeasureError):
        ring.start_order_ok(time, waves[:7], 1e-9)


def test_start_window_holds_the_last_periods_of_a_slow_band():
    # 1.8 GHz, the period of band 7 at ff_cold_slow_rc, starting 5 ns into the run
    time, waves = ring_waves(1.8e9, 16e-9)
    late = [np.where(time < 5e-9, 0.0, wave) for wave in waves]
    start = ring.start_window(time, late[0])
    period = 1 / 1.8e9
    # rising edges at k periods; the last before 16 ns is k = 28, so the window
    # opens a quarter period before k = 24
    assert start == pytest.approx((24 - 0.25) * period, abs=period / 100)
    assert ring.start_order_ok(time, late, start)


def test_start_window_names_a_ring_that_has_not_started():
    time, waves = ring_waves(1.8e9, 16e-9)
    late = np.where(time < 13e-9, 0.0, waves[0])
    with pytest.raises(MeasureError, match="has not started"):
        ring.start_window(time, late)


# band figures

def test_band_summary_known_answer():
    curves = {0: [4.0e9, 4.5e9, 5.0e9], 1: [3.6e9, 4.1e9, 4.6e9], 2: [3.4e9, 3.7e9, 4.2e9]}
    summary = ring.band_summary(curves)
    assert summary["f_low"] == 3.4e9
    assert summary["f_high"] == 5.0e9
    # codes 0 and 1 share 0.6 GHz of 1.0, codes 1 and 2 share 0.6 of 0.8
    assert summary["overlap_min_pct"] == pytest.approx(60.0)
    reordered = {1: curves[1], 2: curves[2], 0: curves[0]}
    assert ring.band_summary(reordered)["overlap_min_pct"] == pytest.approx(60.0)


def test_band_summary_rejects_gap_free_input():
    with pytest.raises(MeasureError):
        ring.band_summary({})


def test_kvco_sign_and_size():
    assert ring.kvco([4.0e9, 4.5e9, 5.0e9], [0.20, 0.325, 0.45]) == pytest.approx(4.0e9)
    assert ring.kvco([5.0e9, 4.5e9, 4.0e9], [0.20, 0.325, 0.45]) == pytest.approx(-4.0e9)
    with pytest.raises(MeasureError):
        ring.kvco([4.0e9, 4.5e9], [0.2, 0.325, 0.45])
    with pytest.raises(MeasureError):
        ring.kvco([4.0e9, float("nan"), 5e9], [0.2, 0.325, 0.45])


# supply sensitivity

def modulated_edges(sensitivity, delay, count=400, frequency=4e9, start=20e-9):
    """Edges of a clock whose frequency follows S * dV/V and whose delay follows vdd."""
    vdd, amplitude, omega = 0.7, 5e-3, 2 * np.pi * 100e6
    quiet = start + (np.arange(count) + 0.5) / frequency
    phase_shift = sensitivity * (amplitude / vdd) * (np.cos(omega * (quiet - start)) - 1.0) / omega
    ripple = quiet + phase_shift + delay * np.sin(omega * (quiet - start))
    return quiet, ripple


def test_supply_sensitivity_known_answer_both_signs():
    for value in (0.15, -0.3):
        quiet, ripple = modulated_edges(value, 0.0)
        found, delay = supply.supply_sensitivity(quiet, ripple, 20e-9, 100e-9, 5e-3, 0.7, 100e6, 20e-9)
        assert found == pytest.approx(value, rel=0.02)
        assert abs(delay) < 1e-15


def test_supply_sensitivity_splits_delay():
    quiet, ripple = modulated_edges(0.0, -1.3e-12)
    found, delay = supply.supply_sensitivity(quiet, ripple, 20e-9, 100e-9, 5e-3, 0.7, 100e6, 20e-9)
    assert abs(found) < 0.005
    assert delay == pytest.approx(-1.3e-12, rel=0.02)


def test_supply_sensitivity_matches_tie_rule():
    from cinchquad.measure import tie_pp
    quiet, ripple = modulated_edges(0.15, 0.0)
    tie = tie_pp(quiet, ripple, 20e-9, 100e-9)
    assert tie == pytest.approx(22.7e-12 * 0.15, rel=0.03)


def test_supply_sensitivity_rejects_bad_input():
    quiet, ripple = modulated_edges(0.15, 0.0)
    with pytest.raises(MeasureError):
        supply.supply_sensitivity(quiet, ripple[:-10], 20e-9, 100e-9, 5e-3, 0.7, 100e6, 20e-9)
    with pytest.raises(MeasureError):
        supply.supply_sensitivity(quiet[:4], ripple[:4], 20e-9, 100e-9, 5e-3, 0.7, 100e6, 20e-9)
    with pytest.raises(MeasureError):
        supply.supply_sensitivity(quiet, ripple, 20e-9, 100e-9, 0.0, 0.7, 100e6, 20e-9)


# band and vctrl search

def band_model(code, vctrl=0.325):
    return 5.2e9 / (1 + 0.05 * code) * (1 + 1.6 * (vctrl - 0.325))


def test_choose_band_picks_nearest_middle():
    code, found = supply.choose_band(band_model)
    middles = [band_model(c) for c in range(16)]
    best = int(np.argmin([abs(m - supply.TARGET) for m in middles]))
    assert code == best
    assert found == pytest.approx(middles[best])


def test_solve_vctrl_reaches_target():
    code = 6
    vctrl, found = supply.solve_vctrl(lambda v: band_model(code, v), 0.325, band_model(code))
    assert found == pytest.approx(supply.TARGET, abs=2e6)
    assert 0.2 <= vctrl <= 0.45


def test_solve_vctrl_fails_out_of_window():
    with pytest.raises(MeasureError):
        supply.solve_vctrl(lambda v: 2e9 + 1e9 * v, 0.325, 2.325e9)


def test_sensitivity_magnitude_counts_delay():
    # 1.29 ps at the peak of 5 mV on 0.7 V is 0.113 at 100 MHz
    assert supply.sensitivity_magnitude(0.0, -1.29e-12, 5e-3, 0.7, 100e6) == pytest.approx(0.1135, rel=0.01)
    assert supply.sensitivity_magnitude(0.3, 0.0, 5e-3, 0.7, 100e6) == pytest.approx(0.3)
    assert supply.sensitivity_magnitude(-0.3, 0.0, 5e-3, 0.7, 100e6) == pytest.approx(0.3)
    with pytest.raises(MeasureError):
        supply.sensitivity_magnitude(0.1, 1e-12, 5e-3, 0.0, 100e6)


def test_mean_power_known_answer():
    time = np.linspace(0.0, 10e-9, 10001)
    current = 1e-3 + 0.5e-3 * np.sin(2 * np.pi * 1e9 * time)
    assert mean_power(time, current, 0.7, 0.0, 10e-9) == pytest.approx(0.7e-3, rel=1e-3)
    assert mean_power(time, 2 * current, 0.7, 0.0, 10e-9) == pytest.approx(1.4e-3, rel=1e-3)
    with pytest.raises(MeasureError):
        mean_power(time, current, 0.7, 20e-9, 30e-9)
    with pytest.raises(MeasureError):
        mean_power(time, current[:-1], 0.7, 0.0, 10e-9)
