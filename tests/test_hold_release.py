"""Known answers for the hold release deck, its placement and the bench's measurements."""

import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from cinchquad import ipdeck, openloop, tworun
from cinchquad.measure import MeasureError
from cinchquad.spice import SimulationError

BENCHES = Path(__file__).resolve().parent.parent / "benches"
PS = 1e-12
PERIOD = 4e-9


def load(name):
    sys.path.insert(0, str(BENCHES))
    spec = importlib.util.spec_from_file_location(f"{name}_bench", BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load("hold_release")


def held_point(**changes):
    point = {"band": 2, "ndiv": 16, "vctrl": 0.325, "kvco_hz_per_v": 6.9e9,
             "curvature_hz_per_v2": 1.3e10, "free_frequency_hz": 3.95e9, "fb_delay_s": 40e-12}
    point.update(changes)
    return point


def ic_values(text):
    line = next(line for line in text.splitlines() if line.startswith(".ic "))
    pairs = (item.split("=") for item in line.split()[1:])
    return {name[2:-1]: float(value) for name, value in pairs}


# deck

def test_held_deck_holds_vctrl_with_the_switch_and_clears_the_pfd():
    text = tworun.settling_deck(held_point(), "hold", 60e-9, ref_edges=[5e-9, 9e-9], hold=18e-9,
                                data_file="h.dat", saves=("v(fb)",))
    assert "hold_switch.sp" in text
    assert "xhold hold 0 vctrl vdd 0 hold_switch" in text
    assert "xpfd ref fb hold up upb dn dnb vdd 0 pfd" in text
    assert "Rpreset" not in text and "Vpreset" not in text and "alter" not in text


def test_held_deck_starts_held_at_the_held_value():
    values = ic_values(tworun.settling_deck(held_point(vctrl=0.3024), "hold", 60e-9, hold=18e-9))
    assert values["vctrl"] == values["xfilter.c1_top"] == pytest.approx(0.3024)
    assert values["hold"] == values["vdd"] == 0.7
    assert values["xhold.p_gate"] == 0 and values["xhold.n_gate"] == 0.7


def test_hold_falls_once_at_its_time():
    text = tworun.settling_deck(held_point(), "hold", 60e-9, hold=18e-9)
    source = next(line for line in text.splitlines() if line.startswith("Vholdsrc"))
    values = [float(word.strip("()")) for word in source.split("PWL")[1].split()]
    times, levels = values[0::2], values[1::2]
    assert levels == [0.7, 0.7, 0.0]
    assert 0.5 * (times[1] + times[2]) == pytest.approx(18e-9)


def test_hold_high_throughout_has_no_edge():
    text = tworun.settling_deck(held_point(), "hold", 20e-9, hold=math.inf)
    assert "Vholdsrc holdsrc 0 {vdd}" in text
    assert "PWL" not in next(line for line in text.splitlines() if line.startswith("Vholdsrc"))


def test_preset_deck_keeps_the_pfd_uncleared_and_no_switch():
    text = tworun.settling_deck(held_point(), "settling", 60e-9)
    assert "xpfd ref fb 0 up upb dn dnb vdd 0 pfd" in text
    assert "hold_switch" not in text and "Vholdsrc" not in text
    assert "Rpreset preset vctrl 1" in text


def test_deck_refuses_both_releases():
    with pytest.raises(ValueError):
        tworun.settling_deck(held_point(), "hold", 60e-9, release=10e-9, hold=18e-9)
    with pytest.raises(ValueError):
        tworun.hold_driver(5e-12, 0.7)


# placement of the release

def fb_train(period=PERIOD, first=0.7e-9, stop=openloop.TIMING_STOP):
    return np.arange(first, stop, period)


@pytest.mark.parametrize("period", [3.8e-9, 4.0e-9, 4.2e-9])
def test_release_puts_the_first_fb_edge_at_the_phase(period):
    fb = fb_train(period)
    edges, fall, first = tworun.release_edges(fb, -2e-9, 10)
    pin = fall + ipdeck.REF_DRIVER_DELAY
    assert pin == pytest.approx(first - PERIOD + tworun.HOLD_DELAY)
    after = fb[fb > pin]
    assert after[0] - first == pytest.approx(-2e-9)
    assert np.allclose(np.diff(edges), PERIOD)
    assert np.count_nonzero(edges > pin) == 10
    assert edges[0] >= tworun.HELD_REFERENCE_START


def test_release_phase_sign():
    fb = fb_train()
    _, _, early = tworun.release_edges(fb, -1e-9, 10)
    _, _, late = tworun.release_edges(fb, -3e-9, 10)
    assert late - early == pytest.approx(2e-9)


@pytest.mark.parametrize("phase", [0.0, -0.1e-9, -3.9e-9, 1e-9])
def test_release_refuses_a_phase_outside_the_cycle(phase):
    with pytest.raises(ValueError):
        tworun.release_edges(fb_train(), phase, 10)


def test_release_refuses_too_few_or_too_fast_fb_edges():
    with pytest.raises(SimulationError):
        tworun.release_edges(np.array([1e-9, 15e-9]), -2e-9, 10)
    with pytest.raises(SimulationError):
        tworun.release_edges(fb_train(1.5e-9), -2e-9, 10)


def test_hold_release_run_times_held_then_releases(monkeypatch, tmp_path):
    decks = []

    def run(directory, name, **deck):
        decks.append((name, deck))

    def read(path, count, stop):
        t = np.arange(0.0, stop, 1e-12)
        ring = 0.35 + 0.3 * np.sin(2 * np.pi * 3.95e9 * t)
        fb = 0.35 + 0.3 * np.sin(2 * np.pi * 3.95e9 / 16 * (t - 40e-12))
        return t, [fb, ring] + [ring] * (count - 2)

    monkeypatch.setattr(tworun, "_run", run)
    monkeypatch.setattr(tworun.spice, "read_wrdata", read)
    _, _, first, delay = tworun.hold_release_run(tmp_path, held_point(), -2e-9, 10)
    assert delay == pytest.approx(40e-12, abs=1e-12)
    (timing, held), (release, released) = decks
    assert timing == "hold_release_timing" and held["hold"] == math.inf
    assert "ref_edges" not in held
    assert release == "hold_release" and "release" not in released
    pin = released["hold"] + ipdeck.REF_DRIVER_DELAY
    assert pin == pytest.approx(first - PERIOD + tworun.HOLD_DELAY)
    assert np.count_nonzero(np.asarray(released["ref_edges"]) > pin) == 10
    assert released["stop"] == pytest.approx(first + 9.25 * PERIOD)


# the bench's measurements

def test_wrapped_moves_to_the_nearest_edge():
    errors = np.array([0.0, 30 * PS, 3.9e-9, -3.9e-9, 2.1e-9])
    assert np.allclose(bench.wrapped(errors), [0.0, 30 * PS, -0.1e-9, 0.1e-9, -1.9e-9])


def test_unwrapped_follows_a_drift_through_the_half_period():
    ordered = -1.5e-9 - 0.3e-9 * np.arange(12)
    assert np.allclose(bench.unwrapped(bench.wrapped(ordered)), ordered)
    with pytest.raises(MeasureError):
        bench.unwrapped([0.0, np.nan])


def nearest_errors(ordered):
    """Each reference edge's error to its nearest fb edge, for fb edges at ref + ordered."""
    ref = np.arange(len(ordered)) * PERIOD
    fb = ref + ordered
    pick = np.argmin(np.abs(fb[None, :] - ref[:, None]), axis=1)
    return fb[pick] - ref


@pytest.mark.parametrize("phase, drift", [(-2e-9, 0.15e-9), (-1e-9, -0.1e-9), (-3.75e-9, 0.3e-9)])
def test_model_ordered_pairs_the_model_in_turn(phase, drift):
    ordered = phase + drift * np.arange(12) - 2e-12 * np.arange(12) ** 2
    count = 10
    assert np.allclose(bench.model_ordered(phase, nearest_errors(ordered)[:count]), ordered[:count])


def test_model_ordered_refuses_a_first_error_that_fits_no_edge():
    with pytest.raises(MeasureError):
        bench.model_ordered(-2e-9, np.array([-0.5e-9, -0.4e-9]))


def test_ordered_errors_pair_edges_in_turn_after_the_release():
    ref = np.arange(10) * PERIOD
    fb = ref[1:] - 2e-9 + 10 * PS * np.arange(9)
    times, errors = bench.ordered_errors(ref, fb, 1e-9, 5)
    assert np.allclose(times, ref[1:6])
    assert np.allclose(errors, -2e-9 + 10 * PS * np.arange(5))
    with pytest.raises(MeasureError):
        bench.ordered_errors(ref, fb, 1e-9, 12)


def test_acquisition_index_known_answer():
    errors = np.r_[np.full(5, 600 * PS), [260 * PS, -240 * PS], np.full(70, 2 * PS)]
    assert bench.acquisition_index(errors) == 6
    # the same error beyond a whole period counts as within the window
    assert bench.acquisition_index(errors + PERIOD) == 6
    assert bench.acquisition_index(-errors) == 6


def test_acquisition_index_needs_the_lock_count():
    errors = np.r_[np.full(5, 600 * PS), np.full(63, 2 * PS)]
    with pytest.raises(MeasureError):
        bench.acquisition_index(errors)
    with pytest.raises(MeasureError):
        bench.acquisition_index(np.r_[np.full(70, 2 * PS), [np.nan]])


def test_high_from_known_answer():
    samples = np.r_[[True, False, True, False], np.ones(64, bool)]
    assert bench.high_from(samples) == 4
    with pytest.raises(MeasureError):
        bench.high_from(np.r_[np.ones(64, bool), [False]])


def test_cycle_frequency_known_answer():
    # fb 10 ps later each cycle: 16 ring cycles in 4.01 ns
    errors = -2e-9 + 10 * PS * np.arange(4)
    assert np.allclose(bench.cycle_frequency(errors), 16 / 4.01e-9)
    assert bench.cycle_frequency(errors[::-1])[0] == pytest.approx(16 / 3.99e-9)
    with pytest.raises(MeasureError):
        bench.cycle_frequency([0.0])
    with pytest.raises(MeasureError):
        bench.cycle_frequency([0.0, -5e-9])


def test_relative_pct_both_ways_and_refuses_zero():
    assert bench.relative_pct(110.0, 100.0) == pytest.approx(10.0)
    assert bench.relative_pct(100.0, 110.0) == pytest.approx(100 / 11)
    with pytest.raises(MeasureError):
        bench.relative_pct(1.0, 0.0)


def test_held_point_starts_the_fit_at_the_held_value():
    fit = np.array([1.3e10, 2.0e9, 3.2e9])
    point = bench.held_point({"band": 3, "vctrl": 0.34, "fit": fit}, 0.3024, 40e-12)
    assert point["vctrl"] == 0.3024 and point["band"] == 3 and point["ndiv"] == 16
    curve = bench.table_curve(point)
    assert curve(0.3024) == pytest.approx(np.polyval(fit, 0.3024))
    # d_osc's straight segments stay within a few MHz of the quadratic
    assert curve(0.34) == pytest.approx(np.polyval(fit, 0.34), abs=3e6)


def test_table_curve_extrapolates_the_end_segments():
    point = held_point(curvature_hz_per_v2=0.0)
    curve = bench.table_curve(point)
    assert curve(0.15) == pytest.approx(3.95e9 + 6.9e9 * (0.15 - 0.325))
    assert curve(0.5) == pytest.approx(3.95e9 + 6.9e9 * (0.5 - 0.325))


def test_hold_release_read_places_the_release_as_the_run_did(monkeypatch, tmp_path):
    stops = []

    def read(path, count, stop):
        stops.append((path.name, count, stop))
        t = np.arange(0.0, stop, 1e-12)
        ring = 0.35 + 0.3 * np.sin(2 * np.pi * 3.95e9 * t)
        fb = 0.35 + 0.3 * np.sin(2 * np.pi * 3.95e9 / 16 * (t - 40e-12))
        return t, [fb, ring] + [ring] * (count - 2)

    monkeypatch.setattr(tworun.spice, "read_wrdata", read)
    _, _, first, delay = tworun.hold_release_read(tmp_path, -2e-9, 10)
    timing = read(Path("t"), 2, openloop.TIMING_STOP)
    fb_edges = tworun.measure.rising_edges(timing[0], timing[1][0], 0.35)
    assert first == pytest.approx(tworun.release_edges(fb_edges, -2e-9, 10)[2])
    assert delay == pytest.approx(40e-12, abs=1e-12)
    assert stops[1] == ("hold_release.dat", len(tworun.HELD_SAVES), tworun.release_stop(first, 10))
