"""Known answers for the block measurements."""

from pathlib import Path

import numpy as np
import pytest

from cinchquad import blocks
from cinchquad.measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases"
PS = 1e-12
VDD = 0.7


def pair(frequency, stop, step=1e-12):
    """ph0 and ph4 of a ring whose frequency may follow time."""
    time = np.arange(0.0, stop, step)
    phase = 2 * np.pi * np.cumsum(np.broadcast_to(frequency(time), time.shape)) * step
    return time, 0.35 + 0.3 * np.sin(phase), 0.35 - 0.3 * np.sin(phase)


# settled ring frequency

def test_settled_frequency_known_answer():
    time, plus, minus = pair(lambda t: np.full_like(t, 4.0e9), 6.5e-9)
    assert blocks.settled_frequency(time, plus, minus, 3.5e-9, 6e-9) == pytest.approx(4.0e9, rel=1e-4)
    time, plus, minus = pair(lambda t: np.full_like(t, 2.3e9), 6.5e-9)
    assert blocks.settled_frequency(time, plus, minus, 3.5e-9, 6e-9) == pytest.approx(2.3e9, rel=1e-4)


def test_settled_frequency_swapped_pair_keeps_frequency():
    time, plus, minus = pair(lambda t: np.full_like(t, 5.0e9), 6.5e-9)
    assert blocks.settled_frequency(time, minus, plus, 3.5e-9, 6e-9) == pytest.approx(5.0e9, rel=1e-4)


def test_settled_frequency_refuses_a_drifting_window_either_way():
    # 0.2 % over the window, far beyond the 0.05 % between halves
    for sign in (1, -1):
        drift = lambda t, s=sign: 4.0e9 * (1 + s * 1e-3 * (t - 4.75e-9) / 1e-9)
        time, plus, minus = pair(drift, 6.5e-9)
        with pytest.raises(MeasureError, match="not settled"):
            blocks.settled_frequency(time, plus, minus, 3.5e-9, 6.5e-9)


def test_settled_frequency_passes_a_slow_drift():
    drift = lambda t: 4.0e9 * (1 + 1e-5 * (t - 4.75e-9) / 1e-9)
    time, plus, minus = pair(drift, 6.5e-9)
    assert blocks.settled_frequency(time, plus, minus, 3.5e-9, 6e-9) == pytest.approx(4.0e9, rel=1e-4)


def test_settled_frequency_refuses_missing_edges_and_samples():
    time = np.arange(0.0, 6e-9, 1e-12)
    flat = np.full_like(time, 0.35)
    with pytest.raises(MeasureError):
        blocks.settled_frequency(time, flat, flat, 3.5e-9, 6.5e-9)
    time, plus, minus = pair(lambda t: np.full_like(t, 4.0e9), 6.5e-9)
    with pytest.raises(MeasureError):
        blocks.settled_frequency(time, plus, minus, 7e-9, 9e-9)
    garbled = plus.copy()
    garbled[4000] = np.nan
    with pytest.raises(MeasureError):
        blocks.settled_frequency(time, garbled, minus, 3.5e-9, 6.5e-9)


def fake_ring(monkeypatch, frequency, runs):
    """ring_frequency's runs replaced by a sine pair that ends on each deck's stop."""
    def run(deck, directory, name):
        runs.append(blocks.spice.tran_stop(deck))
        return ""

    def read(path, count, stop):
        time, plus, minus = pair(lambda t: np.full_like(t, frequency), stop + PS)
        return time, [plus, minus]

    monkeypatch.setattr(blocks.spice, "run", run)
    monkeypatch.setattr(blocks.spice, "read_wrdata", read)


def test_ring_frequency_keeps_a_window_that_holds_its_cycles(monkeypatch):
    runs = []
    fake_ring(monkeypatch, 2.3e9, runs)
    assert blocks.ring_frequency(3, 0.2, Path(".")) == pytest.approx(2.3e9, rel=1e-4)
    assert runs == [pytest.approx(blocks.RING_SETTLE + blocks.RING_WINDOW)]


