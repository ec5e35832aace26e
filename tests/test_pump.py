"""Pump current and tracking at rest, and their spread over seeds."""

import importlib.util
from pathlib import Path

import pytest

from cinchquad import corners, pump, spice
from cinchquad.measure import MeasureError

BLOCKS = Path(__file__).resolve().parent.parent / "benches" / "blocks"

POINTS = [(0, 0.2), (15, 0.45)]
LOG = """
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
icp_c0_v200 = 6.985000e-05
track_c0_v200 = 1.350000e-03
gate_c0_v200 = 3.600000e-01
down_c0_v200 = 7.000000e-05
net_c0_v200 = 7.000000e-07
icp_c15_v450 = 1.445000e-04
track_c15_v450 = -2.000000e-04
gate_c15_v450 = 3.100000e-01
down_c15_v450 = 1.450000e-04
net_c15_v450 = -2.900000e-06
"""


# reading a rest run

def test_read_rest_known_answer():
    found = pump.read_rest(LOG, POINTS)
    assert found[0, 0.2]["icp"] == 6.985e-05
    assert found[0, 0.2]["track_v"] == 1.35e-03
    assert found[0, 0.2]["gate_v"] == 0.36
    assert found[0, 0.2]["mismatch_pct"] == pytest.approx(200 * 0.7 / 140.7)
    assert found[15, 0.45]["mismatch_pct"] == pytest.approx(-200 * 2.9 / 287.1)
    assert found[15, 0.45]["icp"] == pytest.approx(144.5e-6)
    assert found[15, 0.45]["track_v"] == pytest.approx(-0.2e-3)


def test_read_rest_refuses_a_missing_point():
    truncated = LOG.split("icp_c15_v450")[0]
    with pytest.raises(spice.SimulationError, match="icp_c15_v450"):
        pump.read_rest(truncated, POINTS)


def test_read_rest_refuses_garbled_and_unphysical_values():
    with pytest.raises(spice.SimulationError):
        pump.read_rest(LOG.replace("6.985000e-05", "nan"), POINTS)
    with pytest.raises(MeasureError, match="not all positive"):
        pump.read_rest(LOG.replace("6.985000e-05", "-6.985000e-05"), POINTS)
    with pytest.raises(MeasureError, match="not all positive"):
        pump.read_rest(LOG.replace("-2.900000e-06", "-2.900000e-04"), POINTS)


def test_rest_deck_places_the_seed_under_the_title():
    deck = pump.rest_deck(POINTS, seed=3)
    lines = deck.splitlines()
    assert lines[1] == ".option seed=3"
    assert deck.count("\nop\n") == 2 * len(POINTS)
    assert "mismatch_sigma" not in pump.rest_deck(POINTS)


def test_rest_deck_refuses_no_points_and_a_bad_code():
    with pytest.raises(MeasureError):
        pump.rest_deck([])
    with pytest.raises(MeasureError):
        pump.rest_deck([(16, 0.3)])


# spread over seeds

def test_spread_known_answer():
    figures = pump.spread_figures(2.0, [1.0, 2.0, 3.0])
    assert figures["mean"] == pytest.approx(2.0)
    assert figures["sigma_pct"] == pytest.approx(50.0)
    assert abs(figures["worst_pct"]) == pytest.approx(50.0)


def test_spread_worst_in_both_orders():
    assert pump.spread_figures(2.0, [1.0, 2.0, 3.5])["worst_pct"] == pytest.approx(75.0)
    assert pump.spread_figures(2.0, [3.5, 2.0, 1.0])["worst_pct"] == pytest.approx(75.0)
    assert pump.spread_figures(2.0, [0.5, 2.0, 3.0])["worst_pct"] == pytest.approx(-75.0)
    assert pump.spread_figures(2.0, [3.0, 2.0, 0.5])["worst_pct"] == pytest.approx(-75.0)


def test_offsets_known_answer_and_worst_in_both_orders():
    figures = pump.offsets(0.5, [-3.0, 1.0, 2.0])
    assert figures["mean"] == pytest.approx(0.0)
    assert figures["sigma"] == pytest.approx(2.6457513)
    assert figures["worst"] == -3.0
    assert pump.offsets(0.5, [2.0, 1.0, -3.0])["worst"] == -3.0
    assert pump.offsets(0.5, [3.0, -1.0, -2.0])["worst"] == 3.0
    with pytest.raises(MeasureError):
        pump.offsets(0.0, [1.0, float("inf")])


def test_spread_refuses_short_or_bad_input():
    with pytest.raises(MeasureError):
        pump.spread_figures(1.0, [1.0])
    with pytest.raises(MeasureError):
        pump.spread_figures(1.0, [1.0, float("nan")])
    with pytest.raises(MeasureError):
        pump.spread_figures(0.0, [1.0, 1.1])


def test_worst_point_in_both_orders():
    low = {"icp": {"sigma_pct": 1.5}}
    high = {"icp": {"sigma_pct": 3.2}}
    assert pump.worst({(0, 0.2): low, (7, 0.2): high}) == ((7, 0.2), 3.2)
    assert pump.worst({(7, 0.2): high, (0, 0.2): low}) == ((7, 0.2), 3.2)
    with pytest.raises(MeasureError):
        pump.worst({})


# the cell itself

def test_rest_of_the_cell_at_tt(tmp_path):
    with corners.at_corner("tt", tmp_path) as directory:
        found = pump.rest(directory, 7, 0.325)
        again = pump.rest(directory, 7, 0.325, seed=1)
    assert found["icp"] == pytest.approx(105e-6, rel=0.03)
    assert abs(found["track_v"]) < 5e-3
    assert again["icp"] != found["icp"]


def test_a_failed_run_raises(tmp_path):
    with corners.at_corner("tt", tmp_path) as directory:
        deck = pump.rest_deck([(7, 0.325)]).replace("Xcp up", "Xcp nowhere up")
        with pytest.raises(spice.SimulationError):
            pump.read_rest(spice.run(deck, directory, "broken"), [(7, 0.325)])


# the block script's spread option

def cp_script():
    spec = importlib.util.spec_from_file_location("cp_char_script", BLOCKS / "cp_char.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def entry(sigma, worst, updown):
    return {"icp": {"nominal": 1e-4, "mean": 1e-4, "sigma_pct": sigma, "worst_pct": worst},
            "track_mv": {"nominal": 0.5, "mean": 0.4, "sigma": 6.0, "worst": -14.0},
            "mismatch_pct": {"nominal": 0.1, "mean": 0.1, "sigma": updown, "worst": 2 * updown}}


@pytest.mark.parametrize("sigma, status", [(2.5, 0), (4.5, 1)])
def test_cp_seeds_option_prints_the_table_and_checks_the_spread(monkeypatch, capsys, sigma, status):
    cp = cp_script()
    table = {(0, 0.2): entry(1.0, -2.0, 0.5), (15, 0.45): entry(sigma, 6.0, 1.2)}
    monkeypatch.setattr(cp, "characterise", lambda corner: {f"{corner}.mismatch_max_pct": 0.4})
    monkeypatch.setattr(cp.pump, "spread", lambda directory, seeds: table)
    assert cp.main(["--corner", "tt", "--seeds", "4"]) == status
    out = capsys.readouterr().out
    assert f"tt.seeds.icp_sigma_max_pct = {sigma:.4g}" in out
    assert "tt.seeds.updown_worst_pct = 2.4" in out
    assert len([line for line in out.splitlines() if line.startswith("tt ")]) == 2
