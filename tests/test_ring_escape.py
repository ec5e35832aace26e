"""Known answers for the ring escape script's measurements."""

import importlib.util
from pathlib import Path

import numpy as np

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "blocks" / "ring_escape.py"

spec = importlib.util.spec_from_file_location("ring_escape_script", SCRIPT)
escape = importlib.util.module_from_spec(spec)
spec.loader.exec_module(escape)


def waves(frequency, stop, start=0.0, order=range(8), step=1e-12):
    """Eight phases latched (even 0.49 V, odd 0.18 V) until start, then running from there."""
    time = np.arange(0.0, stop, step)
    running = time >= start
    phases = []
    for k in order:
        wave = np.where(k % 2 == 0, 0.49, 0.18) * np.ones_like(time)
        wave[running] = 0.335 + 0.155 * np.sin(2 * np.pi * frequency * (time[running] - start)
                                                 - 2 * np.pi * k / 8)
        phases.append(wave)
    return time, phases


def test_a_ring_that_runs_from_the_start_has_escaped():
    time, phases = waves(3e9, 10e-9)
    figures = escape.escape_figures(time, phases)
    assert figures["escaped"] == 1.0
    assert figures["edges"] == 29
    assert abs(figures["swing_v"] - 0.31) < 1e-3


def test_a_late_start_needs_nine_rising_edges_of_ph0():
    time, phases = waves(1e9, 10e-9, start=0.5e-9)
    figures = escape.escape_figures(time, phases)
    assert figures["edges"] == 9
    assert figures["escaped"] == 1.0
    time, phases = waves(1e9, 10e-9, start=1.5e-9)
    figures = escape.escape_figures(time, phases)
    assert figures["edges"] == 8
    assert figures["escaped"] == 0.0


def test_a_ring_that_stays_latched_has_not_escaped():
    time, phases = waves(3e9, 10e-9, start=20e-9)
    phases[0] = phases[0] + 1e-6 * np.sin(2 * np.pi * 5e9 * time)
    figures = escape.escape_figures(time, phases)
    assert figures == {"swing_v": figures["swing_v"], "edges": 0.0, "order_ok": 0.0, "escaped": 0.0}
    assert figures["swing_v"] < 1e-5


def test_a_ring_in_the_reversed_mode_has_not_escaped():
    time, phases = waves(3e9, 10e-9, order=[(8 - k) % 8 for k in range(8)])
    figures = escape.escape_figures(time, phases)
    assert figures["edges"] == 29
    assert figures["escaped"] == 0.0


def test_latched_levels_by_polarity():
    high = {f"ph{k}": 0.49 if k % 2 == 0 else 0.18 for k in range(8)}
    low = {f"ph{k}": 0.18 if k % 2 == 0 else 0.49 for k in range(8)}
    balanced = {f"ph{k}": 0.345 for k in range(8)}
    assert escape.latched(high, "even_high") and not escape.latched(high, "even_low")
    assert escape.latched(low, "even_low") and not escape.latched(low, "even_high")
    assert not escape.latched(balanced, "even_high") and not escape.latched(balanced, "even_low")
