"""Known answers for reading a ring's mode after its release, and the seed bench's figures."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from cinchquad import blocks, seeds
from cinchquad.measure import (Latched, MeasureError, Still, Unsettled, in_order, pair_delays_deg,
                               ring_mode, settle_time)

START = 1e-9
STEP = 1e-12


def ring(periods, stop=30e-9, skew=None, order=range(8), swing=0.7, level=0.0):
    """Eight phases of a ring whose ph0 cycles run through `periods` in turn, from 0.5 ns.

    skew(theta) delays ph4 by that many of its cycles. Nodes run from `level`
    to level + swing and cross their middle where their phase is whole.
    """
    time = np.arange(0.0, stop, STEP)
    periods = np.resize(np.asarray(periods, dtype=float), int(stop / min(periods)) + 2)
    edges = 0.5e-9 + np.concatenate([[0.0], np.cumsum(periods)])
    theta = np.interp(time, edges, np.arange(edges.size), left=0.0)
    waves = []
    for k in order:
        shift = k / 8 + (skew(theta) if skew is not None and k == 4 else 0.0)
        waves.append(level + 0.5 * swing * (1 + np.tanh(4 * np.sin(2 * np.pi * (theta - shift)))))
    return time, waves


def bias(time, settle_tau=1e-9, start=START):
    """Two bias nodes that approach their levels exponentially after start."""
    decay = np.exp(-np.clip(time - start, 0.0, None) / settle_tau)
    return [0.30 + 0.05 * decay, 0.37 - 0.04 * decay]


# settling

def settled_at(period, tolerance, tau=1e-9, amplitude=0.05):
    """First ph0 edge after START from which every cycle mean of the bias lies within tolerance."""
    edges = 0.5e-9 + period * np.arange(200)
    edges = edges[(edges >= START) & (edges < 30e-9 - period)]
    means = amplitude * tau / period * (np.exp(-(edges[:-1] - START) / tau) -
                                        np.exp(-(edges[1:] - START) / tau))
    return edges[np.nonzero(means > tolerance)[0][-1] + 1]


def test_settle_time_of_an_exponential_under_ripple():
    time = np.arange(0.0, 30e-9, STEP)
    edges = 0.5e-9 + 250e-12 * np.arange(1, 118)
    vnb = bias(time)[0]
    # ripple of 1 mV at the ring's frequency, which a sample-by-sample tolerance would never pass
    rippled = vnb + 1e-3 * np.sin(2 * np.pi * 4e9 * time)
    for tolerance in (1e-4, 1e-3):
        expected = settled_at(250e-12, tolerance)
        assert settle_time(time, vnb, edges, tolerance) == pytest.approx(expected, abs=1e-12)
        assert settle_time(time, rippled, edges, tolerance) == pytest.approx(expected, abs=1e-12)
    assert settled_at(250e-12, 1e-4) > settled_at(250e-12, 1e-3) + 2e-9


def test_settle_time_refuses_garbled_input():
    time = np.arange(0.0, 1e-9, STEP)
    edges = [0.1e-9, 0.3e-9, 0.5e-9, 0.7e-9]
    with pytest.raises(MeasureError):
        settle_time(time, np.ones(time.size - 1), edges, 1e-4)
    with pytest.raises(MeasureError):
        settle_time(time, np.full(time.size, np.nan), edges, 1e-4)
    with pytest.raises(MeasureError):
        settle_time(time, np.ones(time.size), edges, 0.0)
    with pytest.raises(MeasureError):
        settle_time(time, np.ones(time.size), edges[:2], 1e-4)
    with pytest.raises(MeasureError):
        settle_time(time, np.ones(time.size), [0.1e-9, 0.5e-9, 2e-9], 1e-4)


# complementary pairs

def test_pair_delay_of_a_known_skew_either_way():
    first = np.arange(10) * 250e-12
    late = pair_delays_deg(first, first + 135e-12, 0.0, 3e-9)
    early = pair_delays_deg(first, first + 115e-12, 0.0, 3e-9)
    assert late == pytest.approx(np.full(9, 194.4))
    assert early == pytest.approx(np.full(9, 165.6))


def test_pair_delay_is_taken_in_each_cycle_own_period():
    # periods alternating 250 and 340 ps with ph4 at 118 and 162 ps
    first = np.concatenate([[0.0], np.cumsum(np.resize([250e-12, 340e-12], 8))])
    second = first[:-1] + np.resize([118e-12, 162e-12], 8)
    delays = pair_delays_deg(first, second, 0.0, 3e-9)
    assert delays[0] == pytest.approx(360 * 118 / 250)
    assert delays[1] == pytest.approx(360 * 162 / 340)


def test_pair_delay_refuses_a_missing_edge_or_garbled_input():
    first = np.arange(10) * 250e-12
    second = np.delete(first + 125e-12, 4)
    with pytest.raises(MeasureError):
        pair_delays_deg(first, second, 0.0, 3e-9)
    with pytest.raises(MeasureError):
        pair_delays_deg(first[::-1], first + 125e-12, 0.0, 3e-9)
    with pytest.raises(MeasureError):
        pair_delays_deg(first, first + 125e-12, 5e-9, 6e-9)


# order

def test_order_of_eight_phases():
    first = np.arange(10) * 250e-12
    lists = [first + k * 250e-12 / 8 for k in range(8)]
    assert in_order(lists, 0.0, 3e-9)
    # a steady skew of the spacing keeps the order
    assert in_order([first + k * 250e-12 / 8 + (20e-12 if k == 3 else 0.0) for k in range(8)],
                    0.0, 3e-9)
    swapped = lists[:2] + [lists[3], lists[2]] + lists[4:]
    assert not in_order(swapped, 0.0, 3e-9)
    missing = lists[:5] + [np.delete(lists[5], 3)] + lists[6:]
    assert not in_order(missing, 0.0, 3e-9)
    with pytest.raises(MeasureError):
        in_order([first], 0.0, 3e-9)
    with pytest.raises(MeasureError):
        in_order([first[::-1]] + lists[1:], 0.0, 3e-9)


# the mode of a whole ring

def test_ring_mode_of_the_wanted_mode():
    time, waves = ring([250e-12])
    mode = ring_mode(time, waves, bias(time), START)
    assert mode["frequency"] == pytest.approx(4e9, rel=1e-4)
    assert mode["period_spread_pct"] < 0.05
    assert mode["in_order"] and mode["spaced"]
    for pair in mode["pairs"]:
        assert pair["mean"] == pytest.approx(180.0, abs=0.1)
        assert pair["move"] < 0.1
    # the window opens at the first ph0 edge after the bias settles
    settled = settled_at(250e-12, 1e-4)
    assert mode["settled"] == pytest.approx(settled - START, abs=2e-12)
    assert mode["window"][0] == pytest.approx(settled, abs=2e-12)
    assert mode["window"][1] - mode["window"][0] == pytest.approx(32 * 250e-12, rel=1e-4)


def test_ring_mode_of_a_beating_ring():
    # periods alternating 250 and 340 ps, and ph4 moving by 7.2 degrees from cycle to cycle
    time, waves = ring([250e-12, 340e-12], skew=lambda theta: 0.01 * np.sin(np.pi * theta))
    mode = ring_mode(time, waves, bias(time), START)
    assert mode["frequency"] == pytest.approx(1 / 295e-12, rel=1e-3)
    assert mode["period_spread_pct"] == pytest.approx(100 * 90 / 295, rel=1e-3)
    assert mode["pairs"][0]["move"] == pytest.approx(720 * 0.0099951, rel=2e-3)
    assert mode["pairs"][0]["mean"] == pytest.approx(180.0, abs=0.5)
    assert mode["in_order"]
    assert seeds.mode_faults(mode) == ["beating"]


def test_ring_mode_of_a_steady_pair_skew():
    time, waves = ring([250e-12], skew=lambda theta: 10 / 360)
    mode = ring_mode(time, waves, bias(time), START)
    assert mode["pairs"][0]["mean"] == pytest.approx(190.0, abs=0.1)
    assert mode["pairs"][0]["move"] < 0.1
    time, waves = ring([250e-12], skew=lambda theta: -10 / 360)
    assert ring_mode(time, waves, bias(time), START)["pairs"][0]["mean"] == pytest.approx(170.0, abs=0.1)
    assert seeds.mode_faults(ring_mode(time, waves, bias(time), START)) == []


def test_ring_mode_of_phases_out_of_order():
    time, waves = ring([250e-12], order=[0, 1, 3, 2, 4, 5, 6, 7])
    mode = ring_mode(time, waves, bias(time), START)
    assert not mode["in_order"] and not mode["spaced"]
    assert seeds.mode_faults(mode) == ["out of order"]


def test_ring_mode_names_a_still_or_latched_ring():
    time = np.arange(0.0, 20e-9, STEP)
    flat = [np.full(time.size, level) for level in (0.05, 0.45, 0.05, 0.45, 0.05, 0.45, 0.05, 0.45)]
    with pytest.raises(Latched):
        ring_mode(time, flat, bias(time), START)
    apart = [np.full(time.size, 0.05 if k < 4 else 0.65) for k in range(8)]
    with pytest.raises(Still) as error:
        ring_mode(time, apart, bias(time), START)
    assert not isinstance(error.value, Latched)
    # a swing of 50 mV is still, although it has edges
    time, small = ring([250e-12], stop=20e-9, swing=0.05, level=0.3)
    with pytest.raises(Still):
        ring_mode(time, small, bias(time), START)


def test_ring_mode_names_a_bias_that_settles_too_late():
    time, waves = ring([250e-12], stop=14e-9)
    with pytest.raises(Unsettled) as error:
        ring_mode(time, waves, bias(time), START)
    assert error.value.period == pytest.approx(250e-12, rel=1e-3)
    assert error.value.settled == pytest.approx(settled_at(250e-12, 1e-4), abs=2e-12)
    # the same run read with a 1 mV tolerance leaves enough cycles
    assert ring_mode(time, waves, bias(time), START, tolerance=1e-3)["in_order"]


def test_ring_mode_refuses_missing_or_garbled_input():
    time, waves = ring([250e-12])
    with pytest.raises(MeasureError):
        ring_mode(time, waves[:7], bias(time), START)
    with pytest.raises(MeasureError):
        ring_mode(time, waves, [], START)
    with pytest.raises(MeasureError):
        ring_mode(time, waves[:7] + [waves[7][:-1]], bias(time), START)
    broken = list(waves)
    broken[2] = np.where(time > 5e-9, np.nan, waves[2])
    with pytest.raises(MeasureError):
        ring_mode(time, broken, bias(time), START)
    with pytest.raises(MeasureError):
        ring_mode(time, waves, bias(time), 40e-9)


# the bench's figures

def read(frequency, spread, moves, ordered=True):
    return {"frequency": frequency, "period_spread_pct": spread, "in_order": ordered, "spaced": ordered,
            "pairs": [None if move is None else {"mean": 180.0, "move": move} for move in moves],
            "swing_min": 0.7, "settled": 6e-9, "window": (7e-9, 15e-9)}


def test_mode_faults_judge_the_limits():
    assert seeds.mode_faults(read(4e9, 0.99, [1.9, 0, 0, 0])) == []
    assert seeds.mode_faults(read(4e9, 1.01, [0, 0, 0, 0])) == ["beating"]
    assert seeds.mode_faults(read(4e9, 0.1, [0, 0, 2.1, 0])) == ["beating"]
    assert seeds.mode_faults(read(4e9, 0.1, [0, None, 0, 0])) == ["out of order"]
    assert seeds.mode_faults(read(4e9, 2.0, [0, 0, 0, 0], ordered=False)) == ["out of order", "beating"]


def results_with(first, second):
    def point(mode):
        return {"mode": mode, "faults": [] if mode is None else seeds.mode_faults(mode), "detail": ""}
    return {None: {"slow": point(first), "fast": point(read(5e9, 0.1, [0.1] * 4))},
            1: {"slow": point(second), "fast": {"mode": None, "faults": ["still"], "detail": ""}}}


def test_mode_figures_take_the_worst_in_either_order():
    high = read(1.6e9, 0.8, [0.3, 1.5, 0.2, 0.2])
    low = read(1.7e9, 0.2, [0.1, 0.1, 0.4, 0.1])
    for first, second in ((high, low), (low, high)):
        figures = seeds.mode_figures(results_with(first, second), ("slow", "fast"))
        assert figures["period_spread_max_pct"] == pytest.approx(0.8)
        assert figures["pair_move_max_deg"] == pytest.approx(1.5)
        assert figures["mode_failures"] == 1


def test_mode_figures_refuse_a_missing_point():
    results = results_with(read(1.6e9, 0.1, [0.1] * 4), read(1.6e9, 0.1, [0.1] * 4))
    del results[1]["fast"]
    with pytest.raises(MeasureError):
        seeds.mode_figures(results, ("slow", "fast"))


# the bench

def load_bench():
    path = Path(__file__).resolve().parent.parent / "benches" / "ring_seeds.py"
    spec = importlib.util.spec_from_file_location("ring_seeds_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def fake_runs(monkeypatch, failing):
    """Ring runs answered from a table: every part runs evenly, except where failing says."""
    def mode_run(code, vctrl, directory, settle, floor, step=None, seed=None):
        if (seed, code) in failing:
            raise failing[(seed, code)]
        frequency = {15: 1.6e9, 0: 5.2e9}.get(code, 4.0e9) * (1 + 0.01 * (seed or 0))
        return read(frequency, 0.1 * (seed or 1), [0.2] * 4)

    monkeypatch.setattr(blocks, "ring_mode_run", mode_run)
    monkeypatch.setattr(seeds, "middle_band", lambda part: 4)


def test_bench_runs_every_seed_and_names_the_failures(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    fake_runs(monkeypatch, {(2, 15): Latched("latched: ph0 and ph4 rest at 0.05 and 0.05 V"),
                            (3, 0): MeasureError("a run that could not be read")})
    assert load_bench().main(["--seeds", "3", "--workers", "1", "--keep-going"]) == 0
    out, err = capsys.readouterr()
    figures = dict(line.split(" = ") for line in out.splitlines())
    assert figures["mode_failures"] == "2"
    assert figures["period_spread_max_pct"] == "0.300"
    assert figures["mid_band"] == "4"
    assert float(figures["mid_sigma_pct"]) > 0
    # an end without every part's frequency is not printed
    assert "slow_end_max_ghz" not in figures and "fast_end_min_ghz" not in figures
    assert "s2 at slow (15, 0.2 V): latched" in err
    assert "s3 at fast (0, 0.45 V): not run" in err
    assert figures["s1_slow_ghz"] == "1.6160" and figures["s2_slow_ok"] == "0"


def test_bench_fails_on_the_nominal_part(monkeypatch, tmp_path):
    from cinchquad.spice import SimulationError

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    fake_runs(monkeypatch, {(None, 0): SimulationError("ngspice exited 1")})
    assert load_bench().main(["--seeds", "2", "--workers", "1"]) == 1
