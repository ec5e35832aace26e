"""Known answers for the power-down bench's figures."""

import importlib.util
from pathlib import Path

import pytest

from cinchquad.measure import MeasureError

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "blocks" / "powerdown_char.py"
spec = importlib.util.spec_from_file_location("powerdown_char", SCRIPT)
powerdown = importlib.util.module_from_spec(spec)
spec.loader.exec_module(powerdown)


def reading_point(**changes):
    """Readings of a pump drawing 150 uA and 20 uA of iref, and a hold switch holding 5 mA."""
    point = {name: 0.0 for name in powerdown.readings()}
    point.update({"pump_running_vdd_a": 150e-6, "pump_running_iref_a": 20e-6,
                  "pump_running_pin_v": 0.41, "hold_released_vdd_a": 0.2e-6,
                  "hold_holding_vdd_a": 5e-3})
    for name in ("pump_off_v200", "pump_off_v325", "pump_off_v450"):
        point.update({f"{name}_vdd_a": 10e-9, f"{name}_iref_a": 1e-9, f"{name}_vctrl_a": 1e-9})
    for name in ("hold_off_v200", "hold_off_v325", "hold_off_v450", "hold_off_held"):
        point[f"{name}_vdd_a"] = 20e-9
    point.update(changes)
    return point


def test_units_and_totals():
    figures = powerdown.figures_from(reading_point())
    assert figures["pump_running_ua"] == pytest.approx(170.0)
    assert figures["pump_running_iref_ua"] == pytest.approx(20.0)
    assert figures["pump_off_vdd_na"] == pytest.approx(10.0)
    assert figures["pump_off_total_na"] == pytest.approx(11.0)
    assert figures["hold_holding_ma"] == pytest.approx(5.0)
    assert figures["hold_released_ua"] == pytest.approx(0.2)
    assert figures["off_total_na"] == pytest.approx(31.0)
    assert powerdown.failures(figures) == []


@pytest.mark.parametrize("first, last", [(-30e-9, 2e-9), (2e-9, -30e-9)])
def test_worst_vctrl_current_keeps_its_sign_in_either_order(first, last):
    figures = powerdown.figures_from(reading_point(pump_off_v200_vctrl_a=first,
                                                   pump_off_v450_vctrl_a=last))
    assert figures["pump_off_vctrl_na"] == pytest.approx(-30.0)


@pytest.mark.parametrize("first, last", [(5e-9, 40e-9), (40e-9, 5e-9)])
def test_worst_hold_current_in_either_order(first, last):
    figures = powerdown.figures_from(reading_point(hold_off_v200_vdd_a=first,
                                                   hold_off_v450_vdd_a=last))
    assert figures["hold_off_vdd_na"] == pytest.approx(40.0)


def test_a_pump_left_running_fails():
    # 2 % of the running 170 uA fails, 0.5 % passes
    assert powerdown.failures(powerdown.figures_from(reading_point(pump_off_v325_vdd_a=3.4e-6)))
    assert not powerdown.failures(powerdown.figures_from(reading_point(pump_off_v325_vdd_a=0.85e-6)))


def test_a_hold_switch_left_holding_fails():
    assert powerdown.failures(powerdown.figures_from(reading_point(hold_off_held_vdd_a=5e-3)))
    assert powerdown.failures(powerdown.figures_from(reading_point(hold_off_v200_vdd_a=0.1e-3)))


def test_missing_or_garbled_readings_fail():
    point = reading_point()
    del point["hold_off_held_vdd_a"]
    with pytest.raises(MeasureError):
        powerdown.figures_from(point)
    with pytest.raises(MeasureError):
        powerdown.figures_from(reading_point(pump_off_v200_vdd_a=float("nan")))
    with pytest.raises(MeasureError):
        powerdown.figures_from(reading_point(pump_running_iref_a=-170e-6))


