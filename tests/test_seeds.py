"""Known answers for the retuning of mismatched parts and the spread over seeds."""

import math

import pytest

from cinchquad import blocks, plant, seeds
from cinchquad.measure import MeasureError


class CurvePart:
    """A part whose ring runs come from a formula: 6 % a code, Kvco scaled by a factor."""

    def __init__(self, scale=1.0, kvco=8e9, seed=1):
        self.seed = seed
        self.scale = scale
        self.kvco = kvco
        self.read = []

    def frequency(self, code, vctrl, window=blocks.RING_WINDOW):
        self.read.append((code, round(vctrl, 6)))
        middle = 5.2e9 / 1.06 ** code
        return self.scale * (middle + self.kvco * (vctrl - blocks.WINDOW_MID))


RECORD = {"fref": plant.FREF, "r": 1.6e3, "c1": 40e-12, "c2": 2e-12, "treset": 40e-12,
          "tdiv": 60e-12, "lag": [[blocks.WINDOW_LOW, 1.0e-9], [blocks.WINDOW_HIGH, 0.6e-9]]}


# spread

def test_spread_known_answer():
    figures = seeds.spread([0.9, 1.1], 1.0)
    assert figures["mean_pct"] == pytest.approx(0.0, abs=1e-12)
    assert figures["sigma_pct"] == pytest.approx(100 * math.sqrt(0.02), rel=1e-9)
    # the worst is the value farthest from nominal, with its sign, in either order
    assert seeds.spread([1.05, 0.8, 1.1], 1.0)["worst_pct"] == pytest.approx(-20.0)
    assert seeds.spread([1.1, 0.8, 1.05], 1.0)["worst_pct"] == pytest.approx(-20.0)
    assert seeds.spread([0.95, 1.3], 1.0)["worst_pct"] == pytest.approx(30.0)


def test_spread_refuses_short_or_garbled_input():
    with pytest.raises(MeasureError):
        seeds.spread([1.0], 1.0)
    with pytest.raises(MeasureError):
        seeds.spread([1.0, float("nan")], 1.0)
    with pytest.raises(MeasureError):
        seeds.spread([1.0, 1.1], 0.0)


# retuning

def test_lock_point_finds_the_channel_on_a_linear_band():
    part = CurvePart()
    target = 4.0e9
    point = seeds.lock_point(part, 2, target)
    middle = 5.2e9 / 1.06 ** 2
    assert point["kvco"] == pytest.approx(8e9, rel=1e-9)
    assert point["vctrl"] == pytest.approx(blocks.WINDOW_MID + (target - middle) / 8e9, abs=1e-9)


def test_lock_point_reports_a_band_that_misses_the_window():
    # band 0 of a part 40 % slow reaches 3.72 GHz at the top of the window
    part = CurvePart(scale=0.6)
    assert seeds.lock_point(part, 0, 4.0e9) is None
    # band 15 of a part 60 % fast with a flat curve stays above 3.0 GHz at the bottom
    assert seeds.lock_point(CurvePart(scale=1.6, kvco=1e9), 15, 3.0e9) is None


def test_retune_runs_only_the_bands_the_search_visits():
    part = CurvePart()
    channels = seeds.retune(part, blocks.WINDOW_MID)
    assert {c["ndiv"] for c in channels} == set(plant.CHANNELS)
    middles = {code for code, vctrl in part.read if vctrl == round(blocks.WINDOW_MID, 6)}
    assert len(middles) < 16
    # each locked band gives back its channel's frequency
    for channel in channels:
        middle = 5.2e9 / 1.06 ** channel["band"]
        locked = middle + 8e9 * (channel["vctrl"] - blocks.WINDOW_MID)
        assert locked == pytest.approx(channel["ndiv"] * plant.FREF, rel=1e-6)


def test_retune_follows_a_slow_part_to_faster_bands():
    nominal = seeds.retune(CurvePart(), blocks.WINDOW_MID)
    slow = seeds.retune(CurvePart(scale=0.85), blocks.WINDOW_MID)
    top = max(plant.CHANNELS)
    assert min(c["band"] for c in slow if c["ndiv"] == top) < \
        min(c["band"] for c in nominal if c["ndiv"] == top)


# the loop over seeds

