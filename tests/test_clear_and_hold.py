"""Known answers for the PFD's clear check and the pump figures of the hold bench."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from cinchquad.measure import MeasureError

BLOCKS = Path(__file__).resolve().parent.parent / "benches" / "blocks"
PS = 1e-12
VDD = 0.7
WIDTH = 40 * PS


def script(name):
    spec = importlib.util.spec_from_file_location(f"{name}_clear_script", BLOCKS / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


pfd = script("pfd_char")
hold = script("hold_char")


def wave(time, edges, start=0.0, ramp=10 * PS):
    """VDD-scaled logic wave stepping to each (time, level) with a linear ramp."""
    points, level = [(time[0], start)], start
    for when, new in sorted(edges):
        points += [(when - ramp / 2, level), (when + ramp / 2, new)]
        level = new
    points.append((time[-1], level))
    x, y = zip(*points)
    return VDD * np.interp(time, x, y)


def clear_waves(leak=None, skew=0.0, clear_fall=None):
    """ref, fb, clear, up, upb, dn, dnb of an ideal PFD cleared over the first cycles."""
    errors = pfd.CLEAR_ERRORS_PS
    stop = pfd.FIRST_EDGE + (len(errors) - 0.5) * pfd.PERIOD
    time = np.arange(0.0, stop, 1 * PS)
    edges = {name: [] for name in ("ref", "fb", "up", "dn")}
    for cycle, error in enumerate(errors):
        ref = pfd.FIRST_EDGE + cycle * pfd.PERIOD
        fb = ref + error * PS
        edges["ref"] += [(ref, 1.0), (ref + pfd.PERIOD / 2, 0.0)]
        edges["fb"] += [(fb, 1.0), (fb + pfd.PERIOD / 2, 0.0)]
        if cycle >= pfd.CLEAR_CYCLES:
            end = max(ref, fb) + WIDTH
            edges["up"] += [(ref, 1.0), (end + skew, 0.0)]
            edges["dn"] += [(fb, 1.0), (end, 0.0)]
    if leak is not None:
        name, level = leak
        middle = pfd.FIRST_EDGE + 2 * pfd.PERIOD
        edges[name] += [(middle, level), (middle + 50 * PS, 0.0)]
    fall = pfd.CLEAR_FALL if clear_fall is None else clear_fall
    clear = wave(time, [(fall, 0.0)] if fall < stop else [], start=1.0)
    up, dn = wave(time, edges["up"]), wave(time, edges["dn"])
    return time, [wave(time, edges["ref"]), wave(time, edges["fb"]), clear, up, VDD - up, dn, VDD - dn]


def test_clear_known_answer():
    figures = pfd.clear_figures(*clear_waves(), VDD)
    assert figures["cleared_up_max_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["cleared_dnb_min_pct"] == pytest.approx(100.0)
    assert figures["released_width_min_ps"] == pytest.approx(40.0, abs=0.1)
    assert figures["released_width_max_ps"] == pytest.approx(40.0, abs=0.1)
    assert figures["released_error_max_ps"] == pytest.approx(0.0, abs=0.1)
    assert not pfd.clear_failures(figures)


def test_clear_leak_on_either_output():
    for name, key in (("up", "cleared_up_max_pct"), ("dn", "cleared_dn_max_pct")):
        figures = pfd.clear_figures(*clear_waves(leak=(name, 0.2)), VDD)
        assert figures[key] == pytest.approx(20.0, abs=0.01)
        assert "up or dn rises while clear is high" in pfd.clear_failures(figures)


def test_clear_skew_after_release():
    figures = pfd.clear_figures(*clear_waves(skew=5 * PS), VDD)
    assert figures["released_error_max_ps"] == pytest.approx(5.0, abs=0.1)
    assert figures["released_width_max_ps"] == pytest.approx(45.0, abs=0.1)
    assert figures["released_width_min_ps"] == pytest.approx(40.0, abs=0.1)
    assert "up-minus-dn off the phase error after clear falls" in pfd.clear_failures(figures)


def test_clear_missing_or_garbled():
    time, waves = clear_waves(clear_fall=1.0)
    with pytest.raises(MeasureError):
        pfd.clear_figures(time, waves, VDD)
    time, waves = clear_waves()
    with pytest.raises(MeasureError):
        pfd.clear_figures(time, waves[:-1], VDD)
    short = time < pfd.FIRST_EDGE + 7 * pfd.PERIOD
    with pytest.raises(MeasureError):
        pfd.clear_figures(time[short], [w[short] for w in waves], VDD)


def pump_run(first, second):
    stop = hold.HOLD_EDGE + hold.FIRST_COUNT + hold.COUNT_WINDOW
    time = np.linspace(0.0, stop, 20001)
    quiet = np.zeros_like(time)
    return time, [np.full_like(time, first), np.full_like(time, second)], quiet, quiet


def test_pump_figures_known_answer_both_orders():
    for first, second in ((2e-9, -5e-9), (-5e-9, 2e-9)):
        time, currents, up, down = pump_run(first, second)
        figures = hold.pump_figures(time, currents, up, down, VDD)
        assert figures["pump_mean_na"] == pytest.approx(-5.0)
        assert figures["pump_peak_ua"] == pytest.approx(0.005)
        assert figures["cleared_up_dn_max_pct"] == 0.0


def test_pump_figures_up_or_dn_high():
    time, currents, up, down = pump_run(0.0, 0.0)
    down = np.where(time > hold.CLOCKS_START + 1e-9, 0.35, 0.0)
    figures = hold.pump_figures(time, currents, up, down, VDD)
    assert figures["cleared_up_dn_max_pct"] == pytest.approx(50.0)


def test_pump_figures_short_record():
    time, currents, up, down = pump_run(1e-9, 1e-9)
    short = time < hold.HOLD_EDGE + hold.FIRST_COUNT
    with pytest.raises(MeasureError):
        hold.pump_figures(time[short], [c[short] for c in currents], up[short], down[short], VDD)


def beat_waves(fast_sign=-1.0, slow_sign=1.0, samples=40001):
    """up and dn of two detectors over a beat: the favoured output's duty ramps from 0 to 1."""
    time = np.linspace(0.0, pfd.BEAT_START + pfd.BEAT + pfd.PERIOD, samples)
    phase = np.clip((time - pfd.BEAT_START) / pfd.BEAT, 0.0, 1.0)
    within = ((time - pfd.BEAT_START) % pfd.PERIOD) / pfd.PERIOD
    on = np.where(within < phase, VDD, 0.0)
    off = np.zeros_like(time)
    waves = []
    for sign in (fast_sign, slow_sign):
        waves += [on, off] if sign > 0 else [off, on]
    return time, waves