def test_ring_frequency_stretches_the_window_of_a_slow_band(monkeypatch):
    # 1.4 GHz gives three or four rising edges in 2.5 ns
    runs = []
    fake_ring(monkeypatch, 1.4e9, runs)
    assert blocks.ring_frequency(5, 0.2, Path(".")) == pytest.approx(1.4e9, rel=1e-4)
    assert len(runs) == 2
    assert runs[1] == pytest.approx(blocks.RING_SETTLE + (blocks.RING_CYCLES + 2) / 1.4e9, rel=1e-3)


def test_ring_frequency_waits_longer_for_a_drifting_bias(monkeypatch):
    # 20 % fast at the start, decaying in 0.8 ns: the halves of the first window
    # differ by about 0.1 %, and 10 ns after the start by far less than the limit
    def drifting(time):
        return 3.0e9 * (1 + 0.2 * np.exp(-time / 0.8e-9))

    runs = []

    def run(deck, directory, name):
        runs.append(blocks.spice.tran_stop(deck))
        return ""

    def read(path, count, stop):
        time, plus, minus = pair(drifting, stop + PS)
        return time, [plus, minus]

    monkeypatch.setattr(blocks.spice, "run", run)
    monkeypatch.setattr(blocks.spice, "read_wrdata", read)
    assert blocks.ring_frequency(3, 0.2, Path(".")) == pytest.approx(3.0e9, rel=1e-4)
    assert runs == [pytest.approx(blocks.RING_SETTLE + blocks.RING_WINDOW),
                    pytest.approx(blocks.LONG_SETTLE + blocks.RING_WINDOW)]


def test_band_bits_and_codes():
    assert blocks.band_bits(0) == [0, 0, 0, 0]
    assert blocks.band_bits(11) == [1, 1, 0, 1]
    for code in (-1, 16, 2.5):
        with pytest.raises(MeasureError):
            blocks.band_bits(code)


def test_ring_deck_holds_code_and_vctrl():
    deck = blocks.ring_deck(5, 0.325, 5.5e-9, "x.txt")
    assert "Vb0 b0 0 {1*vdd}" in deck and "Vb1 b1 0 {0*vdd}" in deck and "Vb2 b2 0 {1*vdd}" in deck
    assert "Vctrl vctrl 0 0.325" in deck
    assert ".ic v(ph0)=0.7 v(ph4)=0" in deck and "Ikick" not in deck
    ramp = blocks.ring_deck(5, 0.325, 7e-9, "x.txt", ramp=True)
    assert "Ikick 0 ph0" in ramp and ".ic" not in ramp
    assert f".tran {blocks.RING_STEP:g} 5.5e-09 0 {blocks.RING_STEP:g}" in deck


# charge pump

def test_pump_currents_known_answer_both_signs():
    result = blocks.pump_currents(0.2e-6, -100e-6, 0.327, 0.325)
    assert result["down"] == pytest.approx(100e-6)
    assert result["up"] == pytest.approx(100.2e-6)
    assert result["icp"] == pytest.approx(100.1e-6)
    assert result["track_v"] == pytest.approx(2e-3)
    result = blocks.pump_currents(-0.2e-6, -100e-6, 0.323, 0.325)
    assert result["up"] == pytest.approx(99.8e-6)
    assert result["icp"] == pytest.approx(99.9e-6)
    assert result["mismatch_pct"] == pytest.approx(-200 * 0.2 / 199.8)


def test_pump_currents_refuse_dead_reversed_or_garbled():
    with pytest.raises(MeasureError):
        blocks.pump_currents(0.0, 100e-6, 0.325, 0.325)
    with pytest.raises(MeasureError):
        blocks.pump_currents(-150e-6, -100e-6, 0.325, 0.325)
    with pytest.raises(MeasureError):
        blocks.pump_currents(0.0, np.nan, 0.325, 0.325)


