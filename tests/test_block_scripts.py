"""Known answers for the measurements in the block characterisation scripts."""

import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from cinchquad.measure import MeasureError
from cinchquad.spice import SimulationError

BLOCKS = Path(__file__).resolve().parent.parent / "benches" / "blocks"
PS = 1e-12
VDD = 0.7


def script(name):
    spec = importlib.util.spec_from_file_location(f"{name}_script", BLOCKS / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


cp = script("cp_char")
divider = script("divider_char")
pfd = script("pfd_char")
qbuf = script("qbuf_char")
qdet = script("qdet_char")
hold = script("hold_char")


def logic(time, edges, start=0.0, ramp=10 * PS):
    """Logic wave stepping to each (time, level) with a linear ramp centred on the time."""
    points, level = [(time[0], start)], start
    for when, new in sorted(edges):
        points += [(when - ramp / 2, level), (when + ramp / 2, new)]
        level = new
    points.append((time[-1], level))
    x, y = zip(*points)
    return VDD * np.interp(time, x, y)


def clock(rises, width):
    return [(t, 1.0) for t in rises] + [(t + width, 0.0) for t in rises]


# charge pump

def test_pump_currents_known_answer_both_signs():
    result = cp.pump_currents(0.2e-6, -100e-6, 0.327, 0.325)
    assert result["dn_ua"] == pytest.approx(100.0)
    assert result["up_ua"] == pytest.approx(100.2)
    assert result["mismatch_pct"] == pytest.approx(200 * 0.2 / 200.2)
    assert result["track_mv"] == pytest.approx(2.0)
    result = cp.pump_currents(-0.2e-6, -100e-6, 0.323, 0.325)
    assert result["up_ua"] == pytest.approx(99.8)
    assert result["mismatch_pct"] == pytest.approx(-200 * 0.2 / 199.8)
    assert result["track_mv"] == pytest.approx(-2.0)


def test_pump_currents_refuse_a_dead_or_reversed_pump():
    with pytest.raises(MeasureError):
        cp.pump_currents(0.0, 100e-6, 0.325, 0.325)
    with pytest.raises(MeasureError):
        cp.pump_currents(-150e-6, -100e-6, 0.325, 0.325)
    with pytest.raises(MeasureError):
        cp.pump_currents(0.0, np.nan, 0.325, 0.325)


def held_case(up, down, mismatch, track):
    return {"up_ua": up, "dn_ua": down, "mismatch_pct": mismatch, "track_mv": track}


def test_held_figures_pick_the_largest_magnitude_in_either_order():
    cases = [((0, 0.20), held_case(66.6, 66.4, 0.5, 3.1)),
             ((0, 0.325), held_case(70.0, 69.0, -0.8, -3.4)),
             ((7, 0.325), held_case(104.0, 103.0, 0.1, 2.0))]
    for order in (cases, cases[::-1]):
        figures = cp.held_figures("tt", dict(order))
        assert figures["tt.mismatch_max_pct"] == pytest.approx(0.8)
        assert figures["tt.track_max_mv"] == pytest.approx(3.4)
        assert figures["tt.c0.icp_ua"] == pytest.approx(69.5)
        assert figures["tt.c7.icp_ua"] == pytest.approx(103.5)
        assert figures["tt.c0.v200.up_ua"] == 66.6


def test_held_figures_refuse_missing_cases():
    with pytest.raises(MeasureError):
        cp.held_figures("tt", {})
    with pytest.raises(MeasureError):
        cp.held_figures("tt", {(0, 0.20): held_case(66.6, 66.4, 0.5, 3.1)})


def test_charge_figures_known_answer_both_slopes():
    # The fit of (-1, 0.1, 1) fC at (-10, 0, 10) ps has slope 0.1 fC/ps and
    # residuals of -1/30, 2/30 and -1/30 fC over a span of 2 fC.
    result = cp.charge_figures({-10: -1.0, 0: 0.1, 10: 1.0})
    assert result["charge_gain_ua"] == pytest.approx(100.0)
    assert result["charge_zero_fc"] == pytest.approx(0.1)
    assert result["static_offset_ps"] == pytest.approx(-1.0)
    assert result["charge_nonlinearity_pct"] == pytest.approx(100 * (2 / 30) / 2.0)
    result = cp.charge_figures({10: -1.0, 0: 0.1, -10: 1.0})
    assert result["charge_gain_ua"] == pytest.approx(-100.0)
    assert result["static_offset_ps"] == pytest.approx(1.0)


@pytest.mark.parametrize("charge", [{-10: -1.0, 10: 1.0}, {-10: -1.0, 5: 0.4, 10: 1.0},
                                    {-10: -1.0, 0: np.nan, 10: 1.0}, {-10: 0.2, 0: 0.2, 10: 0.2}])
def test_charge_figures_refuse_short_or_flat_curves(charge):
    with pytest.raises(MeasureError):
        cp.charge_figures(charge)


def test_cp_main_prints_figures_and_fails_on_errors(monkeypatch, capsys):
    monkeypatch.setattr(cp, "characterise", lambda corner: {f"{corner}.mismatch_max_pct": 0.4})
    assert cp.main(["--corner", "tt"]) == 0
    assert re.fullmatch(r"tt\.mismatch_max_pct = 0\.4\n", capsys.readouterr().out)
    monkeypatch.setattr(cp, "characterise", lambda corner: {f"{corner}.mismatch_max_pct": 3.2})
    assert cp.main(["--corner", "tt"]) == 1

    def missing(corner):
        raise SimulationError("measures missing from the log: net")
    monkeypatch.setattr(cp, "characterise", missing)
    assert cp.main(["--corner", "tt"]) == 1


# divider

def divider_waves(ratio=13, cycles=6, period=250 * PS, launch=12 * PS, delay=25 * PS):
    """clk, pclk on every other clk edge and on each launching one, fb every ratio clk cycles."""
    time = np.arange(0.0, (cycles * ratio + 3) * period, 1 * PS)
    clk_rises = 100 * PS + np.arange(cycles * ratio + 2) * period
    launching = [ratio * j + 1 for j in range(cycles)]
    chosen = sorted(set(range(0, clk_rises.size, 2)) | set(launching))
    pclk_rises = clk_rises[chosen] + launch
    fb_rises = clk_rises[launching] + launch + delay
    waves = [logic(time, clock(clk_rises, period / 2)), logic(time, clock(fb_rises, ratio * period / 2)),
             logic(time, clock(pclk_rises, period / 2))]
    return time, waves, fb_rises


def test_divider_counts_and_delay_known_answer():
    for ratio in (12, 13):
        time, (clk, fb, pclk), fb_rises = divider_waves(ratio)
        counts, delays, fb_edges = divider.analyse(time, clk, fb, pclk, VDD, 250 * PS)
        assert counts == [ratio] * 5
        assert np.allclose(delays, 37 * PS, atol=0.01 * PS)
        assert np.allclose(fb_edges, fb_rises, atol=0.01 * PS)


def test_divider_analyse_refuses_missing_edges():
    time, (clk, fb, pclk), fb_rises = divider_waves()
    with pytest.raises(MeasureError):
        divider.analyse(time, clk, logic(time, clock(fb_rises[:1], 1e-9)), pclk, VDD, 250 * PS)
    with pytest.raises(MeasureError):
        divider.analyse(time, clk, fb, np.zeros_like(time), VDD, 250 * PS)
    with pytest.raises(MeasureError):
        divider.analyse(time, np.zeros_like(time), fb, pclk, VDD, 250 * PS)


def summary(counts, delays=None, ratio=13, cycles=3, period=250 * PS, current=-10e-6):
    fb_edges = np.arange(len(counts) + 1) * ratio * period
    time = np.linspace(0.0, fb_edges[-1], 2001)
    if delays is None:
        delays = np.full(len(counts), 37 * PS)
    return divider.summarise(counts, np.asarray(delays), fb_edges, time, np.full_like(time, current),
                             ratio, period, VDD, cycles)


def test_divider_summary_known_answer():
    delays = [40 * PS, 41 * PS, 36 * PS, 37 * PS, 38 * PS, 50 * PS]
    result = summary([11, 13, 13, 13, 13, 13], delays)
    assert result["good"] and result["start_cycles"] == 1
    assert result["counted"] == [13, 13, 13]
    assert result["period_ratio"] == pytest.approx(13.0)
    assert result["power_uw"] == pytest.approx(7.0)
    assert result["delay_ps"] == pytest.approx(37.0)
    assert result["delay_spread_ps"] == pytest.approx(2.0)


def test_divider_summary_finds_late_and_early_misses():
    late = summary([13, 13, 13, 12, 13, 13])
    assert not late["good"] and late["start_cycles"] == 4
    early = summary([12, 13, 13, 13, 13, 13])
    assert early["good"] and early["start_cycles"] == 1
    short = summary([13, 13, 13])
    assert not short["good"] and "delay_ps" not in short


def test_divider_summary_refuses_a_counted_edge_without_delay():
    with pytest.raises(MeasureError):
        summary([13] * 6, [37 * PS, 37 * PS, 37 * PS, np.nan, 37 * PS, 37 * PS])


def test_divider_main_fails_on_a_missing_measure(monkeypatch, capsys):
    def broken(*args, **kwargs):
        raise MeasureError("fb has fewer than two rising edges")
    monkeypatch.setattr(divider, "run_case", broken)
    assert divider.main(["--corner", "tt", "--ratio", "13", "--frequency", "4"]) == 1
    assert "divider.failures = 1" in capsys.readouterr().out


# PFD and lock sampler

def pfd_waves(skew=(0.0, 0.0, 0.0, 0.0), dip_cycle=5, drop_ref=None):
    """Ideal PFD and sampler waves for ERRORS_PS, with upb and dnb edges late by `skew`."""
    count = len(pfd.ERRORS_PS)
    time = np.arange(0.0, pfd.FIRST_EDGE + (count - 0.5) * pfd.PERIOD, 1 * PS)
    edges = {name: [] for name in pfd.SAVED}
    ok = []
    for cycle, nominal in enumerate(pfd.ERRORS_PS):
        ref = pfd.FIRST_EDGE + cycle * pfd.PERIOD
        fb = ref + nominal * PS
        reset = max(ref, fb) + 50 * PS
        if cycle != drop_ref:
            edges["ref"] += clock([ref], pfd.PERIOD / 2)
        edges["fb"] += clock([fb], pfd.PERIOD / 2)
        edges["up"] += [(ref + 10 * PS, 1.0), (reset, 0.0)]
        edges["dn"] += [(fb + 10 * PS, 1.0), (reset, 0.0)]
        edges["upb"] += [(ref + 10 * PS + skew[0], 0.0), (reset + skew[1], 1.0)]
        edges["dnb"] += [(fb + 10 * PS + skew[2], 0.0), (reset + skew[3], 1.0)]
        edges["xs.ref_late"] += clock([ref + 240 * PS], pfd.PERIOD / 2)
        edges["xs.fb_late"] += clock([fb + 236 * PS], pfd.PERIOD / 2)
        if abs(nominal) >= 300:
            ok += [(max(ref, fb) + 300 * PS, 0.0), (ref + pfd.PERIOD + 300 * PS, 1.0)]
        if cycle == dip_cycle:
            ok += [(ref + 1e-9, 0.9), (ref + 1e-9 + 20 * PS, 1.0)]
    starts = {"upb": 1.0, "dnb": 1.0, "phase_ok": 1.0}
    edges["phase_ok"] = ok
    return time, [logic(time, edges[name], starts.get(name, 0.0)) for name in pfd.SAVED]


def test_pfd_rows_known_answer():
    rows, input_edge = pfd.analyse(*pfd_waves(), VDD)
    assert len(rows) == len(pfd.ERRORS_PS) - 1
    # 20 to 80 % of a 10 ps linear ramp
    assert input_edge == pytest.approx(6 * PS, abs=0.01 * PS)
    for row, nominal in zip(rows, pfd.ERRORS_PS[1:]):
        assert row["error"] == pytest.approx(nominal * PS, abs=0.01 * PS)
        assert row["up"] - row["dn"] == pytest.approx(nominal * PS, abs=0.01 * PS)
        assert min(row["up"], row["dn"]) == pytest.approx(40 * PS, abs=0.01 * PS)
        assert row["delays"] == pytest.approx((240 * PS, 236 * PS), abs=0.01 * PS)
        assert row["ok"] == (abs(nominal) < 300)
    assert rows[4]["ok_min"] == pytest.approx(0.9 * VDD, abs=1e-3)
    assert rows[3]["ok_min"] == pytest.approx(VDD, abs=1e-3)


def test_pfd_skew_is_the_worst_of_either_output_pair():
    for skew in ((2 * PS, 0.0, 0.0, -3 * PS), (-3 * PS, 0.0, 0.0, 2 * PS), (0.0, 3 * PS, 1 * PS, 0.0)):
        rows, _ = pfd.analyse(*pfd_waves(skew), VDD)
        assert max(r["skew"] for r in rows) == pytest.approx(3 * PS, abs=0.01 * PS)
        assert min(r["skew"] for r in rows) == pytest.approx(3 * PS, abs=0.01 * PS)


def test_pfd_analyse_refuses_a_missing_edge():
    with pytest.raises(MeasureError):
        pfd.analyse(*pfd_waves(drop_ref=6), VDD)
    time, waves = pfd_waves()
    with pytest.raises(MeasureError):
        pfd.analyse(time, waves[:2] + [np.zeros_like(time)] + waves[3:], VDD)


def test_pfd_analyse_refuses_a_record_that_stops_early():
    time, waves = pfd_waves()
    keep = time < pfd.FIRST_EDGE + (len(pfd.ERRORS_PS) - 1) * pfd.PERIOD + 0.5e-9
    with pytest.raises(MeasureError):
        pfd.analyse(time[keep], [wave[keep] for wave in waves], VDD)


def test_pfd_only_edge_and_pulse():
    edges = np.array([1.0, 2.0, 2.5, 4.0]) * 1e-9
    assert pfd.only_edge(edges, 0.5e-9, 1.5e-9, "x") == 1.0e-9
    with pytest.raises(MeasureError):
        pfd.only_edge(edges, 1.9e-9, 3e-9, "x")
    with pytest.raises(MeasureError):
        pfd.only_edge(edges, 3e-9, 3.5e-9, "x")
    time = np.arange(0.0, 4e-9, 1 * PS)
    wave = logic(time, [(1e-9, 1.0), (1.04e-9, 0.0), (3e-9, 1.0), (3.5e-9, 0.0)])
    assert pfd.pulse(time, wave, VDD / 2, 0.5e-9, 2e-9) == pytest.approx((1e-9, 1.04e-9), abs=0.01 * PS)
    with pytest.raises(MeasureError):
        pfd.pulse(time, wave, VDD / 2, 2.5e-9, 3.2e-9)
    with pytest.raises(MeasureError):
        pfd.pulse(time, wave, VDD / 2, 0.5e-9, 3.2e-9)


def pfd_row(nominal, error, up, dn, skew=1 * PS, delays=(240 * PS, 236 * PS), ok=True, ok_min=VDD):
    return {"nominal": nominal, "error": error, "up": up, "dn": dn, "skew": skew,
            "delays": delays, "ok": ok, "ok_min": ok_min}


def pfd_rows(gain=0.97, offset=2 * PS):
    rows = []
    for nominal in pfd.ERRORS_PS[1:]:
        error = nominal * PS
        wide = abs(nominal) >= 300
        up = 40 * PS + max(gain * error + offset, 0.0)
        dn = 40 * PS + max(-(gain * error + offset), 0.0)
        rows.append(pfd_row(error, error, up, dn, ok=not wide, ok_min=0.0 if wide else VDD))
    return rows


def test_pfd_figures_known_answer():
    values = pfd.figures(pfd_rows(), 15 * PS, VDD, -5e-6)
    assert values["gain"] == pytest.approx(0.97)
    assert values["offset_ps"] == pytest.approx(2.0)
    assert values["input_edge_ps"] == pytest.approx(15.0)
    assert values["power_uw"] == pytest.approx(3.5)
    assert values["phase_ok_high_cycles"] == values["phase_ok_high_expected"] == 19
    assert values["phase_ok_low_cycles"] == values["phase_ok_low_expected"] == 2
    assert values["phase_ok_dip_pct"] == pytest.approx(0.0)
    assert values["reset_width_min_ps"] == pytest.approx(40.0)
    assert values["reset_width_max_ps"] == pytest.approx(42.0)
    assert pfd.failures(values) == []


def test_pfd_figures_pick_worsts_in_either_order():
    rows = pfd_rows(1.0, 0.0)
    zero = [i for i, r in enumerate(rows) if r["nominal"] == 0]
    rows[zero[0]].update(up=38 * PS, dn=41 * PS, skew=4 * PS, delays=(251 * PS, 229 * PS))
    rows[zero[1]].update(up=43 * PS, dn=36 * PS)
    rows[3]["ok_min"] = 0.63
    for order in (rows, rows[::-1]):
        values = pfd.figures(order, 15 * PS, VDD, -5e-6)
        assert values["reset_width_min_ps"] == pytest.approx(36.0)
        assert values["reset_width_max_ps"] == pytest.approx(43.0)
        assert values["output_skew_max_ps"] == pytest.approx(4.0)
        assert values["sampler_delay_min_ps"] == pytest.approx(229.0)
        assert values["sampler_delay_max_ps"] == pytest.approx(251.0)
        assert values["phase_ok_dip_pct"] == pytest.approx(10.0)


def test_pfd_dip_is_not_read_in_or_after_a_wide_cycle():
    rows = pfd_rows()
    wide = [i for i, r in enumerate(rows) if abs(r["nominal"]) >= 299.5e-12]
    for i in wide:
        rows[i + 1]["ok_min"] = 0.2
    assert pfd.figures(rows, 15 * PS, VDD, -5e-6)["phase_ok_dip_pct"] == pytest.approx(0.0)


def test_pfd_failures_see_each_limit():
    values = pfd.figures(pfd_rows(), 15 * PS, VDD, -5e-6)
    assert len(pfd.failures({**values, "reset_width_min_ps": 29.0})) == 1
    assert len(pfd.failures({**values, "reset_width_max_ps": 51.0})) == 1
    assert len(pfd.failures({**values, "gain": 0.9})) == 1
    assert len(pfd.failures({**values, "small_error_gain": 1.3})) == 1
    assert len(pfd.failures({**values, "phase_ok_low_cycles": 1})) == 1
    assert len(pfd.failures({**values, "phase_ok_dip_pct": 12.0})) == 1


def test_pfd_figures_refuse_rows_without_a_zero_error():
    rows = [r for r in pfd_rows() if r["nominal"] != 0]
    with pytest.raises(MeasureError):
        pfd.figures(rows, 15 * PS, VDD, -5e-6)


def test_pfd_main_fails_on_a_missing_measure(monkeypatch):
    def broken(*args):
        raise SimulationError("measures missing from the log: supply_current")
    monkeypatch.setattr(pfd, "run_corner", broken)
    assert pfd.main(["--corner", "tt"]) == 1


# quadrature buffer

def buffer_waves(rise_delay, fall_delay, period=250 * PS, cycles=6, drop=None):
    time = np.arange(0.0, cycles * period, 0.5 * PS)
    in_rises = 20 * PS + np.arange(cycles) * period
    source = logic(time, clock(in_rises, period / 2), ramp=15 * PS)
    # out rises after the input falls and falls after it rises
    out = [(t + period / 2 + rise_delay, 1.0) for t in in_rises]
    out += [(t + fall_delay, 0.0) for k, t in enumerate(in_rises) if k != drop]
    return time, source, logic(time, out, start=1.0, ramp=15 * PS)


def test_edge_delays_known_answer_and_swap():
    time, source, output = buffer_waves(36 * PS, 37 * PS)
    assert qbuf.edge_delays(time, source, output, VDD / 2, 3 * 250 * PS) == pytest.approx(
        [36 * PS, 37 * PS], abs=0.01 * PS)
    time, source, output = buffer_waves(37 * PS, 36 * PS)
    assert qbuf.edge_delays(time, source, output, VDD / 2, 3 * 250 * PS) == pytest.approx(
        [37 * PS, 36 * PS], abs=0.01 * PS)


def test_edge_delays_refuse_missing_edges():
    time, source, output = buffer_waves(36 * PS, 37 * PS, drop=4)
    with pytest.raises(MeasureError):
        qbuf.edge_delays(time, source, output, VDD / 2, 3 * 250 * PS)
    with pytest.raises(MeasureError):
        qbuf.edge_delays(time, source, np.zeros_like(time), VDD / 2, 3 * 250 * PS)
    with pytest.raises(MeasureError):
        qbuf.edge_delays(time, source, output, VDD / 2, 6 * 250 * PS)


def trim(step=0.07 * PS, duty_step=7 * PS):
    rise = {(c, qbuf.DUTY_MID): 30 * PS + c * step for c in range(256)}
    rise.update({(qbuf.DELAY_MID, d): rise[(qbuf.DELAY_MID, qbuf.DUTY_MID)] for d in range(8)})
    fall = {(qbuf.DELAY_MID, d): 36 * PS + d * duty_step for d in range(8)}
    return rise, fall


def test_trim_failures_pass_and_catch_each_carry_and_sign():
    assert qbuf.failures("3ghz", *trim()) == []
    for code, shift in ((128, 0.2 * PS), (64, 0.2 * PS), (8, 0.2 * PS), (1, -0.1 * PS)):
        rise, fall = trim()
        for c in range(code, 256):
            rise[(c, qbuf.DUTY_MID)] += shift
        assert len(qbuf.failures("3ghz", rise, fall)) == 1
    assert len(qbuf.failures("3ghz", *trim(step=-0.07 * PS))) == 1
    assert len(qbuf.failures("3ghz", *trim(duty_step=-0.5 * PS))) == 1
    rise, fall = trim()
    fall[(qbuf.DELAY_MID, 5)] = fall[(qbuf.DELAY_MID, 4)]
    assert len(qbuf.failures("3ghz", rise, fall)) == 1


def test_trim_failures_catch_a_duty_step_over_twice_another():
    rise, fall = trim()
    for d in range(4, 8):
        fall[(qbuf.DELAY_MID, d)] += 7.5 * PS
    assert qbuf.failures("4ghz", rise, fall) == ["4ghz: duty steps differ by more than 2 times"]
    rise, fall = trim()
    for d in range(4, 8):
        fall[(qbuf.DELAY_MID, d)] += 6.5 * PS
    assert qbuf.failures("4ghz", rise, fall) == []


def test_finish_exits_non_zero_on_failures_or_errors(capsys):
    with pytest.raises(SystemExit) as leaving:
        qbuf.finish("qbuf_char", lambda: [])
    assert leaving.value.code == 0
    with pytest.raises(SystemExit) as leaving:
        qbuf.finish("qbuf_char", lambda: ["3ghz: duty trim is not monotonic"])
    assert leaving.value.code == 1
    assert "qbuf_char: failed: 3ghz: duty trim is not monotonic" in capsys.readouterr().err

    def missing():
        raise SimulationError("measures missing from the log: supply_current")
    for main in (missing, lambda: qbuf.edge_delays([0.0, 1.0], [0.0, 0.0], [0.0], 0.35, 0.0)):
        with pytest.raises(SystemExit) as leaving:
            qbuf.finish("qbuf_char", main)
        assert leaving.value.code == 1


# quadrature detector

def test_spacings_follow_the_mode_table():
    assert qdet.spacings("10", 2.0, 0) == (182.0, 178.0)
    assert qdet.spacings("00", 2.0, 0) == (92.0, 88.0)
    assert qdet.spacings("01", -2.0, 1) == (92.0, 88.0)
    first, second = qdet.averages(0.7, *qdet.spacings("00", 0.0, 0))
    assert first == pytest.approx(0.525) and second == pytest.approx(0.525)
    assert sorted(move for move, _, _ in qdet.MODES.values()) == [90, 180, 270]


def test_gain_and_offset_known_answer_both_signs():
    for gain in (3.9e-3, -3.9e-3):
        low, high = gain * (-2.0 - 0.44), gain * (2.0 - 0.44)
        found, offset = qdet.gain_and_offset(low, high)
        assert found == pytest.approx(gain)
        assert offset == pytest.approx(0.44)
    with pytest.raises(MeasureError):
        qdet.gain_and_offset(0.01, 0.01)
    with pytest.raises(MeasureError):
        qdet.gain_and_offset(np.nan, 0.01)


def test_duty_gain_and_offset_known_answer():
    gain, offset = 14e-3, 0.3
    low = (48.1, gain * (48.1 - 50.0 - offset))
    high = (51.9, gain * (51.9 - 50.0 - offset))
    found, found_offset = qdet.duty_gain_and_offset(low, high)
    assert found == pytest.approx(gain)
    assert found_offset == pytest.approx(offset)
    with pytest.raises(MeasureError):
        qdet.duty_gain_and_offset((48.0, 0.03), (52.0, -0.03))
    with pytest.raises(MeasureError):
        qdet.duty_gain_and_offset((48.0, 0.01), (52.0, 0.01))


def test_duty_select_reaches_each_clock_once():
    assert sorted(qdet.DUTY_CLOCKS) == list(qdet.PHASES)
    assert sorted(qdet.DUTY_CLOCKS.values()) == [(0, 0), (0, 1), (1, 0), (1, 1)]
    assert qdet.DUTY_CLOCKS[90] == (1, 0)


def test_expected_decision_follows_error_sign_and_swap():
    assert qdet.expected_decision(2.0, +1, 0) == 1
    assert qdet.expected_decision(-2.0, +1, 0) == 0
    assert qdet.expected_decision(2.0, -1, 0) == 0
    assert qdet.expected_decision(2.0, +1, 1) == 0
    assert qdet.expected_decision(-2.0, -1, 1) == 0


def test_monotonic_either_direction():
    assert qdet.monotonic([-72.6, -1.4, 3.2, 74.4])
    assert qdet.monotonic([74.4, 3.2, -1.4, -72.6])
    assert not qdet.monotonic([-72.6, 3.2, -1.4, 74.4])
    assert not qdet.monotonic([-1.4, -1.4, 3.2])


def fake_comparator(monkeypatch, trip, attenuation=0.9, inverted=False):
    def decision(corner, code, difference, name):
        return attenuation * difference, (difference > trip) != inverted
    monkeypatch.setattr(qdet, "offset_decision", decision)


def test_trip_point_reads_the_seen_difference_either_polarity(monkeypatch):
    for trip, inverted in ((0.0132, False), (-0.051, True)):
        fake_comparator(monkeypatch, trip, inverted=inverted)
        assert qdet.trip_point("tt", 16) == pytest.approx(0.9 * trip, abs=1e-3)


def test_trip_point_refuses_a_comparator_that_never_flips(monkeypatch):
    fake_comparator(monkeypatch, 0.2)
    with pytest.raises(MeasureError):
        qdet.trip_point("tt", 16)



# hold switch

NS = 1e-9


def test_settle_figures_known_answer():
    # vctrl decays onto the held value with 20 ns from 100 mV, C1 is 50 mV off throughout
    time = np.arange(0.0, 300 * NS, 0.01 * NS)
    held = 0.325
    vctrl = held + 0.1 * np.exp(-time / (20 * NS))
    result = hold.settle_figures(time, vctrl, np.full_like(time, held + 0.05), held, edge=0.0)
    assert result["settle_mv"] == pytest.approx(100 * np.exp(-144 / 20), rel=1e-6)
    assert result["c1_mv"] == pytest.approx(50.0)
    expected = 100 * 20 * (np.exp(-144 / 20) - np.exp(-272 / 20)) / 128
    assert result["count_mv"] == pytest.approx(expected, rel=1e-4)


def test_settle_figures_refuse_a_run_short_of_the_count():
    time = np.arange(0.0, 200 * NS, 0.1 * NS)
    with pytest.raises(MeasureError):
        hold.settle_figures(time, np.zeros_like(time), np.zeros_like(time), 0.0, edge=0.0)


def test_release_figures_known_answer_both_signs():
    time = np.arange(0.0, 50 * NS, 0.01 * NS)
    for sign in (+1, -1):
        after = time > 5 * NS
        kick = np.where(after, sign * 0.008 * np.exp(-(time - 5 * NS) / (2 * NS)), 0.0)
        vctrl = 0.3 + kick + np.where(after, sign * 0.0005, 0.0)
        result = hold.release_figures(time, vctrl, release=5 * NS)
        assert result["release_step_mv"] == pytest.approx(sign * 0.5, abs=1e-6)
        assert result["release_peak_mv"] == pytest.approx(sign * 8.5, abs=0.05)


def test_release_figures_refuse_a_run_that_ends_early():
    time = np.arange(0.0, 20 * NS, 0.01 * NS)
    with pytest.raises(MeasureError):
        hold.release_figures(time, np.full_like(time, 0.3), release=5 * NS)


def hold_case(settle_low=-1.0, settle_high=1.5, held=0.31, cleared=0.1):
    return {"held_v": held, "settle_from_low_mv": settle_low, "settle_from_high_mv": settle_high,
            "cleared_up_dn_max_pct": cleared}


def test_hold_failures():
    assert hold.failures(hold_case()) == []
    assert len(hold.failures(hold_case(settle_low=-2.1))) == 1
    assert len(hold.failures(hold_case(settle_high=2.1))) == 1
    assert len(hold.failures(hold_case(held=0.46))) == 1
    assert len(hold.failures(hold_case(held=0.19))) == 1
    assert len(hold.failures(hold_case(cleared=10.5))) == 1


def test_hold_main_prints_figures_and_fails(monkeypatch, capsys):
    monkeypatch.setattr(hold, "characterise", lambda corner: hold_case())
    assert hold.main(["--corner", "tt"]) == 0
    assert "tt.settle_from_high_mv = 1.5\n" in capsys.readouterr().out
    monkeypatch.setattr(hold, "characterise", lambda corner: hold_case(settle_high=2.5))
    assert hold.main(["--corner", "tt"]) == 1

    def missing(corner):
        raise SimulationError("measures missing from the log: held_v")
    monkeypatch.setattr(hold, "characterise", missing)
    assert hold.main(["--corner", "tt"]) == 1


pump_check = script("pump_check")


def pump_figures(errors):
    figures = {}
    for code, error in zip(pump_check.CODES, errors):
        current = pump_check.design_current(code) * (1 + error / 100)
        figures[f"c{code}.icp_ua"] = current * 1e6
        figures[f"c{code}.error_pct"] = error
    return figures


def test_pump_design_currents_follow_the_band_code():
    assert pump_check.design_current(0) == pytest.approx(70e-6)
    assert pump_check.design_current(15) == pytest.approx(145e-6)


@pytest.mark.parametrize("errors, flagged", [
    ((-0.6, -0.7, -0.9), []),
    ((9.0, -9.0, 0.0), []),
    ((11.0, 0.0, -11.0), [0, 15]),
    ((0.0, -65.2, 0.0), [7]),
])
def test_pump_off_design_flags_only_codes_past_the_tolerance(errors, flagged):
    texts = pump_check.off_design("tt", pump_figures(errors))
    assert [int(re.search(r"code (\d+)", text).group(1)) for text in texts] == flagged
    assert all(text.startswith("pump current off its design value") for text in texts)
