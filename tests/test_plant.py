"""Known answers for the band search and the plant record."""

import json
from pathlib import Path

import numpy as np
import pytest

from cinchquad import plant
from cinchquad.measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases"


def middles(step=0.06, top=5.2e9):
    """Mid-window frequency of each code, each code 6 % below the one before."""
    return {code: top / (1 + step) ** code for code in range(16)}


def nearest(table, target):
    return min(table, key=lambda code: abs(table[code] - target))


# band search

def test_search_without_resolution_keeps_the_nearest_band():
    table = middles()
    for ndiv in plant.CHANNELS:
        target = ndiv * plant.FREF
        assert plant.search_bands(table, target, resolution=0.0) == [nearest(table, target)]


def test_search_leaves_two_bands_near_a_band_edge():
    table = middles()
    # halfway between codes 5 and 6 the count cannot tell them apart
    target = (table[5] * table[6]) ** 0.5
    assert plant.search_bands(table, target) == [5, 6]
    # on a band's centre it can
    assert plant.search_bands(table, table[5]) == [5]


def test_search_follows_the_code_order():
    # codes listed from slowest to fastest must not change the answer
    table = middles()
    reordered = dict(sorted(table.items(), reverse=True))
    target = 3.5e9
    assert plant.search_bands(reordered, target) == plant.search_bands(table, target)
    # a slower band has a higher code
    assert plant.search_bands(table, 3.0e9, 0.0)[0] > plant.search_bands(table, 4.0e9, 0.0)[0]


def test_search_at_the_ends_of_the_code_range():
    table = middles()
    assert plant.search_bands(table, 9e9, 0.0) == [0]
    assert plant.search_bands(table, 1e9, 0.0) == [15]


def test_search_refuses_missing_or_garbled_bands():
    table = middles()
    short = {code: value for code, value in table.items() if code != 7}
    with pytest.raises(MeasureError):
        plant.search_bands(short, 3.5e9)
    with pytest.raises(MeasureError):
        plant.search_bands({**table, 3: float("nan")}, 3.5e9)
    with pytest.raises(MeasureError):
        plant.search_bands({**table, 3: "fast"}, 3.5e9)
    with pytest.raises(MeasureError):
        plant.search_bands(table, -3.5e9)


# locked vctrl and local slope

LINE = [[0.20, 3.0e9], [0.325, 3.75e9], [0.45, 4.5e9]]


def test_locked_vctrl_known_answer():
    assert plant.locked_vctrl(LINE, 3.5e9) == pytest.approx(0.20 + 0.5e9 / 6e9)
    bent = [[v, 3.0e9 + 6e9 * (v - 0.2) - 4e9 * (v - 0.2) ** 2] for v, _ in LINE]
    found = plant.locked_vctrl(bent, 3.5e9)
    assert 3.0e9 + 6e9 * (found - 0.2) - 4e9 * (found - 0.2) ** 2 == pytest.approx(3.5e9)
    assert plant.locked_vctrl(list(reversed(LINE)), 4.0e9) == pytest.approx(0.20 + 1e9 / 6e9)


def test_locked_vctrl_refuses_out_of_window_or_garbled_curves():
    with pytest.raises(MeasureError):
        plant.locked_vctrl(LINE, 5.0e9)
    with pytest.raises(MeasureError):
        plant.locked_vctrl(LINE, 2.5e9)
    with pytest.raises(MeasureError):
        plant.locked_vctrl([[0.2, 4.5e9], [0.325, 3.75e9], [0.45, 3.0e9]], 3.5e9)
    with pytest.raises(MeasureError):
        plant.locked_vctrl([[0.2, 3.0e9]], 3.0e9)
    with pytest.raises(MeasureError):
        plant.locked_vctrl([[0.2, 3.0e9], [0.2, 3.1e9], [0.45, 4e9]], 3.5e9)
    with pytest.raises(MeasureError):
        plant.locked_vctrl([[0.2, 3.0e9], [0.325, np.nan], [0.45, 4e9]], 3.5e9)


def test_slope_pair_known_answer_and_order():
    slope, (vctrl, frequency) = plant.slope_pair([0.30, 3.9e9], [0.325, 4.05e9])
    assert slope == pytest.approx(6e9)
    assert vctrl == pytest.approx(0.3125) and frequency == pytest.approx(3.975e9)
    with pytest.raises(MeasureError):
        plant.slope_pair([0.325, 4.05e9], [0.30, 3.9e9])
    with pytest.raises(MeasureError):
        plant.slope_pair([0.30, 4.05e9], [0.325, 3.9e9])
    with pytest.raises(MeasureError):
        plant.slope_pair([0.30, None], [0.325, 3.9e9])


def test_pair_voltages_stay_in_the_window():
    assert plant.pair_voltages(0.3, 0.0125) == pytest.approx((0.2875, 0.3125))
    assert plant.pair_voltages(0.205, 0.0125) == pytest.approx((0.20, 0.225))
    assert plant.pair_voltages(0.449, 0.0125) == pytest.approx((0.425, 0.45))


