"""The model bench on stand-in blocks and a stand-in loop model."""

import importlib.util
import json
import math
import sys
import types
from pathlib import Path

import pytest

from cinchquad import blocks, noise
from cinchquad import model as real_model
from cinchquad.measure import MeasureError

BENCHES = Path(__file__).resolve().parent.parent / "benches"


def load():
    spec = importlib.util.spec_from_file_location("model_bench", BENCHES / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


model_bench = load()


def ring(code, vctrl):
    """Stand-in ring: 6 % a code, 1.6 times vctrl's relative change around mid-window."""
    return 5.2e9 / 1.06 ** code * (1 + 1.6 * (vctrl - 0.325))


# white ring phase noise of -90 dBc/Hz at 1 MHz, and 1 pA/rtHz of pump noise
RING_WHITE = 2 * 10 ** (-9.0) * (2 * math.pi * 1e6) ** 2
PUMP_WHITE = 1e-24


LOOPS = []


def crossover(p):
    """Stand-in: the classic type-II crossover estimate and a margin that falls with N."""
    LOOPS.append(p)
    return p.icp * p.r * p.kvco / (2 * math.pi * p.ndiv), 70.0 - p.ndiv


def lag(vctrl):
    """Stand-in control lag: 0.6 ns at the window's top, 0.2 ns more a 0.1 V below it."""
    return 0.6e-9 + 2e-9 * (0.45 - vctrl)


@pytest.fixture
def stand_ins(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    model = types.ModuleType("cinchquad.model")
    model.LoopParameters, model.crossover = real_model.LoopParameters, crossover
    model.jitter = real_model.jitter
    monkeypatch.setitem(sys.modules, "cinchquad.model", model)
    runs = []
    noise_runs = []

    def ring_phase_noise(directory, band, vctrl, frequency_guess=4e9, **options):
        noise_runs.append(("ring", band, vctrl, frequency_guess))
        figures = {"frequency_hz": frequency_guess, "l_1mhz_dbc": -90.0, "l_1mhz_bias_dbc": -95.0,
                   "l_1mhz_devices_dbc": -92.0, "fom_dbc": -150.0}
        return noise.PhaseNoise(RING_WHITE, 0.0, figures=figures)

    def pump_current_noise(directory, code, vctrl, treset, fref=250e6):
        noise_runs.append(("pump", code, vctrl))
        return noise.Spectrum([1e3, 1e9], [PUMP_WHITE, PUMP_WHITE], [0.0, 0.0])

    monkeypatch.setattr(noise, "ring_phase_noise", ring_phase_noise)
    monkeypatch.setattr(noise, "pump_current_noise", pump_current_noise)
    monkeypatch.setattr(model_bench, "NOISE_RUNS", noise_runs, raising=False)

    def ring_frequency(code, vctrl, directory, **options):
        runs.append((code, vctrl))
        return ring(code, vctrl)

    monkeypatch.setattr(blocks, "ring_frequency", ring_frequency)

    def ring_lag(code, vctrl, directory, **options):
        runs.append(("lag", code, vctrl))
        return {"lag": lag(vctrl), "kvco": 1.6 * ring(code, vctrl), "before": ring(code, vctrl),
                "after": ring(code, vctrl + 0.01)}

    monkeypatch.setattr(blocks, "ring_lag", ring_lag)
    LOOPS.clear()
    monkeypatch.setattr(blocks, "pump_icp",
                        lambda codes, directory, vctrl=0.325: {c: (14 + c) * 5e-6 for c in codes})
    monkeypatch.setattr(blocks, "loop_filter", lambda: {"r": 1600.0, "c1": 40e-12, "c2": 2e-12})
    monkeypatch.setattr(blocks, "pfd_reset_width", lambda directory: 39e-12)
    monkeypatch.setattr(blocks, "pump_charge_gain",
                        lambda code, vctrl, directory: {"gain": 1.05 * (14 + code) * 5e-6,
                                                        "offset": 0.1e-15, "worst": 0.0})
    monkeypatch.setattr(blocks, "divider_delay", lambda directory: 38e-12)
    return tmp_path, runs


def figures_of(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines()}


def test_model_bench_known_answer(stand_ins, capsys):
    directory, runs = stand_ins
    assert model_bench.main() == 0
    figures = figures_of(capsys.readouterr().out)

    # N = 16: 4.0 GHz lies between codes 4 (4.12 GHz) and 5 (3.89 GHz), within a count of both
    assert figures["n16_band_count"] == 2
    for code in (4, 5):
        slope = 5.2e9 / 1.06 ** code * 1.6
        vctrl = 0.325 + (4.0e9 / (5.2e9 / 1.06 ** code) - 1) / 1.6
        assert figures[f"n16_b{code}_kvco_ghz_per_v"] == pytest.approx(slope / 1e9, rel=1e-6)
        assert figures[f"n16_b{code}_vctrl_v"] == pytest.approx(vctrl, abs=1e-6)
        assert figures[f"n16_b{code}_icp_ua"] == pytest.approx(1.05 * (14 + code) * 5)
        bandwidth = 1.05 * (14 + code) * 5e-6 * 1600 * slope / (2 * math.pi * 16)
        assert figures[f"n16_b{code}_bandwidth_mhz"] == pytest.approx(bandwidth / 1e6, rel=1e-6)

    # worst over every channel and band
    bandwidths = [v for k, v in figures.items() if k.endswith("_bandwidth_mhz") and k.startswith("n")]
    assert figures["bandwidth_min_mhz"] == pytest.approx(min(bandwidths))
    assert figures["bandwidth_max_mhz"] == pytest.approx(max(bandwidths))
    assert figures["phase_margin_min_deg"] == pytest.approx(70.0 - 16)
    assert figures["treset_ps"] == pytest.approx(39.0) and figures["c1_pf"] == pytest.approx(40.0)

    # the plant holds the curves, the pairs and the block figures
    record = json.loads((directory / "plant.json").read_text())
    assert record["corner"] == "tt" and record["tdiv"] == pytest.approx(38e-12)
    assert len(record["bands"]) == 16 and len(record["bands"]["4"]) > 3
    assert record["icp"]["15"] == pytest.approx(145e-6)
    assert figures["charge_gain_ratio"] == pytest.approx(1.05)
    assert figures["static_phase_offset_ps"] == pytest.approx(-0.1e-15 / (1.05 * (14 + figures["charge_gain_band"]) * 5e-6) * 1e12)


def test_model_bench_loops_carry_the_control_lag(stand_ins, capsys):
    directory, runs = stand_ins
    assert model_bench.main() == 0
    figures = figures_of(capsys.readouterr().out)

    # two lag runs at the noise's band: the lowest and highest locked vctrl
    lags = [run for run in runs if run[0] == "lag"]
    locked = [v for k, v in figures.items() if k.startswith("n") and k.endswith("_vctrl_v")]
    # the printed vctrl carry six digits
    assert [run[2] for run in lags] == pytest.approx([min(locked), max(locked)], abs=1e-5)
    assert {run[1] for run in lags} == {figures["ring_noise_band"]} == {figures["lag_band"]}
    assert figures["lag_low_v"] == pytest.approx(min(locked), abs=1e-5)
    assert figures["lag_low_ns"] == pytest.approx(lag(min(locked)) * 1e9, rel=1e-4)
    assert figures["lag_high_ns"] == pytest.approx(lag(max(locked)) * 1e9, rel=1e-4)
    record = json.loads((directory / "plant.json").read_text())
    assert [v for v, _ in record["lag"]] == pytest.approx([min(locked), max(locked)], abs=1e-5)

    # the stand-in lag is linear in vctrl, so each loop carries it exactly at its locked vctrl
    for code in (4, 5):
        vctrl = figures[f"n16_b{code}_vctrl_v"]
        carried = [p.tlag for p in LOOPS if p.ndiv == 16 and p.kvco == pytest.approx(
            figures[f"n16_b{code}_kvco_ghz_per_v"] * 1e9)]
        assert carried and all(t == pytest.approx(lag(vctrl), rel=1e-4) for t in carried)


def test_model_bench_fails_on_a_failed_lag_run(stand_ins, monkeypatch, capsys):
    def unsettled(code, vctrl, directory, **options):
        raise MeasureError("not settled: the window's halves run at 3.1 and 3.2 GHz")
    monkeypatch.setattr(blocks, "ring_lag", unsettled)
    assert model_bench.main() == 1
    assert "not settled" in capsys.readouterr().err


def test_model_bench_fails_on_a_block_failure(stand_ins, monkeypatch, capsys):
    def unsettled(code, vctrl, directory, **options):
        raise MeasureError("not settled")
    monkeypatch.setattr(blocks, "ring_frequency", unsettled)
    assert model_bench.main() == 1
    assert "not settled" in capsys.readouterr().err


def test_model_bench_fails_when_a_band_cannot_lock(stand_ins, monkeypatch):
    # a ring ten times too fast leaves every channel below the window
    monkeypatch.setattr(blocks, "ring_frequency", lambda code, vctrl, directory, **o: 10 * ring(code, vctrl))
    assert model_bench.main() == 1


def test_search_frequencies_need_one_point_at_the_held_vctrl():
    record = {"vctrl_preset": 0.3024, "bands": {"0": [[0.2, 3e9], [0.325, 3.5e9], [0.45, 4e9]]}}
    with pytest.raises(MeasureError):
        model_bench.search_frequencies(record)
    record["bands"]["0"].append([0.3024, 3.4e9])
    assert model_bench.search_frequencies(record) == {0: 3.4e9}


def test_model_bench_fails_without_the_loop_model(stand_ins, monkeypatch, capsys):
    monkeypatch.setitem(sys.modules, "cinchquad.model", None)
    assert model_bench.main() == 1
    assert "cinchquad.model" in capsys.readouterr().err


def test_model_bench_jitter_of_every_channel(stand_ins, capsys):
    assert model_bench.main() == 0
    figures = figures_of(capsys.readouterr().out)
    runs = model_bench.NOISE_RUNS

    # one ring run at the top channel, nearest mid-window, at its own frequency
    rings = [run for run in runs if run[0] == "ring"]
    assert len(rings) == 1 and rings[0][3] == pytest.approx(4.0e9)
    assert figures["ring_noise_band"] in (4, 5)
    assert figures["ring_noise_frequency_ghz"] == pytest.approx(4.0)

    # the worst channel's figure, and shares that add up
    jitters = [v for k, v in figures.items() if k.endswith("_jitter_ps") and k.startswith("n")]
    assert figures["jitter_rms_ps"] == pytest.approx(max(jitters))
    shares = [figures[f"jitter_{name}_share"] for name in ("ring", "pump", "resistor")]
    assert sum(shares) == pytest.approx(1.0)
    assert 0 < figures["jitter_rms_ps"] < 10


def test_ring_noise_scales_with_the_square_of_the_carrier():
    source = model_bench.scaled(lambda f: 2.0 / f, 0.25)
    assert source(4.0) == pytest.approx(0.125)


def test_model_bench_reports_a_failed_ring_noise_run(stand_ins, monkeypatch, capsys):
    def nonlinear(*args, **options):
        raise MeasureError("Gamma moves by +17.0% from the small kicks to the large")
    monkeypatch.setattr(noise, "ring_phase_noise", nonlinear)
    assert model_bench.main() == 0
    captured = capsys.readouterr()
    assert "jitter: Gamma moves" in captured.err
    figures = figures_of("\n".join(line for line in captured.out.splitlines()
                                   if not line.startswith("note:")))
    assert "note: no jitter figure: Gamma moves" in captured.out
    assert "jitter_rms_ps" not in figures and "phase_margin_min_deg" in figures


def test_model_bench_writes_the_phase_noise_plot(stand_ins, tmp_path, capsys):
    path = tmp_path / "phase_noise.png"
    assert model_bench.main(["--plot", str(path)]) == 0
    assert path.stat().st_size > 1000
