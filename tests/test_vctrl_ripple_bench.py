"""Known answers for the vctrl ripple bench's frequency, lag and drive."""

import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from cinchquad.measure import MeasureError

BENCHES = Path(__file__).resolve().parent.parent / "benches"

spec = importlib.util.spec_from_file_location("vctrl_ripple_bench", BENCHES / "vctrl_ripple.py")
ripple = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ripple)

F0 = 4.0e9


def stepped_edges(step, delay, change, stop=60e-9):
    """Edges of a clock at F0 that moves to F0 + change exactly delay after step."""
    turn = step + delay
    before = np.arange(0, int(turn * F0) + 1) / F0
    before = before[before < turn]
    count = np.arange(before.size, int(turn * F0 + (stop - turn) * (F0 + change)) + 1)
    return np.concatenate([before, turn + (count - F0 * turn) / (F0 + change)])


def test_frequency_of_a_steady_clock():
    edges = np.arange(0, 240) / F0 + 3e-12
    assert ripple.frequency(edges, 10.05e-9, 50.1e-9) == pytest.approx(F0, rel=1e-12)


def test_frequency_counts_both_rates_in_a_window():
    # 10 ns at F0, then 10 ns at F0 + 20 MHz
    edges = stepped_edges(20e-9, 0.0, 20e6)
    assert ripple.frequency(edges, 10e-9, 30e-9) == pytest.approx(F0 + 10e6, rel=1e-6)


def test_frequency_needs_edges_around_the_window():
    edges = np.arange(0, 200) / F0
    with pytest.raises(MeasureError):
        ripple.frequency(edges, 0.0, 10e-9)
    with pytest.raises(MeasureError):
        ripple.frequency(edges, 10e-9, 60e-9)


@pytest.mark.parametrize("change", [39e6, -39e6])
def test_lag_of_a_delayed_step(change):
    still = stepped_edges(ripple.FIRST_PULSE, 0.0, 0.0)
    moved = stepped_edges(ripple.FIRST_PULSE, 0.75e-9, change)
    lag, settled = ripple.mean_lag(moved, still, ripple.FIRST_PULSE)
    assert lag == pytest.approx(0.75e-9, abs=2e-12)
    assert settled == pytest.approx(change, rel=1e-4)


def test_lag_is_negative_for_an_early_response():
    still = stepped_edges(ripple.FIRST_PULSE, 0.0, 0.0)
    moved = stepped_edges(ripple.FIRST_PULSE - 0.3e-9, 0.0, 20e6)
    lag, _ = ripple.mean_lag(moved, still, ripple.FIRST_PULSE)
    assert lag == pytest.approx(-0.3e-9, abs=2e-12)


@pytest.mark.parametrize("width", [20e-12, 60e-12, 120e-12])
def test_pulse_and_sink_carry_the_same_charge(width):
    pulse, sink = ripple.pulse_drive(width, 80e-6)
    values = [float(v) for v in re.findall(r"[-+0-9.e]+", pulse.split("PULSE(")[1])]
    _, current, _, rise, fall, flat, period = values
    charge = current * (flat + (rise + fall) / 2)
    assert charge == pytest.approx(80e-6 * width, rel=1e-9)
    assert float(sink.split()[-1].rstrip(")")) * period == pytest.approx(charge, rel=1e-6)