# worst loop

def test_worst_loop_in_either_order():
    results = [(8e6, 60.0), (14e6, 52.0), (11e6, 57.0)]
    for order in (results, list(reversed(results))):
        worst = plant.worst_loop(order)
        assert worst == {"bandwidth_min": 8e6, "bandwidth_max": 14e6, "margin_min": 52.0}


def test_worst_loop_refuses_empty_or_garbled():
    with pytest.raises(MeasureError):
        plant.worst_loop([])
    with pytest.raises(MeasureError):
        plant.worst_loop([(8e6, float("nan"))])


# plant record

def test_plant_record_matches_the_example():
    example = json.loads((CASES / "plant_tt_example.json").read_text())
    record = plant.plant_record("tt", example["bands"], example["icp"],
                                {"r": 1600.0, "c1": 40e-12, "c2": 2e-12}, 39e-12, 38e-12)
    assert record["corner"] == "tt" and record["fref"] == 250e6
    assert list(record["bands"]) == ["0", "1"]
    assert [v for v, _ in record["bands"]["1"]] == [0.2, 0.325, 0.45]
    assert record["icp"] == {"0": 70e-6, "1": 75e-6}
    assert json.loads(json.dumps(record)) == record


def test_plant_record_refuses_garbled_figures():
    bands = {0: [[0.2, 3e9], [0.45, 4e9]]}
    filter_values = {"r": 1600.0, "c1": 40e-12, "c2": 2e-12}
    with pytest.raises(MeasureError):
        plant.plant_record("tt", bands, {0: -70e-6}, filter_values, 39e-12, 38e-12)
    with pytest.raises(MeasureError):
        plant.plant_record("tt", bands, {0: 70e-6}, {"r": 1600.0, "c1": 40e-12}, 39e-12, 38e-12)
    with pytest.raises(MeasureError):
        plant.plant_record("tt", bands, {0: 70e-6}, filter_values, "wide", 38e-12)


def test_curve_slope_of_a_quadratic():
    # f = 4 GHz + 8 GHz/V (v - 0.325) - 10 GHz/V^2 (v - 0.325)^2
    def f(v):
        return 4e9 + 8e9 * (v - 0.325) - 10e9 * (v - 0.325) ** 2

    points = [[v, f(v)] for v in (0.45, 0.2, 0.325)]
    assert plant.curve_slope(points, 0.325) == pytest.approx(8e9, rel=1e-9)
    assert plant.curve_slope(points, 0.4) == pytest.approx(8e9 - 20e9 * 0.075, rel=1e-9)
    # the locked point of the same fit lies where the slope is taken
    vctrl = plant.locked_vctrl(points, f(0.3))
    assert vctrl == pytest.approx(0.3, abs=1e-9)


def test_curve_slope_refuses_a_falling_or_garbled_curve():
    with pytest.raises(MeasureError):
        plant.curve_slope([[0.2, 5e9], [0.45, 4e9]], 0.3)
    with pytest.raises(MeasureError):
        plant.curve_slope([[0.2, 4e9], [0.45, float("nan")]], 0.3)


def test_lag_at_interpolates_between_its_points_and_holds_the_ends():
    record = {"lag": [[0.45, 0.6e-9], [0.2, 1.1e-9], [0.325, 0.75e-9]]}
    assert plant.lag_at(record, 0.325) == pytest.approx(0.75e-9)
    assert plant.lag_at(record, 0.2625) == pytest.approx(0.925e-9)
    assert plant.lag_at(record, 0.1) == pytest.approx(1.1e-9)
    assert plant.lag_at(record, 0.5) == pytest.approx(0.6e-9)


def test_lag_at_refuses_a_missing_or_garbled_lag():
    for record in ({}, {"lag": []}, {"lag": [[0.2, -1e-9]]}, {"lag": [[0.2, float("nan")]]},
                   {"lag": [0.2, 1e-9]}):
        with pytest.raises(MeasureError):
            plant.lag_at(record, 0.3)


def test_loop_parameters_carry_each_channel_lag():
    record = {"fref": 250e6, "r": 1600.0, "c1": 40e-12, "c2": 2e-12, "treset": 40e-12,
              "tdiv": 50e-12, "lag": [[0.2, 1.0e-9], [0.45, 0.5e-9]]}
    channels = [{"ndiv": 16, "icp": 70e-6, "kvco": 6e9, "vctrl": 0.2},
                {"ndiv": 12, "icp": 70e-6, "kvco": 6e9, "vctrl": 0.325}]
    first, second = plant.loop_parameters(record, channels)
    assert first.tlag == pytest.approx(1.0e-9) and second.tlag == pytest.approx(0.75e-9)
    assert first.delay == pytest.approx(1.09e-9)
    with pytest.raises(MeasureError):
        plant.loop_parameters({k: v for k, v in record.items() if k != "lag"}, channels)