def test_pump_icp_reads_each_code(monkeypatch):
    monkeypatch.setattr(blocks, "held_pump",
                        lambda code, vctrl, directory: {"icp": (14 + code) * 5e-6, "vctrl": vctrl})
    found = blocks.pump_icp(range(16), "unused")
    assert found[0] == pytest.approx(70e-6) and found[15] == pytest.approx(145e-6)
    assert len(found) == 16


# phase detector

def test_reset_width_known_answer():
    rows = [{"nominal": 0.0, "up": 40 * PS, "dn": 38 * PS},
            {"nominal": 10e-12, "up": 60 * PS, "dn": 50 * PS},
            {"nominal": 0.0, "up": 41 * PS, "dn": 39 * PS}]
    assert blocks.reset_width(rows) == pytest.approx(39.5 * PS)


def test_reset_width_refuses_missing_or_garbled_rows():
    with pytest.raises(MeasureError):
        blocks.reset_width([{"nominal": 10e-12, "up": 60 * PS, "dn": 50 * PS}])
    with pytest.raises(MeasureError):
        blocks.reset_width([{"nominal": 0.0, "up": np.nan, "dn": 50 * PS}])
    with pytest.raises(MeasureError):
        blocks.reset_width([{"nominal": 0.0, "up": -40 * PS, "dn": 40 * PS}])


def logic(time, edges, start=0.0, ramp=10 * PS):
    points, level = [(time[0], start)], start
    for when, new in sorted(edges):
        points += [(when - ramp / 2, level), (when + ramp / 2, new)]
        level = new
    points.append((time[-1], level))
    x, y = zip(*points)
    return VDD * np.interp(time, x, y)


def pfd_waves(errors, width=40 * PS):
    """Ideal PFD and sampler waves whose pulses both end width after the later edge."""
    time = np.arange(0.0, blocks.PFD_FIRST_EDGE + (len(errors) - 0.5) * blocks.REF_PERIOD, 1 * PS)
    edges = {name: [] for name in blocks.PFD_SAVED}
    for cycle, nominal in enumerate(errors):
        ref = blocks.PFD_FIRST_EDGE + cycle * blocks.REF_PERIOD
        fb = ref + nominal * PS
        reset = max(ref, fb) + width
        edges["ref"] += [(ref, 1.0), (ref + 2e-9, 0.0)]
        edges["fb"] += [(fb, 1.0), (fb + 2e-9, 0.0)]
        edges["up"] += [(ref, 1.0), (reset, 0.0)]
        edges["dn"] += [(fb, 1.0), (reset, 0.0)]
        edges["upb"] += [(ref, 0.0), (reset, 1.0)]
        edges["dnb"] += [(fb, 0.0), (reset, 1.0)]
        edges["xs.ref_late"] += [(ref + 240 * PS, 1.0), (ref + 2e-9, 0.0)]
        edges["xs.fb_late"] += [(fb + 240 * PS, 1.0), (fb + 2e-9, 0.0)]
    starts = {"upb": 1.0, "dnb": 1.0, "phase_ok": 1.0}
    return time, [logic(time, edges[name], starts.get(name, 0.0)) for name in blocks.PFD_SAVED]


def test_pfd_rows_read_the_reset_width():
    for width in (30 * PS, 45 * PS):
        errors = [0, 0, 20, 0]
        rows = blocks.pfd_rows(*pfd_waves(errors, width), VDD, errors)
        assert blocks.reset_width(rows) == pytest.approx(width, abs=0.05 * PS)
        assert rows[1]["up"] - rows[1]["dn"] == pytest.approx(20 * PS, abs=0.05 * PS)


def test_pfd_rows_refuse_a_missing_wave():
    errors = [0, 0, 0]
    time, waves = pfd_waves(errors)
    with pytest.raises(MeasureError):
        blocks.pfd_rows(time, waves[:-1], VDD, errors)
    waves[2] = np.zeros_like(time)
    with pytest.raises(MeasureError):
        blocks.pfd_rows(time, waves, VDD, errors)


# divider

