"""The detector bench's own arithmetic: true offsets at the pins, readings, chopped nulls and windows."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import detector  # noqa: E402
from cinchquad.measure import MeasureError  # noqa: E402

PERIOD = 250e-12


def edges(t90=62.5e-12, t180=125e-12, t270=187.5e-12, cycles=3):
    base = np.arange(cycles) * PERIOD
    return {"clk0": base, "clk90": base + t90, "clk180": base + t180, "clk270": base + t270}


def test_quadrature_reads_zero_in_every_mode():
    rising = edges()
    for mode in ("10", "00", "01"):
        assert detector.true_offset_deg(mode, rising, 0.0, PERIOD) == pytest.approx(0.0, abs=1e-9)


def test_each_mode_reads_its_own_clock_late():
    # 1 ps at 4 GHz is 1.44 degrees
    late = 1e-12
    assert detector.true_offset_deg("10", edges(t180=125e-12 + late), 0.0, PERIOD) == pytest.approx(1.44)
    assert detector.true_offset_deg("00", edges(t90=62.5e-12 + late), 0.0, PERIOD) == pytest.approx(1.44)
    assert detector.true_offset_deg("01", edges(t270=187.5e-12 + late), 0.0, PERIOD) == pytest.approx(1.44)
    # an early clock reads negative, and a neighbour moves a pair mode by half
    assert detector.true_offset_deg("00", edges(t90=62.5e-12 - late), 0.0, PERIOD) == pytest.approx(-1.44)
    assert detector.true_offset_deg("00", edges(t180=125e-12 + 2 * late), 0.0, PERIOD) == pytest.approx(-1.44)


def test_out_of_order_edges_fail():
    with pytest.raises(MeasureError):
        detector.true_offset_deg("00", edges(t90=150e-12), 0.0, PERIOD)
    with pytest.raises(MeasureError):
        detector.true_offset_deg("11", edges(), 0.0, PERIOD)


def test_reading_is_late_when_the_first_average_is_lower_and_inverts_with_the_chop():
    assert detector.reading(0.30, 0.40, 0.7, 0) == pytest.approx(0.1 / 0.7)
    assert detector.reading(0.30, 0.40, 0.7, 1) == pytest.approx(-0.1 / 0.7)
    assert detector.reading(0.40, 0.30, 0.7, 0) == pytest.approx(-0.1 / 0.7)


def test_chopped_null_cancels_an_offset_that_keeps_its_sign():
    # the gates' offset keeps its sign while the chop inverts the reading, so it reads +0.8 direct
    # and -0.8 chopped and cancels; one that read +0.8 in both passes would stay
    records = [{"part": "p", "mode": "00", "condition": "q", "swap": 0, "true": 0.3, "reading": 0.3 + 0.8},
               {"part": "p", "mode": "00", "condition": "q", "swap": 1, "true": 0.3, "reading": 0.3 - 0.8}]
    assert detector.residuals(records)[("p", "00", "q")]["null"] == pytest.approx(0.0, abs=1e-12)
    assert detector.residuals(records)[("p", "00", "q")]["direct"] == pytest.approx(-0.8)
    records[1]["reading"] = 0.3 + 0.8
    assert detector.residuals(records)[("p", "00", "q")]["null"] == pytest.approx(-0.8)


def test_a_missing_pass_fails():
    records = [{"part": "p", "mode": "00", "condition": "q", "swap": 0, "true": 0.0, "reading": 0.0}]
    with pytest.raises(MeasureError):
        detector.residuals(records)


def test_integral_mean_of_a_square_wave_and_a_ramp():
    t = np.array([0.0, 1.0, 1.0 + 1e-9, 3.0, 3.0 + 1e-9, 4.0])
    v = np.array([1.0, 1.0, 0.0, 0.0, 1.0, 1.0])
    assert detector.integral_mean(t, v, 0.0, 4.0) == pytest.approx(0.5, abs=1e-6)
    ramp = np.linspace(0.0, 1.0, 11)
    assert detector.integral_mean(ramp, ramp, 0.25, 0.75) == pytest.approx(0.5)
    with pytest.raises(MeasureError):
        detector.integral_mean(ramp, ramp, 0.5, 1.5)


def test_window_cycle_starts_at_the_next_clk0_edge():
    rising = np.arange(10) * PERIOD
    first, stop = detector.window_cycle(rising, 1.1 * PERIOD, PERIOD)
    assert first == pytest.approx(2 * PERIOD) and stop == pytest.approx(3 * PERIOD)
    with pytest.raises(MeasureError):
        detector.window_cycle(rising, 9.5 * PERIOD, PERIOD)


def test_windows_cover_every_mode_condition_and_chop():
    listed, total = detector.windows()
    names = {window["name"] for window in listed}
    assert len(names) == len(listed) == 3 * 3 * 2 + 2
    starts = [window["cycle"] for window in listed]
    assert all(later - earlier >= detector.WINDOW_CYCLES for earlier, later in zip(starts, starts[1:]))
    assert total >= starts[-1] + detector.WINDOW_CYCLES + 1
    # every block begins with a guard cycle
    for block in detector.CONDITIONS:
        first = min(window["cycle"] for window in listed if window["block"] == block)
        before = [window["cycle"] for window in listed if window["cycle"] < first]
        assert first - max(before, default=-detector.WINDOW_CYCLES) >= detector.WINDOW_CYCLES + detector.GUARD_CYCLES


def levels(lines, name):
    """The levels a PWL source steps through, each once."""
    line = next(line for line in lines if line.startswith(f"V{name} "))
    values = [float(word) for word in line[line.index("(") + 1:-1].split()][1::2]
    return [value for k, value in enumerate(values) if k == 0 or value != values[k - 1]]


def test_codes_move_the_three_trimmed_clocks_in_their_block():
    listed, _ = detector.windows()
    lines = detector.code_sources(listed, 1e-9, PERIOD, 0.7, two_degrees=12.4)
    # mid code 128 at quadrature, 140 in late_wide and 116 in early_narrow
    assert levels(lines, "t_clk90_7") == [0.7, 0.0]
    assert levels(lines, "t_clk90_2") == [0.0, 0.7]
    assert levels(lines, "t_clk270_4") == [0.0, 0.7]
    # duty code 4, then 5, then 3
    assert levels(lines, "d_clk180_0") == [0.0, 0.7]
    assert levels(lines, "d_clk180_2") == [0.7, 0.0]
    assert levels(lines, "t_clk0_7") == [0.7] and levels(lines, "d_clk0_0") == [0.0]


def test_control_sources_switch_at_each_window():
    listed, _ = detector.windows()
    lines = detector.control_sources(listed[:2], 1e-9, PERIOD, 0.7)
    swap = next(line for line in lines if line.startswith("Vswap "))
    # low in the first window, high from the second, shortly after a clk0 edge
    assert swap.startswith("Vswap swap 0 PWL(0.000000e+00 0 ")
    switched = 1e-9 + (listed[1]["cycle"] + detector.SWITCH_PHASE) * PERIOD
    assert swap.rstrip(")").endswith(f"{switched:.6e} 0.7")


def test_quadrature_only_windows_skip_the_moved_blocks():
    listed, total = detector.windows(False)
    assert {window["block"] for window in listed} == {"quadrature"}
    assert len(listed) == 3 * 2 + 2
    lines = detector.code_sources(listed, 1e-9, PERIOD, 0.7, two_degrees=12.4)
    assert levels(lines, "t_clk90_7") == [0.7] and levels(lines, "d_clk90_2") == [0.7]
