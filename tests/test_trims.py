"""Known answers for the in-place trim bench's arithmetic."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from cinchquad.measure import MeasureError

PS = 1e-12
VDD = 0.7
PERIOD = 250 * PS

spec = importlib.util.spec_from_file_location(
    "trims_script", Path(__file__).resolve().parent.parent / "benches" / "trims.py")
trims = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trims)


def square(time, rises, high, ramp=10 * PS):
    """0 to VDD clock with linear edges centred on each rise and rise + high."""
    wave = np.zeros_like(time)
    for rise in rises:
        up = np.clip((time - rise) / ramp + 0.5, 0, 1)
        down = np.clip((time - rise - high) / ramp + 0.5, 0, 1)
        wave += VDD * (up - down)
    return wave


def ring_waves(after=(0, 62.5, 125, 187.5), highs=(125, 125, 125, 125), delay=40, cycles=12):
    """Clocks rising `after` ps behind clk0 with the given high times, each node
    falling `delay` ps before its clock rises."""
    time = np.arange(0.0, cycles * PERIOD, 0.25 * PS)
    base = 100 * PS + np.arange(cycles) * PERIOD
    clocks = [square(time, base + a * PS, h * PS) for a, h in zip(after, highs)]
    # a node falls delay before the clock rises and rises half a period later
    nodes = [VDD - square(time, base + (a - delay) * PS, PERIOD / 2) for a in after]
    return time, clocks, nodes


def test_edge_figures_known_answer():
    time, clocks, nodes = ring_waves(after=(0, 63, 125.5, 187), highs=(125, 127, 124, 125))
    figures, period = trims.edge_figures(time, clocks, nodes, VDD / 2, 2 * PERIOD)
    assert period == pytest.approx(PERIOD, abs=0.01 * PS)
    assert [figures[c]["after"] / PS for c in trims.CLOCKS] == pytest.approx(
        [0, 63, 125.5, 187], abs=0.01)
    assert [figures[c]["high"] / PS for c in trims.CLOCKS] == pytest.approx(
        [125, 127, 124, 125], abs=0.01)
    assert [figures[c]["delay"] / PS for c in trims.CLOCKS] == pytest.approx([40] * 4, abs=0.01)


def test_edge_figures_refuse_swapped_or_missing_edges():
    time, clocks, nodes = ring_waves()
    with pytest.raises(MeasureError):
        trims.edge_figures(time, clocks[:3], nodes, VDD / 2, 2 * PERIOD)
    with pytest.raises(MeasureError):
        trims.edge_figures(time, [clocks[0], np.zeros_like(time)] + clocks[2:], nodes,
                           VDD / 2, 2 * PERIOD)
    with pytest.raises(MeasureError):
        trims.edge_figures(time, clocks, nodes, VDD / 2, 10 * PERIOD)
    # clock and ring node swapped: the node's edge comes after the clock's
    with pytest.raises(MeasureError):
        trims.edge_figures(time, clocks, [VDD - c for c in clocks], VDD / 2, 2 * PERIOD)


def delay_inputs(step=0.1 * PS, fall=0.0):
    shift = {c: (c - trims.DELAY_MID) * step for c in trims.DELAY_CODES}
    high = {c: (c - trims.DELAY_MID) * fall for c in trims.DELAY_CODES}
    return shift, high


def test_delay_figures_known_answer_and_carry_caught():
    figures = trims.delay_figures(*delay_inputs(fall=0.01 * PS))
    assert figures["below"] / PS == pytest.approx(12.8)
    assert figures["above"] / PS == pytest.approx(12.7)
    assert figures["step_mean"] / PS == pytest.approx(0.1)
    assert figures["step_max"] / PS == pytest.approx(0.1)
    assert figures["fall_move"] / PS == pytest.approx(2.55)

    # the carry into 64 twice the others
    shift, high = delay_inputs()
    for code in shift:
        shift[code] += 0.1 * PS if code >= 64 else 0.0
    figures = trims.delay_figures(shift, high)
    assert figures["carries"][64] / PS == pytest.approx(0.2)
    assert figures["step_max"] / PS == pytest.approx(0.2)
    shift, high = delay_inputs(step=-0.1 * PS)
    with pytest.raises(MeasureError):
        trims.delay_figures(shift, high)
    shift, high = delay_inputs()
    del shift[127]
    with pytest.raises(MeasureError):
        trims.delay_figures(shift, high)


def test_duty_figures_known_answer_ratio_and_order():
    fall = {d: (d - 4) * 7 * PS for d in range(8)}
    rise = {d: (d - 4) * 0.1 * PS for d in range(8)}
    figures = trims.duty_figures(fall, rise, PERIOD)
    assert figures["below"] / PS == pytest.approx(28)
    assert figures["above"] / PS == pytest.approx(21)
    assert figures["above_pct"] == pytest.approx(8.4)
    assert figures["step_ratio"] == pytest.approx(1.0)
    assert figures["rise_move"] / PS == pytest.approx(-0.4)

    # the step from 3 to 4 twice the others
    fall = {d: (d - 4) * 7 * PS + (7 * PS if d >= 4 else 0) for d in range(8)}
    assert trims.duty_figures(fall, rise, PERIOD)["step_ratio"] == pytest.approx(2.0)
    fall = {d: (4 - d) * 7 * PS for d in range(8)}
    with pytest.raises(MeasureError):
        trims.duty_figures(fall, rise, PERIOD)
    with pytest.raises(MeasureError):
        trims.duty_figures({d: d * PS for d in range(7)}, rise, PERIOD)


def test_plan_covers_every_code_once_with_clk0_as_reference():
    runs = trims.plan()
    delays = [r[c][0] for r in runs[1:] for c in r if r[c][0] != trims.DELAY_MID]
    duties = [r[c][1] for r in runs[1:] for c in r if r[c][1] != trims.DUTY_MID]
    assert sorted(delays + [trims.DELAY_MID]) == list(trims.DELAY_CODES)
    assert sorted(duties + [trims.DUTY_MID]) == list(range(8))
    assert all(r["clk0"][0] == trims.DELAY_MID for r in runs)
    assert len(runs) == 8


def test_target_figures_from_plan():
    codes = trims.plan()
    base = {c: {"after": i * 62.5 * PS, "high": 125 * PS, "delay": 40 * PS}
            for i, c in enumerate(trims.CLOCKS)}
    results = []
    for run in codes:
        figures = {}
        for clock, (delay, duty) in run.items():
            entry = dict(base[clock])
            entry["after"] += (delay - trims.DELAY_MID) * 0.1 * PS
            entry["high"] += (duty - trims.DUTY_MID) * 7 * PS
            figures[clock] = entry
        results.append((figures, PERIOD))
    delay, duty, period = trims.target_figures(results, codes)
    assert delay["step_mean"] / PS == pytest.approx(0.1)
    assert duty["above"] / PS == pytest.approx(21)
    assert period == PERIOD
    with pytest.raises(MeasureError):
        trims.target_figures(results[:-1], codes)