def test_deck_ties_every_copy_and_reads_every_figure():
    text = "\n".join(powerdown.op_deck(pumps, holds)[0] for pumps, holds in powerdown.GROUPS.values())
    names = [name for pumps, holds in powerdown.GROUPS.values()
             for name in powerdown.op_deck(pumps, holds)[1]]
    assert sorted(names) == sorted(powerdown.readings())
    assert "Xpump_running 0 vdd 0 vdd vdd vdd vdd vdd iref_pump_running 0 vctrl_pump_running" in text
    assert "Xpump_off_v325 vdd 0 0 vdd vdd vdd vdd vdd iref_pump_off_v325 vdd vctrl_pump_off_v325" in text
    assert "Xhold_off_held vdd vdd vctrl_hold_off_held vdd_hold_off_held 0 hold_switch" in text
    assert "Xhold_holding vdd 0 vctrl_hold_holding vdd_hold_holding 0 hold_switch" in text
    for name in names:
        assert f"let {name} = " in text


def ring_point(**changes):
    """Readings of a ring drawing 7 mA, of which the bias 4 mA, and 1 uA each powered down."""
    point = {name: 0.0 for name in powerdown.ring_readings()}
    point.update({"ring_running_vdd_a": 7e-3, "bias_running_vdd_a": 4e-3})
    for label in ("v200", "v325", "v450"):
        point.update({f"ring_off_{label}_vdd_a": 1e-6, f"bias_off_{label}_vdd_a": 1e-6,
                      f"ring_off_{label}_vctrl_a": -0.4e-9})
    point.update(changes)
    return point


def test_ring_units_and_worst_values():
    figures = powerdown.ring_figures_from(ring_point(ring_off_v450_vdd_a=3e-6))
    assert figures["ring_running_ma"] == pytest.approx(7.0)
    assert figures["bias_running_ma"] == pytest.approx(4.0)
    assert figures["ring_off_vdd_na"] == pytest.approx(3000.0)
    assert figures["ring_off_vctrl_na"] == pytest.approx(-0.4)
    assert powerdown.ring_failures(figures) == []


def test_a_ring_or_bias_left_running_fails():
    assert powerdown.ring_failures(powerdown.ring_figures_from(ring_point(ring_off_v200_vdd_a=0.1e-3)))
    assert powerdown.ring_failures(powerdown.ring_figures_from(ring_point(bias_off_v325_vdd_a=0.05e-3)))
    with pytest.raises(MeasureError):
        powerdown.ring_figures_from(ring_point(bias_running_vdd_a=0.0))


def test_ring_deck_ties_pd_and_reads_every_figure():
    names = []
    text = ""
    for rings in powerdown.RING_GROUPS.values():
        deck, read = powerdown.ring_deck(rings)
        text += deck
        names += read
    assert sorted(names) == sorted(powerdown.ring_readings())
    assert "Xring_running vctrl_ring_running 0 0 0 0 vdd ph0_ring_running" in text
    assert "Xring_off_v325 vctrl_ring_off_v325 vdd 0 0 0 vdd ph0_ring_off_v325" in text
    assert "Xbias_off_v200 vctrl_bias_off_v200 vdd vnb_bias_off_v200 vpb_bias_off_v200" in text


def test_one_part_failing_keeps_the_others_figures(monkeypatch, tmp_path):
    def fail(*args, **kwargs):
        raise powerdown.spice.SimulationError("no convergence")
    monkeypatch.setattr(powerdown, "op_deck", fail)
    monkeypatch.setattr(powerdown.spice, "workdir", lambda name: tmp_path)
    monkeypatch.setattr(powerdown.spice, "run", lambda text, directory, name: "")
    monkeypatch.setattr(powerdown.spice, "measures",
                        lambda log, names: {name: ring_point()[name] for name in names})
    figures = powerdown.characterise("tt")
    assert figures["ring_running_ma"] == pytest.approx(7.0)
    assert "pump_running_ua" not in figures
    assert powerdown.checks("tt", figures)
