"""Known answers for the loop bench's own measurements and deck helpers."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from cinchquad import ipdeck, openloop, tworun
from cinchquad.measure import MeasureError
from cinchquad.spice import SimulationError

BENCHES = Path(__file__).resolve().parent.parent / "benches"


def load(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


loop = load("loop")
F_REF = 250e6


def ripple(amplitude, start=0.0, cycles=40, offset=0.33, phase=0.3):
    t = np.linspace(start, start + cycles / F_REF, cycles * 500)
    return t, offset + amplitude * np.cos(2 * np.pi * F_REF * t + phase)


def test_spur_of_a_known_ripple():
    # 1 mV at 250 MHz into 5 GHz/V: beta = 0.02, spur 20 log(0.01) = -40 dBc
    t, v = ripple(1e-3)
    assert loop.ref_spur_dbc(t, v, 0.0, 5e9) == pytest.approx(-40.0, abs=0.05)


def test_spur_follows_amplitude_and_gain():
    t, v = ripple(2e-3)
    assert loop.ref_spur_dbc(t, v, 0.0, 5e9) == pytest.approx(-40.0 + 20 * np.log10(2), abs=0.05)
    assert loop.ref_spur_dbc(t, v, 0.0, 2.5e9) == pytest.approx(-40.0, abs=0.05)


def test_spur_ignores_dc_and_other_tones():
    t = np.linspace(0, 40 / F_REF, 20000)
    v = 0.33 + 1e-3 * np.cos(2 * np.pi * 2 * F_REF * t)
    assert loop.ref_spur_dbc(t, v, 0.0, 5e9) < -100


def test_spur_needs_a_window():
    t, v = ripple(1e-3)
    with pytest.raises(ValueError):
        loop.ref_spur_dbc(t, v, t[-1], 5e9)


def test_reference_pwl_edges_and_levels():
    points = ipdeck.reference_pwl([1e-9, 5e-9], 0.7)
    times = [p[0] for p in points]
    assert times == sorted(times)
    rising = [t for (t, v), (t2, v2) in zip(points, points[1:]) if v == 0 and v2 == 0.7]
    falling = [t for (t, v), (t2, v2) in zip(points, points[1:]) if v == 0.7 and v2 == 0]
    assert np.allclose(rising, [1e-9 - 7.5e-12, 5e-9 - 7.5e-12])
    assert np.allclose(falling, [3e-9 - 7.5e-12, 7e-9 - 7.5e-12])


@pytest.mark.parametrize("edges", [[], [0.0], [1e-9, 2.5e-9], [3e-9, 1e-9]])
def test_reference_pwl_refuses_impossible_edges(edges):
    with pytest.raises(ValueError):
        ipdeck.reference_pwl(edges, 0.7)


def fb_train(period=4e-9, first=0.5e-9, stop=24e-9):
    return np.arange(first, stop, period)


def test_reference_follows_fb_then_steps():
    fb = fb_train()
    edges, release, step = openloop.reference_edges(fb, 60e-12, 60e-9)
    before = [e for e in edges if e < release]
    after = [e for e in edges if e > release]
    inside = fb[(fb > 2e-9) & (fb < openloop.TIMING_STOP - 5e-9)]
    assert np.allclose(before, inside + openloop.BEHIND)
    assert step == pytest.approx(inside[-1] + 4e-9 - 60e-12)
    assert after[0] == pytest.approx(step)
    assert np.allclose(np.diff(after), 4e-9)
    assert before[-1] < release < step


def test_reference_step_sign():
    fb = fb_train()
    _, _, late = openloop.reference_edges(fb, -60e-12, 60e-9)
    _, _, early = openloop.reference_edges(fb, 60e-12, 60e-9)
    assert late - early == pytest.approx(120e-12)


def test_reference_refuses_a_wrong_fb_period():
    with pytest.raises(SimulationError):
        openloop.reference_edges(fb_train(period=4.1e-9), 60e-12, 60e-9)
    with pytest.raises(SimulationError):
        openloop.reference_edges(np.array([1e-9]), 60e-12, 60e-9)


def test_code_bits_lsb_first_and_bounded():
    assert ipdeck.bits(1, 4) == ["vdd", "0", "0", "0"]
    assert ipdeck.bits(8, 4) == ["0", "0", "0", "vdd"]
    assert ipdeck.bits(4, 3) == ["0", "0", "vdd"]
    with pytest.raises(ValueError):
        ipdeck.bits(16, 4)
    with pytest.raises(ValueError):
        ipdeck.bits(-1, 4)


def top_ports(top):
    text = Path(__file__).resolve().parent.parent.joinpath(f"spice/{top}.sp").read_text()
    header = []
    for line in text.splitlines():
        if line.startswith(f".subckt {top} "):
            header = line.split()[2:]
        elif header and line.startswith("+ ") and not line.startswith("+ vdd vss pll"):
            header += line[2:].split()
        elif header:
            break
    return header


@pytest.mark.parametrize("top", ["cinch_quad", "pll"])
def test_dut_line_matches_the_top_ports(top):
    assert len(ipdeck.dut_line(3, 4, top).split()) - 2 == len(top_ports(top))


@pytest.mark.parametrize("top", ["cinch_quad", "pll"])
def test_dut_line_ties_hold_and_pd_low(top):
    ports = top_ports(top)
    nodes = dict(zip(ports, ipdeck.dut_line(3, 4, top).split()[1:-1]))
    assert nodes["hold"] == "0"
    assert nodes["pd"] == "0"
    assert nodes["vctrl"] == "vctrl"
    assert nodes["vdd"] == "vdd"


def test_dut_line_leaves_the_detector_idle():
    nodes = dict(zip(top_ports("cinch_quad"), ipdeck.dut_line(3, 4).split()[1:-1]))
    for port in ("sel0", "sel1", "duty0", "duty1", "short", "swap", "det_en"):
        assert nodes[port] == "0"


def test_dut_line_refuses_an_unknown_top():
    with pytest.raises(ValueError):
        ipdeck.dut_line(3, 4, "nokit_top")


# two-run method: divider delay and the behavioural VCO's table

def test_fb_delay_from_the_last_clk0_edge():
    clk0 = np.arange(0.0, 30e-9, 250e-12)
    fb = np.arange(1e-9, 30e-9, 4e-9) + 140e-12
    assert openloop.fb_delay(clk0, fb) == pytest.approx(140e-12)
    # edges before LEAD are left out
    early = np.concatenate([[2e-9 + 30e-12], fb])
    assert openloop.fb_delay(clk0, early) == pytest.approx(140e-12)


def test_fb_delay_refuses_missing_edges():
    with pytest.raises(MeasureError):
        openloop.fb_delay(np.arange(0.0, 30e-9, 250e-12), np.array([1e-9, 5e-9]))
    with pytest.raises(MeasureError):
        openloop.fb_delay(np.array([]), np.arange(11e-9, 30e-9, 4e-9))


def preset_point(**changes):
    point = {"band": 2, "ndiv": 16, "vctrl": 0.33, "kvco_hz_per_v": 6.9e9,
             "curvature_hz_per_v2": 1.3e10, "free_frequency_hz": 4.0004e9,
             "fb_delay_s": 150e-12}
    point.update(changes)
    return point


def test_vco_table_passes_through_the_preset():
    voltages, frequencies = tworun.vco_table(preset_point())
    assert 0.33 in voltages
    assert frequencies[list(voltages).index(0.33)] == pytest.approx(4.0004e9)
    assert voltages[0] == pytest.approx(openloop.WINDOW_LOW)
    assert voltages[-1] == pytest.approx(openloop.WINDOW_HIGH)
    slope = np.gradient(frequencies, voltages)[list(voltages).index(0.33)]
    assert slope == pytest.approx(6.9e9, rel=0.05)


def test_vco_table_refuses_a_falling_band():
    with pytest.raises(SimulationError):
        tworun.vco_table(preset_point(curvature_hz_per_v2=1e11))
    with pytest.raises(SimulationError):
        tworun.vco_table(preset_point(kvco_hz_per_v=-6.9e9, curvature_hz_per_v2=0.0))


def test_settling_deck_holds_the_preset_and_releases_it():
    text = tworun.settling_deck(preset_point(), "settling", 100e-9, ref_edges=[5e-9, 9e-9],
                                release=6e-9, data_file="s.dat", saves=("v(fb)",))
    assert "Rpreset preset vctrl 1" in text
    assert "alter rpreset = 1e+12" in text
    assert "div_factor=16" in text
    assert "xpump up upb dn dnb 0 vdd 0 0 iref 0 vctrl vdd 0 cp" in text
    with pytest.raises(SimulationError):
        tworun.settling_deck(preset_point(fb_delay_s=5e-12), "settling", 100e-9)


def test_every_net_of_the_ip_deck_is_loaded():
    text = ipdeck.ip_deck("t", 2, 4, 10e-9, vctrl=0.33, top="cinch_quad")
    for net in ("phase_ok", "det_out", "clk0_next", "clk270_next"):
        assert f"Cpin_{net} {net} 0 {{0.5f*cscale}}" in text
    # fb's edge sets the detector's offset and fb already drives gates
    assert "Cpin_fb" not in text and "Cwire_fb" not in text
    assert "Cpin_det_out" not in ipdeck.ip_deck("t", 2, 4, 10e-9, top="pll")


def test_start_state_holds_supply_and_bias():
    bias = {"vnb": 0.32, "vpb": 0.37, "xbias.nbias": 0.31}
    state = ipdeck.start_state(0.33, "cinch_quad", bias)
    assert state["vdd"] == state["vbench"] == 0.7
    assert state["xdut.xpll.xring.vnb"] == 0.32
    assert state["xdut.xpll.xring.xbias.nbias"] == 0.31
    assert state["vctrl"] == 0.33
    assert "xdut.xring.vnb" not in ipdeck.start_state(0.33, "pll")


def test_ring_deck_starts_from_the_bias_and_loads_the_spare_taps():
    text = ipdeck.ring_deck("t", 2, 0.33, 8e-9, "r.dat", bias={"vnb": 0.32, "vpb": 0.37})
    assert "v(vdd)=0.7" in text and "v(xring.vnb)=0.32" in text and "v(xring.vpb)=0.37" in text
    for net in ("tap3", "tap5", "tap7"):
        assert f"Cwire_{net} {net} 0" in text


def test_bias_state_reads_the_operating_point(monkeypatch, tmp_path):
    log = "vnb = 3.235e-01\nvpb = 3.753e-01\nxbias.nbias = 3.07e-01\nvforce#branch = 0\n"
    monkeypatch.setattr(ipdeck.spice, "run", lambda deck, directory, name: log)
    assert ipdeck.bias_state(tmp_path, 0.36) == {"vnb": 0.3235, "vpb": 0.3753, "xbias.nbias": 0.307}


def test_bias_state_refuses_a_log_without_the_bias(monkeypatch, tmp_path):
    monkeypatch.setattr(ipdeck.spice, "run", lambda deck, directory, name: "no operating point\n")
    with pytest.raises(SimulationError):
        ipdeck.bias_state(tmp_path, 0.36)


def test_settling_deck_starts_with_the_supply_and_loads_its_nets():
    text = tworun.settling_deck(preset_point(), "settling", 100e-9)
    assert "v(vdd)=0.7" in text and "v(vbench)=0.7" in text
    assert "Cpin_phase_ok phase_ok 0" in text and "Cpin_fb" not in text


# open-loop windows in cycles

def clock(frequency, stop, step=1e-12):
    time = np.arange(0.0, stop + step, step)
    return time, 0.35 + 0.3 * np.sin(2 * np.pi * frequency * time)


def fake_open_loop(monkeypatch, frequency, stops):
    def run(deck, directory, name):
        stops.append(openloop.spice.tran_stop(deck))
        return ""

    def read(path, count, stop):
        time, clk0 = clock(frequency, stop)
        return time, [clk0]

    monkeypatch.setattr(openloop.ipdeck, "bias_state", lambda directory, vctrl, name: {})
    monkeypatch.setattr(openloop.spice, "run", run)
    monkeypatch.setattr(openloop.spice, "read_wrdata", read)


def test_free_frequency_keeps_a_window_that_holds_its_cycles(monkeypatch, tmp_path):
    stops = []
    fake_open_loop(monkeypatch, 3.1e9, stops)
    assert openloop.free_frequency(tmp_path, 8, 0.325, "search8") == pytest.approx(3.1e9, rel=1e-4)
    assert stops == [pytest.approx(openloop.LEAD + openloop.WINDOW)]


def test_free_frequency_stretches_the_window_of_a_slow_band(monkeypatch, tmp_path):
    # 1.6 GHz gives three or four rising edges in 2 ns
    stops = []
    fake_open_loop(monkeypatch, 1.6e9, stops)
    assert openloop.free_frequency(tmp_path, 15, 0.2, "curve_low") == pytest.approx(1.6e9, rel=1e-4)
    assert len(stops) == 2
    assert stops[1] == pytest.approx(openloop.LEAD + (openloop.WINDOW_CYCLES + 2) / 1.6e9, rel=1e-3)


def test_ring_preset_names_the_target_and_corner_it_misses(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "ff_cold_slow_rc")
    # every band below 4 GHz: band 0 spans 3.46 to 3.86 GHz
    monkeypatch.setattr(openloop, "free_frequency",
                        lambda directory, band, vctrl, name, window=openloop.WINDOW:
                        3.66e9 - 0.1e9 * band + 1.6e9 * (vctrl - 0.325))
    monkeypatch.setattr(openloop.blocks, "held_vctrl", lambda directory: 0.325)
    with pytest.raises(SimulationError, match="no band reaches 4.000 GHz at ff_cold_slow_rc"):
        openloop.ring_preset(Path("."), 4.0e9)


def test_search_trials_cover_the_next_steps():
    assert openloop.search_trials(0, [8]) == [8]
    assert openloop.search_trials(0, [8, 4]) == [8, 4, 12]
    assert openloop.search_trials(4, [2, 1]) == [6, 5, 7]


def test_in_parallel_keeps_the_order_of_the_calls():
    calls = [lambda k=k: k * k for k in range(5)]
    assert openloop.in_parallel(calls, 3) == [0, 1, 4, 9, 16]
    assert openloop.in_parallel(calls, 1) == [0, 1, 4, 9, 16]


@pytest.mark.parametrize("target", [2.9e9, 3.0e9, 3.6e9, 4.1e9, 4.6e9])
def test_ring_preset_in_parallel_chooses_as_one_at_a_time(monkeypatch, target):
    def band_curve(band, vctrl):
        return 5.0e9 - 0.21e9 * band + 8e9 * (vctrl - 0.325)

    chosen = {}
    for workers in (1, 3):
        names = []

        def fake(directory, band, vctrl, name, window=openloop.WINDOW):
            names.append(name)
            return band_curve(band, vctrl)

        monkeypatch.setattr(openloop, "free_frequency", fake)
        monkeypatch.setattr(openloop.blocks, "held_vctrl", lambda directory: 0.325)
        chosen[workers] = openloop.ring_preset(Path("."), target, workers=workers), names
    (one, one_names), (three, three_names) = chosen[1], chosen[3]
    assert three["band"] == one["band"]
    assert three["vctrl"] == one["vctrl"]
    assert set(one_names) <= set(three_names)
    assert len(three_names) == len(set(three_names))
