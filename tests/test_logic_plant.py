"""Plant of the logic bench: edge arithmetic, detector signs, band curves and the lock-time entry."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "logic"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import plant  # noqa: E402
from cinchquad.logicsim import lock_run, lock_time_us  # noqa: E402

RING_HZ = 4e9
MID = {"trim_90": 128, "trim_180": 128, "trim_270": 128, "duty_0": 4, "duty_90": 4, "duty_180": 4,
       "duty_270": 4, "det_sel": 0, "duty_sel": 0, "det_short": 0, "det_swap": 0, "det_offset": 16}


def ideal(**changes):
    figures = {"spacing_error_ps": {}, "duty_error_pct": {}, "comparator_offset_mv": 0.0,
               "comparator_noise_mv": 0.0, "systematic_offset_deg": {"00": 0.0, "01": 0.0, "10": 0.0}}
    figures.update(changes)
    return figures


def test_ideal_clocks_have_no_error():
    errors = plant.quadrature_errors(MID, ideal(), RING_HZ)
    assert all(abs(value) < 1e-9 for value in errors["spacing_deg"].values())
    assert all(abs(value) < 1e-9 for value in errors["duty_pct"].values())


def test_late_clk90_widens_its_leading_spacing():
    # 1 ps at 4 GHz is 1.44 degrees
    errors = plant.quadrature_errors(MID, ideal(spacing_error_ps={"90": 1.0}), RING_HZ)
    assert errors["spacing_deg"]["0_90"] == pytest.approx(1.44, abs=1e-6)
    assert errors["spacing_deg"]["90_180"] == pytest.approx(-1.44, abs=1e-6)
    assert errors["spacing_deg"]["270_0"] == pytest.approx(0.0, abs=1e-9)


def test_trim_code_moves_by_its_step():
    inputs = dict(MID, trim_90=118)
    errors = plant.quadrature_errors(inputs, ideal(trim_step_ps=0.1), RING_HZ)
    assert errors["spacing_deg"]["0_90"] == pytest.approx(-1.44, abs=1e-6)


def test_duty_moves_the_falling_edge_only():
    # +1 % of 250 ps is 2.5 ps on the falling edge, which no rising-edge spacing sees
    errors = plant.quadrature_errors(MID, ideal(duty_error_pct={"90": 1.0}), RING_HZ)
    assert errors["duty_pct"]["90"] == pytest.approx(1.0, abs=1e-9)
    assert errors["spacing_deg"]["0_90"] == pytest.approx(0.0, abs=1e-9)
    inputs = dict(MID, det_sel=0)
    assert plant.detector_input_mv(inputs, ideal(duty_error_pct={"90": 1.0}), RING_HZ) == pytest.approx(0.0, abs=1e-9)
    inputs = dict(MID, duty_90=6)
    errors = plant.quadrature_errors(inputs, ideal(duty_step_ps=1.25), RING_HZ)
    assert errors["duty_pct"]["90"] == pytest.approx(1.0, abs=1e-9)


def test_worst_keeps_the_largest_magnitude_in_either_order():
    first = {"spacing_deg": {"a": 0.3, "b": -0.9}, "duty_pct": {"a": 0.2, "b": 0.1}}
    second = {"spacing_deg": {"a": -0.9, "b": 0.3}, "duty_pct": {"a": 0.1, "b": 0.2}}
    assert plant.worst(first) == (-0.9, 0.2)
    assert plant.worst(second) == (-0.9, 0.2)


@pytest.mark.parametrize("mode, clock", [(0, "90"), (1, "270"), (2, "180")])
def test_detector_reads_its_own_clock_late(mode, clock):
    # 1 ps late is 1.44 degrees of the moved clock at 4 GHz, and the others do not move the pair modes
    inputs = dict(MID, det_sel=mode)
    late = plant.detector_input_mv(inputs, ideal(spacing_error_ps={clock: 1.0}), RING_HZ)
    assert late == pytest.approx(3.9 * 1.44, rel=1e-6)
    chopped = plant.detector_input_mv(dict(inputs, det_swap=1), ideal(spacing_error_ps={clock: 1.0}), RING_HZ)
    assert chopped == pytest.approx(-late, rel=1e-6)


@pytest.mark.parametrize("mode, other", [(0, "270"), (1, "90")])
def test_pair_modes_ignore_the_other_pair(mode, other):
    inputs = dict(MID, det_sel=mode)
    assert plant.detector_input_mv(inputs, ideal(spacing_error_ps={other: 1.0}), RING_HZ) == pytest.approx(0.0, abs=1e-9)


def test_chop_keeps_the_gates_offset():
    offset = ideal(systematic_offset_deg={"00": 1.0, "01": 0.0, "10": 0.0})
    direct = plant.detector_input_mv(dict(MID, det_sel=0), offset, RING_HZ)
    chopped = plant.detector_input_mv(dict(MID, det_sel=0, det_swap=1), offset, RING_HZ)
    assert direct == pytest.approx(3.9, rel=1e-6)
    assert chopped == pytest.approx(3.9, rel=1e-6)


def test_swap_inverts_and_short_zeroes_the_decision():
    figures = dict(plant.tt_figures(), **ideal(spacing_error_ps={"90": 1.0}))
    model = plant.Plant(figures)
    model.ring_hz = RING_HZ
    assert model.decide(MID) is True
    assert model.decide(dict(MID, det_swap=1)) is False
    offset = dict(figures, comparator_offset_mv=10.0)
    model = plant.Plant(offset)
    assert model.decide(dict(MID, det_short=1, det_offset=17)) is True
    assert model.decide(dict(MID, det_short=1, det_offset=18)) is False


def test_band_curve_interpolates_and_clips():
    curve = plant.BandCurve([[0.45, 5e9], [0.2, 3e9], [0.325, 4e9]], [0.1, 0.5])
    assert curve(0.325) == pytest.approx(4e9)
    assert curve(0.2625) == pytest.approx(3.5e9)
    assert curve(0.6) == pytest.approx(curve(0.5))
    assert curve(0.5) == pytest.approx(5.4e9)


def test_band_curve_rejects_garbled_points():
    with pytest.raises(ValueError):
        plant.BandCurve([[0.3, 4e9]], [0.0, 0.7])
    with pytest.raises(ValueError):
        plant.BandCurve([[0.2, "fast"], [0.45, 5e9]], [0.0, 0.7])


def test_plant_needs_its_bands():
    figures = plant.tt_figures()
    del figures["bands"]
    with pytest.raises(KeyError):
        plant.Plant(figures)


def test_held_ring_gives_fb_at_its_own_rate():
    model = plant.Plant(plant.tt_figures())
    inputs = dict(MID, hold=1, power_down=0, band=2, ndiv=4)
    edges = []
    for _ in range(64):
        rises, _ = model.step(inputs)
        edges += rises
    ring = model.curves[2](0.325)
    assert len(edges) == pytest.approx(64 * 4e-9 * ring / 16, abs=1)


def test_powered_down_ring_gives_no_fb_and_restarts_held():
    model = plant.Plant(plant.tt_figures())
    for hold in (0, 1):
        inputs = dict(MID, hold=hold, power_down=1, band=2, ndiv=4)
        assert all(not model.step(inputs)[0] for _ in range(16))
    inputs = dict(MID, hold=1, power_down=0, band=2, ndiv=4)
    edges = [edge for _ in range(64) for edge in model.step(inputs)[0]]
    assert edges[0] >= 32 * 4e-9
    assert len(edges) == pytest.approx(64 * 4e-9 * model.curves[2](0.325) / 16, abs=1)


def test_lock_time_rejects_a_channel_outside_12_to_16():
    with pytest.raises(ValueError):
        lock_time_us(plant.tt_figures(), 17)


def test_lock_time_at_tt():
    assert 3.0 < lock_time_us(plant.tt_figures(), 16) < 5.0


def test_lock_run_names_the_calibration_inputs_left_at_their_defaults():
    figures = dict(plant.tt_figures(), trim_step_ps=0.08)
    _, assumed = lock_run(figures, 16)
    assert "trim_step_ps" not in assumed and "spacing_error_ps" in assumed