def test_beat_known_answer_both_orders():
    figures = pfd.beat_figures(*beat_waves(), VDD)
    assert figures["beat_fb_fast_mean"] == pytest.approx(-0.5, abs=0.01)
    assert figures["beat_fb_slow_mean"] == pytest.approx(0.5, abs=0.01)
    assert not pfd.beat_failures(figures)
    figures = pfd.beat_figures(*beat_waves(1.0, -1.0), VDD)
    assert figures["beat_fb_fast_mean"] == pytest.approx(0.5, abs=0.01)
    assert len(pfd.beat_failures(figures)) == 2


def test_beat_wrapping_detector_fails():
    time, waves = beat_waves()
    half = time > pfd.BEAT_START + pfd.BEAT / 2
    waves[0], waves[1] = np.where(half, waves[1], waves[0]), np.where(half, waves[0], waves[1])
    figures = pfd.beat_figures(time, waves, VDD)
    assert abs(figures["beat_fb_fast_mean"]) < 0.3
    assert "fb fast does not give mostly dn over a beat" in pfd.beat_failures(figures)


def test_beat_missing_or_short():
    time, waves = beat_waves()
    with pytest.raises(MeasureError):
        pfd.beat_figures(time, waves[:3], VDD)
    short = time < pfd.BEAT_START + pfd.BEAT / 2
    with pytest.raises(MeasureError):
        pfd.beat_figures(time[short], [w[short] for w in waves], VDD)