def parts_with(icp_scales, kvco_scales):
    parts = {}
    for seed, (icp_scale, kvco_scale) in enumerate(zip(icp_scales, kvco_scales)):
        key = None if seed == 0 else seed
        channels = seeds.retune(CurvePart(kvco=8e9 * kvco_scale), blocks.WINDOW_MID)
        icp = {code: icp_scale * (14 + code) * 5e-6 for code in blocks.CODES}
        parts[key] = {"channels": channels, "icp": icp}
    return parts


def test_loop_spread_takes_the_worst_seed_in_either_order():
    figures = seeds.loop_spread(parts_with((1.0, 1.3, 0.7), (1.0, 1.0, 1.0)), RECORD, 1.0)
    swapped = seeds.loop_spread(parts_with((1.0, 0.7, 1.3), (1.0, 1.0, 1.0)), RECORD, 1.0)
    for name in ("bandwidth_min_mhz", "bandwidth_max_mhz", "phase_margin_min_deg"):
        assert figures[name] == pytest.approx(swapped[name])
    # a larger Icp gives the greatest crossover, a smaller the least
    assert figures["bandwidth_max_mhz"] == pytest.approx(figures["s1_bandwidth_max_mhz"])
    assert figures["bandwidth_min_mhz"] == pytest.approx(figures["s2_bandwidth_min_mhz"])
    assert figures["s1_bandwidth_max_mhz"] > figures["nominal_bandwidth_max_mhz"]
    assert figures["icp_sigma_max_pct"] == pytest.approx(100 * math.sqrt(0.09 * 2 / 1), rel=1e-6)
    assert abs(figures["icp_worst_pct"]) == pytest.approx(30.0)
    assert figures["unreachable"] == 0


def test_loop_spread_counts_a_channel_no_band_reaches():
    parts = parts_with((1.0, 1.0, 1.0), (1.0, 1.0, 1.0))
    parts[1]["channels"][0]["vctrl"] = None
    assert seeds.loop_spread(parts, RECORD, 1.0)["unreachable"] == 1


def test_loop_spread_needs_seeds():
    parts = parts_with((1.0,), (1.0,))
    with pytest.raises(MeasureError):
        seeds.loop_spread(parts, RECORD, 1.0)


def test_part_waits_longer_for_a_drifting_bias_and_then_fails(monkeypatch, tmp_path):
    calls = []

    def drifting(code, vctrl, directory, settle, step=None, window=None, cycles=None, seed=None):
        calls.append(settle)
        if settle < blocks.LONG_SETTLE:
            raise blocks.NotSettled("not settled")
        return 3.0e9

    monkeypatch.setattr(blocks, "ring_frequency_after", drifting)
    part = seeds.Part(6, tmp_path)
    assert part.frequency(3, 0.2) == 3.0e9
    assert calls == [blocks.RING_SETTLE, blocks.LONG_SETTLE]
    # a run made once is not made again
    assert part.frequency(3, 0.2) == 3.0e9 and len(calls) == 2

    def never(code, vctrl, directory, settle, step=None, window=None, cycles=None, seed=None):
        raise blocks.NotSettled("not settled")

    monkeypatch.setattr(blocks, "ring_frequency_after", never)
    with pytest.raises(MeasureError):
        seeds.Part(6, tmp_path).frequency(3, 0.2)


def test_retune_counts_at_the_held_vctrl():
    part = CurvePart()
    seeds.retune(part, 0.3024)
    counted = {vctrl for _, vctrl in part.read} - {blocks.WINDOW_LOW, blocks.WINDOW_HIGH}
    assert counted == {0.3024}


def stopped_on_seed(failing):
    def work(part):
        if part.seed == failing:
            raise MeasureError("only 0 rising edges")
        return part.seed
    return work


def test_each_part_stops_on_a_failed_seed_unless_told_to_keep_going(tmp_path):
    with pytest.raises(MeasureError):
        seeds.each_part(stopped_on_seed(2), (1, 2, 3), tmp_path, 1, "test")
    results = seeds.each_part(stopped_on_seed(2), (1, 2, 3), tmp_path, 1, "test", keep_going=True)
    assert results[None] is None and results[1] == 1 and results[3] == 3
    assert isinstance(results[2], MeasureError)


def test_each_part_never_keeps_going_past_the_nominal_part(tmp_path):
    with pytest.raises(MeasureError):
        seeds.each_part(stopped_on_seed(None), (1,), tmp_path, 1, "test", keep_going=True)
