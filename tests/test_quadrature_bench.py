"""Known answers for the quadrature bench's spacing and duty measurement."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from cinchquad import ipdeck
from cinchquad.measure import MeasureError

BENCH = Path(__file__).resolve().parent.parent / "benches" / "quadrature.py"
spec = importlib.util.spec_from_file_location("quadrature_bench", BENCH)
quadrature = importlib.util.module_from_spec(spec)
spec.loader.exec_module(quadrature)

PS = 1e-12
VDD = 0.7
EDGE = 20 * PS


def clock(rising, falling, stop, step=2 * PS):
    """Trapezoid clock sampled every step, crossing VDD / 2 exactly at the given edges."""
    points = [(0.0, 0.0)]
    for edge, low, high in sorted([(r, 0.0, VDD) for r in rising] + [(f, VDD, 0.0) for f in falling]):
        points += [(edge - EDGE / 2, low), (edge + EDGE / 2, high)]
    times, values = zip(*points)
    time = np.arange(0.0, stop, step)
    return time, np.interp(time, times, values)


def clocks(period, errors_deg=(0, 0, 0), duties=(50, 50, 50, 50), cycles=14, start=1e-9,
           wobble_deg=0.0):
    """Four clocks at a fixed period from start, with clk90..clk270 moved by errors_deg.

    The edges of clk90..clk270 also wobble by +-wobble_deg on alternate cycles,
    which the average over an even number of cycles removes. Ahead of start the clocks run
    at a longer period, as a start-up would.
    """
    early = np.arange(0.0, start, 1.3 * period)[1:]
    waves = []
    for k, duty in enumerate(duties):
        shift = (90.0 * k + (errors_deg[k - 1] if k else 0.0)) / 360.0 * period
        wobble = (wobble_deg / 360.0 * period * np.where(np.arange(cycles) % 2 == 0, 1.0, -1.0)
                  if k else np.zeros(cycles))
        rising = start + 2 * period + np.arange(cycles) * period + shift + wobble
        rising = np.concatenate([early + shift, rising])
        falling = rising + duty / 100.0 * period
        time, wave = clock(rising, falling, start + (cycles + 3) * period)
        waves.append(wave)
    return time, waves


def test_known_spacings_duties_and_frequency():
    period = 1 / 3e9
    time, waves = clocks(period, errors_deg=(2.0, -1.0, 0.5), duties=(50.0, 48.0, 52.5, 49.0))
    spacing, duty, frequency = quadrature.phase_figures(time, waves, VDD / 2, 2e-9)
    assert np.allclose(spacing, [92.0, 87.0, 91.5, 89.5], atol=1e-6)
    assert np.allclose(duty, [50.0, 48.0, 52.5, 49.0], atol=1e-6)
    assert frequency == pytest.approx(3e9, rel=1e-9)


def test_wobble_averages_out_over_eight_cycles():
    period = 1 / 4e9
    time, waves = clocks(period, errors_deg=(-1.5, 0.0, 1.0), wobble_deg=3.0)
    spacing, duty, _ = quadrature.phase_figures(time, waves, VDD / 2, 2e-9)
    assert np.allclose(spacing, [88.5, 91.5, 91.0, 89.0], atol=1e-6)
    assert np.allclose(duty, 50.0, atol=1e-6)


def test_only_the_window_counts():
    # the slow start-up before 2 ns would give spacings of 90 degrees at 1.3 times the period
    period = 1 / 3e9
    time, waves = clocks(period, errors_deg=(4.0, 0.0, 0.0), start=2e-9)
    spacing, _, frequency = quadrature.phase_figures(time, waves, VDD / 2, 2e-9 + 1.5 * period)
    assert spacing[0] == pytest.approx(94.0, abs=1e-6)
    assert frequency == pytest.approx(3e9, rel=1e-9)


def test_spacings_go_round_one_period():
    period = 1 / 4e9
    time, waves = clocks(period, errors_deg=(3.0, -2.0, 7.0))
    spacing, _, _ = quadrature.phase_figures(time, waves, VDD / 2, 2e-9)
    assert spacing.sum() == pytest.approx(360.0, abs=1e-9)


def test_too_few_cycles_or_clocks_fail():
    period = 1 / 3e9
    time, waves = clocks(period, cycles=8)
    with pytest.raises(MeasureError):
        quadrature.phase_figures(time, waves, VDD / 2, 2e-9)
    time, waves = clocks(period)
    with pytest.raises(MeasureError):
        quadrature.phase_figures(time, waves[:3], VDD / 2, 2e-9)


def test_a_clock_that_stops_fails():
    period = 1 / 3e9
    time, waves = clocks(period)
    waves[2] = np.where(time > 2e-9 + 4 * period, VDD, waves[2])
    with pytest.raises(MeasureError):
        quadrature.phase_figures(time, waves, VDD / 2, 2e-9)


def test_seed_deck_draws_mismatch_and_saves_every_clock():
    point = {"target": 4e9, "band": 2, "vctrl": 0.33, "bias": {"vnb": 0.3, "vpb": 0.2, "xbias.x": 0.1}}
    deck = quadrature.seed_deck(point, 3, "2p", "4ghz_seed3")
    lines = deck.splitlines()
    assert lines[1] == ".option seed=3"
    assert ".param mismatch_sigma=0.015" in lines
    assert ".save v(clk0) v(clk90) v(clk180) v(clk270)" in lines
    assert "wrdata 4ghz_seed3.dat v(clk0) v(clk90) v(clk180) v(clk270)" in lines


def test_ring_deck_saves_clk0_alone_by_default():
    lines = ipdeck.ring_deck("ring", 2, 0.33, 8e-9, "ring.dat").splitlines()
    assert ".save v(clk0)" in lines
    assert "wrdata ring.dat v(clk0)" in lines


def test_labels():
    assert quadrature.label(3.0e9) == "3ghz"
    assert quadrature.label(3.5e9) == "3g5ghz"


def band_curve(band, vctrl):
    """Bands 0.25 GHz apart at mid window, 8 GHz/V, higher codes slower."""
    return 5.0e9 - 0.25e9 * band + 8e9 * (vctrl - 0.325)


def test_ring_preset_finds_band_and_vctrl(monkeypatch):
    from cinchquad import openloop
    seen = []

    def fake(directory, band, vctrl, name, window=openloop.WINDOW):
        seen.append((name, window))
        return band_curve(band, vctrl)

    monkeypatch.setattr(openloop, "free_frequency", fake)
    monkeypatch.setattr(openloop.blocks, "held_vctrl", lambda directory: 0.325)
    chosen = openloop.ring_preset(Path("."), 3.0e9, prefix="3ghz_", window=4e-9)
    assert chosen["band"] == 8
    assert band_curve(chosen["band"], chosen["vctrl"]) == pytest.approx(3.0e9, rel=1e-9)
    assert all(name.startswith("3ghz_") and window == 4e-9 for name, window in seen)


def test_ring_preset_searches_at_the_held_vctrl(monkeypatch):
    from cinchquad import openloop
    searched = set()

    def fake(directory, band, vctrl, name, window=openloop.WINDOW):
        if "search" in name:
            searched.add(round(vctrl, 6))
        return band_curve(band, vctrl)

    monkeypatch.setattr(openloop, "free_frequency", fake)
    monkeypatch.setattr(openloop.blocks, "held_vctrl", lambda directory: 0.3024)
    chosen = openloop.ring_preset(Path("."), 3.0e9)
    assert searched == {0.3024}
    # the curve through the held point and the window's ends still meets the target
    assert band_curve(chosen["band"], chosen["vctrl"]) == pytest.approx(3.0e9, rel=1e-9)


def test_a_seed_that_has_not_settled_waits_longer_and_then_fails(monkeypatch):
    leads = []

    def drifting(directory, point, seed, step, name, lead):
        leads.append(lead)
        if lead < quadrature.LONG_LEAD:
            raise quadrature.blocks.NotSettled("not settled")
        return "figures"

    monkeypatch.setattr(quadrature, "run_seed_after", drifting)
    assert quadrature.run_seed(None, {}, 1, "2p", "3ghz_seed1") == "figures"
    assert leads == [quadrature.LEAD, quadrature.LONG_LEAD]

    def never(directory, point, seed, step, name, lead):
        raise quadrature.blocks.NotSettled("not settled")

    monkeypatch.setattr(quadrature, "run_seed_after", never)
    with pytest.raises(quadrature.measure.MeasureError):
        quadrature.run_seed(None, {}, 1, "2p", "3ghz_seed1")
