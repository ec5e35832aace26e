"""Known answers for the quadrature seed bench: the split of spacing and duty, retune and spread."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from cinchquad import blocks
from cinchquad.measure import MeasureError

BENCH = Path(__file__).resolve().parent.parent / "benches" / "quadrature_seeds.py"
spec = importlib.util.spec_from_file_location("quadrature_seeds_bench", BENCH)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

PS = 1e-12
VDD = 0.7
EDGE = 20 * PS


def trapezoid(time, rising, falling):
    """Waveform crossing VDD / 2 exactly at the given edges, low before the first."""
    points = [(0.0, 0.0)]
    for edge, low, high in sorted([(r, 0.0, VDD) for r in rising] + [(f, VDD, 0.0) for f in falling]):
        points += [(edge - EDGE / 2, low), (edge + EDGE / 2, high)]
    times, values = zip(*points)
    return np.interp(time, times, values)


def ring_and_clocks(period, falls_deg, lows_pct, rise_delays, fall_delays, cycles=14,
                    start=1e-9):
    """Ring nodes falling at falls_deg of each period and low for lows_pct of it, and the clocks.

    Each clock is its node inverted, its rising edge rise_delays late and its
    falling edge fall_delays late.
    """
    time = np.arange(0.0, start + (cycles + 3) * period, 2 * PS)
    nodes, clocks = [], []
    for fall_deg, low, rise_delay, fall_delay in zip(falls_deg, lows_pct, rise_delays, fall_delays):
        falls = start + (np.arange(cycles) + fall_deg / 360.0) * period
        rises = falls + low / 100.0 * period
        # high from the start, ahead of the first fall
        node = trapezoid(time, np.r_[EDGE, rises], falls)
        nodes.append(node)
        clocks.append(trapezoid(time, falls + rise_delay, rises + fall_delay))
    return time, nodes, clocks


def test_split_known_answer():
    period = 1 / 3e9
    falls = (0.0, 92.0, 178.0, 271.0)
    lows = (50.0, 48.0, 51.0, 49.5)
    rise_delays = np.array([30.0, 33.0, 29.0, 31.0]) * PS
    fall_delays = np.array([31.0, 30.0, 32.0, 31.0]) * PS
    time, nodes, clocks = ring_and_clocks(period, falls, lows, rise_delays, fall_delays)
    figures = bench.split_figures(time, clocks, nodes, VDD / 2, 2e-9)

    ring = np.diff(np.r_[falls, 360.0])
    buffers = 360.0 * np.diff(np.r_[rise_delays, rise_delays[0]]) / period
    assert np.allclose(figures["spacing"]["ring"], ring, atol=1e-6)
    assert np.allclose(figures["spacing"]["buffers"], buffers, atol=1e-6)
    assert np.allclose(figures["spacing"]["total"], ring + buffers, atol=1e-6)

    skew = 100.0 * (fall_delays - rise_delays) / period
    assert np.allclose(figures["duty"]["ring"], lows, atol=1e-6)
    assert np.allclose(figures["duty"]["buffers"], skew, atol=1e-6)
    assert np.allclose(figures["duty"]["total"], np.array(lows) + skew, atol=1e-6)
    assert figures["frequency"] == pytest.approx(3e9, rel=1e-9)


def test_ideal_buffers_take_no_share():
    period = 1 / 4e9
    delays = np.full(4, 25 * PS)
    time, nodes, clocks = ring_and_clocks(period, (0.0, 88.0, 181.0, 269.0), (50.0,) * 4,
                                          delays, delays)
    figures = bench.split_figures(time, clocks, nodes, VDD / 2, 2e-9)
    assert np.allclose(figures["spacing"]["buffers"], 0.0, atol=1e-6)
    assert np.allclose(figures["duty"]["buffers"], 0.0, atol=1e-6)
    assert np.allclose(figures["spacing"]["ring"], [88.0, 93.0, 88.0, 91.0], atol=1e-6)


def test_a_node_that_stops_fails():
    period = 1 / 3e9
    delays = np.full(4, 30 * PS)
    time, nodes, clocks = ring_and_clocks(period, (0.0, 90.0, 180.0, 270.0), (50.0,) * 4,
                                          delays, delays)
    nodes[1] = np.where(time > 2e-9 + 4 * period, VDD, nodes[1])
    with pytest.raises(MeasureError):
        bench.split_figures(time, clocks, nodes, VDD / 2, 2e-9)


def figures(spacing_total, spacing_ring, duty_total, duty_ring):
    spacing_total, spacing_ring = np.array(spacing_total), np.array(spacing_ring)
    duty_total, duty_ring = np.array(duty_total), np.array(duty_ring)
    return {"spacing": {"total": spacing_total, "ring": spacing_ring,
                        "buffers": spacing_total - spacing_ring},
            "duty": {"total": duty_total, "ring": duty_ring, "buffers": duty_total - duty_ring}}


def test_spread_names_the_worst_seed_and_position():
    results = {1: figures([92, 88, 91, 89], [91, 89, 90, 90], [51, 49, 50, 50], [50, 50, 50, 50]),
               2: figures([85, 95, 88, 92], [89, 91, 90, 90], [50, 50, 47, 53], [50, 50, 49, 51])}
    spread = bench.spread_figures(results)
    total = spread["spacing", "total"]
    assert total["worst"] == pytest.approx(-5.0)
    assert (total["seed"], total["where"]) == (2, "0_90")
    errors = np.array([2, -2, 1, -1, -5, 5, -2, 2], dtype=float)
    assert total["sigma"] == pytest.approx(errors.std(ddof=1))
    assert total["mean"] == pytest.approx(0.0, abs=1e-12)
    buffers = spread["spacing", "buffers"]
    assert buffers["worst"] == pytest.approx(-4.0)
    assert buffers["seed"] == 2
    duty = spread["duty", "buffers"]
    assert abs(duty["worst"]) == pytest.approx(2.0)
    assert duty["seed"] == 2
    assert spread["duty", "ring"]["worst"] == pytest.approx(-1.0)


def test_spread_needs_two_seeds():
    with pytest.raises(MeasureError):
        bench.spread_figures({1: figures([90] * 4, [90] * 4, [50] * 4, [50] * 4)})


class CurvePart:
    """A part whose runs come from a formula: 6 % a code at held, 8 GHz/V times scale."""

    def __init__(self, scale=1.0, held=blocks.WINDOW_MID):
        self.scale = scale
        self.held = held
        self.read = []

    def frequency(self, code, vctrl, window=None):
        self.read.append((code, round(vctrl, 6)))
        return self.scale * (5.2e9 / 1.06 ** code + 8e9 * (vctrl - self.held))


def test_retune_locks_the_band_on_target():
    part = CurvePart()
    point = bench.retune(part, blocks.WINDOW_MID, 4.0e9)
    assert point["reached"]
    assert point["expected"] == 4.0e9
    assert part.frequency(point["band"], point["vctrl"]) == pytest.approx(4.0e9, rel=1e-9)
    assert blocks.WINDOW_LOW <= point["vctrl"] <= blocks.WINDOW_HIGH
    # the search, then the band's window ends
    assert (point["band"], blocks.WINDOW_LOW) in part.read
    assert (point["band"], blocks.WINDOW_HIGH) in part.read


def test_of_two_bands_the_nearer_at_held_is_kept():
    # bands 4 and 5 at held sit 2.5 % above and 3.3 % below 4.0 GHz, whose distances
    # differ by less than a count, so the search can leave either
    part = CurvePart(scale=4.1e9 / (5.2e9 / 1.06 ** 4))
    point = bench.retune(part, blocks.WINDOW_MID, 4.0e9)
    assert {4, 5} <= set(point["bands"])
    assert point["band"] == 4


def test_a_slow_part_is_measured_at_the_window_top():
    part = CurvePart(scale=0.6)
    point = bench.retune(part, blocks.WINDOW_MID, 4.0e9)
    assert point["band"] == 0
    assert not point["reached"]
    assert point["vctrl"] == blocks.WINDOW_HIGH
    assert point["expected"] == pytest.approx(part.frequency(0, blocks.WINDOW_HIGH))


def test_a_fast_part_is_measured_at_the_window_bottom():
    part = CurvePart(scale=3.0)
    point = bench.retune(part, blocks.WINDOW_MID, 3.0e9)
    assert point["band"] == 15
    assert not point["reached"]
    assert point["vctrl"] == blocks.WINDOW_LOW


def test_a_band_that_falls_with_vctrl_fails():
    class Falling(CurvePart):
        def frequency(self, code, vctrl, window=None):
            return 5.2e9 / 1.06 ** code - 8e9 * (vctrl - self.held)

    with pytest.raises(MeasureError):
        bench.retune(Falling(), blocks.WINDOW_MID, 4.0e9)


def test_every_run_of_a_part_draws_its_own_seed(tmp_path):
    slots = bench.Slots(1)
    part = bench.LoadedPart(7, tmp_path, slots)
    bias = {"vnb": 0.3, "vpb": 0.2, "xbias.x": 0.1}
    search = part.deck("search", 8, 0.325, 8e-9, "free_b8_v3250", ("v(clk0)",), bias).splitlines()
    split = part.deck("split", 3, 0.31, 14e-9, "split_4ghz", bench.SAVES, bias).splitlines()
    for lines in (search, split):
        assert lines[1] == ".option seed=7"
        assert ".param mismatch_sigma=0.015" in lines
    # the same devices in the same order, whatever the band, vctrl and saves
    devices = [[line.split()[0] for line in lines if line[:1].lower() in "xnc"]
               for lines in (search, split)]
    assert devices[0] == devices[1]
    assert "wrdata split_4ghz.dat " + " ".join(bench.SAVES) in split


def test_a_failed_target_is_kept_and_the_other_still_runs(monkeypatch):
    def retune(part, held, target):
        if target == 3.0e9:
            raise bench.measure.MeasureError("only 3 rising edges")
        return {"target": target}

    monkeypatch.setattr(bench, "retune", retune)
    monkeypatch.setattr(bench, "measure_point", lambda part, point: "figures")
    work = bench.part_work(0.325, (3.0e9, 4.0e9), bench.Slots(1), keep_going=True)

    class Seeded:
        seed = 5

    found = work(Seeded())
    assert isinstance(found[3.0e9], bench.measure.MeasureError)
    assert found[4.0e9]["figures"] == "figures"

    # the nominal part, or any part without keep_going, stops the bench
    class Nominal:
        seed = None

    with pytest.raises(MeasureError):
        work(Nominal())
    with pytest.raises(MeasureError):
        bench.part_work(0.325, (3.0e9,), bench.Slots(1), keep_going=False)(Seeded())


def test_a_failed_run_is_named_and_not_run_again(tmp_path, monkeypatch):
    part = bench.LoadedPart(6, tmp_path, bench.Slots(1))
    calls = []

    def stopped(code, vctrl, window):
        calls.append((code, vctrl))
        raise MeasureError("only 0 rising edges between 6e-09 and 8e-09 s")

    monkeypatch.setattr(part, "free_run", stopped)
    for _ in range(2):
        with pytest.raises(MeasureError, match=r"^band 4 at 0\.3450 V: only 0 rising edges"):
            part.frequency(4, 0.345)
    assert calls == [(4, 0.345)]