def divider_waves(ratio=16, period=250 * PS, delay=37 * PS, cycles=6):
    time = np.arange(0.0, (cycles + 0.5) * ratio * period, 1 * PS)
    clk_rises = np.arange(0.2e-9, time[-1], period)
    fb_rises = clk_rises[ratio - 1::ratio][:cycles] + delay
    pclk_rises = fb_rises - 15 * PS
    clk = logic(time, [(t, 1.0) for t in clk_rises] + [(t + period / 2, 0.0) for t in clk_rises])
    fb = logic(time, [(t, 1.0) for t in fb_rises] + [(t + 4 * period, 0.0) for t in fb_rises])
    pclk = logic(time, [(t, 1.0) for t in pclk_rises] + [(t + period, 0.0) for t in pclk_rises])
    return time, clk, fb, pclk


def test_divider_delay_known_answer():
    for ratio, delay in ((12, 37 * PS), (16, 52 * PS)):
        time, clk, fb, pclk = divider_waves(ratio, delay=delay)
        counts, delays, _ = blocks.divider_edges(time, clk, fb, pclk, VDD, 250 * PS)
        assert counts[:4] == [ratio] * 4
        assert blocks.counted_delay(counts, delays, ratio, 2) == pytest.approx(delay, abs=0.05 * PS)


def test_divider_delay_refuses_a_wrong_count_or_a_missing_edge():
    time, clk, fb, pclk = divider_waves(12)
    counts, delays, _ = blocks.divider_edges(time, clk, fb, pclk, VDD, 250 * PS)
    with pytest.raises(MeasureError):
        blocks.counted_delay(counts, delays, 13, 2)
    with pytest.raises(MeasureError):
        blocks.counted_delay(counts, delays, 12, 20)
    delays = delays.copy()
    delays[blocks.SETTLE_CYCLES] = np.nan
    with pytest.raises(MeasureError):
        blocks.counted_delay(counts, delays, 12, 2)


# loop filter

SCALES = {"rscale": 1.15, "cscale": 0.85}


def test_filter_values_known_answer_and_scales():
    values = blocks.filter_values((CASES / "lpf_cell.sp").read_text(), SCALES)
    assert values["r"] == pytest.approx(1.6e3 * 1.15)
    assert values["c1"] == pytest.approx(40e-12 * 0.85)
    assert values["c2"] == pytest.approx(2e-12 * 0.85)


def test_filter_values_follow_an_include():
    values = blocks.filter_values((CASES / "lpf_top.sp").read_text(), SCALES, CASES)
    assert values["r"] == pytest.approx(1.6e3 * 1.15)


def test_filter_values_refuse_garbled_or_missing():
    for name in ("lpf_garbled.sp", "lpf_missing_c2.sp"):
        with pytest.raises(MeasureError):
            blocks.filter_values((CASES / name).read_text(), SCALES)
    with pytest.raises(MeasureError):
        blocks.filter_values(".subckt other a b\nR1 a b 1k\n.ends\n", SCALES)


def test_spice_numbers():
    assert blocks.spice_number("1.6k") == pytest.approx(1600)
    assert blocks.spice_number("2meg") == pytest.approx(2e6)
    assert blocks.spice_number("40p") == pytest.approx(40e-12)
    assert blocks.spice_number("2e-12") == pytest.approx(2e-12)
    for text in ("1.6q", "k", "", "1.6kk"):
        with pytest.raises(MeasureError):
            blocks.spice_number(text)


# detector and pump charge against phase error

def test_charge_fit_known_line():
    errors = np.array([0, 20, -20, 40, -40, 60]) * 1e-12
    fit = blocks.charge_fit(errors, 84e-6 * errors + 0.14e-15)
    assert fit["gain"] == pytest.approx(84e-6)
    assert fit["offset"] == pytest.approx(0.14e-15)
    assert fit["worst"] < 1e-25


def test_charge_fit_refuses_a_bent_line():
    errors = np.array([0, 20, -20, 40, -40, 60]) * 1e-12
    charges = 84e-6 * errors
    charges[-1] *= 1.2
    with pytest.raises(MeasureError, match="leaves its line"):
        blocks.charge_fit(errors, charges)


@pytest.mark.parametrize("errors, charges", [
    ([0.0, 1e-11], [0.0, 1e-15]),
    ([1e-11, 1e-11, 1e-11], [1e-15, 1e-15, 1e-15]),
    ([0.0, 1e-11, 2e-11], [0.0, -1e-15, -2e-15]),
    ([0.0, 1e-11, 2e-11], [0.0, float("nan"), 2e-15]),
])
def test_charge_fit_refuses_what_it_cannot_fit(errors, charges):
    with pytest.raises(MeasureError):
        blocks.charge_fit(errors, charges)


def test_charge_deck_measures_every_cycle_after_the_settling():
    deck = blocks.charge_deck(2, 0.33, (0, 20, -20))
    measures = [line for line in deck.splitlines() if line.startswith(".meas")]
    assert len(measures) == 3
    first = blocks.PFD_FIRST_EDGE + blocks.CHARGE_SETTLE_CYCLES * blocks.REF_PERIOD
    assert f"from={first - 1e-9:.6e}" in measures[0]
    assert "Vctrl vhold 0 0.330000" in deck and "xcp up upb dn dnb b0 b1 b2 b3 iref 0 vctrl" in deck
    # the held source reaches vctrl through its resistor, onto the hold capacitor
    assert "Rsense vhold vctrl 10" in deck and "Chold vctrl 0 1e-11" in deck
    assert ".ic v(vctrl)=0.330000" in deck


# the ring's control lag

def test_ring_deck_steps_vctrl_when_asked():
    deck = blocks.ring_deck(5, 0.325, 30e-9, "x.txt", vctrl_step=(15e-9, -0.01))
    assert "Vctrl vctrl 0 PWL(0 0.325 1.5e-08 0.325 1.501e-08 0.315)" in deck
    assert "Vctrl vctrl 0 0.325\n" not in deck


def lagged_edges(f0, f1, at, lag, stop, shape="pole"):
    """Rising edges of a ring whose frequency steps from f0 to f1 at `at`, trailing by `lag`.

    A first-order pole of time constant lag, or a pure delay of lag; both have
    the first moment lag.
    """
    time = np.arange(0.0, stop, 0.1e-12)
    after = np.clip(time - at, 0.0, None)
    if shape == "pole":
        share = 1.0 - np.exp(-after / lag)
    else:
        share = (after > lag).astype(float)
    frequency = f0 + (f1 - f0) * share
    cycles = np.cumsum(frequency) * 0.1e-12
    return np.interp(np.arange(1, int(cycles[-1])), cycles, time)


@pytest.mark.parametrize("shape", ["pole", "delay"])
@pytest.mark.parametrize("f0, f1, lag", [(4.0e9, 4.04e9, 0.8e-9), (2.27e9, 2.2826e9, 1.0e-9),
                                         (3.4e9, 3.37e9, 0.6e-9)])
def test_lag_from_edges_gives_the_first_moment(shape, f0, f1, lag):
    at = 15e-9
    edges = lagged_edges(f0, f1, at, lag, 30e-9, shape)
    found, g0, g1 = blocks.lag_from_edges(edges, at, (10e-9, at), (25e-9, 30e-9))
    assert found == pytest.approx(lag, abs=5e-12)
    assert g0 == pytest.approx(f0, rel=1e-6) and g1 == pytest.approx(f1, rel=1e-6)


def test_lag_from_edges_refuses_few_edges_or_no_step():
    edges = lagged_edges(4.0e9, 4.04e9, 15e-9, 0.8e-9, 30e-9)
    with pytest.raises(MeasureError, match="rising edges"):
        blocks.lag_from_edges(edges, 15e-9, (13e-9, 15e-9), (25e-9, 30e-9))
    flat = lagged_edges(4.0e9, 4.0e9 * (1 + 1e-4), 15e-9, 0.8e-9, 30e-9)
    with pytest.raises(MeasureError, match="moved the ring only"):
        blocks.lag_from_edges(flat, 15e-9, (10e-9, 15e-9), (25e-9, 30e-9))
