"""The held vctrl at which the band searches count."""

import pytest

from cinchquad import blocks, spice
from cinchquad.measure import MeasureError


def fake_run(log):
    return lambda deck, directory, name: log


def test_held_vctrl_reads_the_operating_point(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", fake_run("held = 3.024295e-01\n"))
    assert blocks.held_vctrl(tmp_path) == pytest.approx(0.3024295)


def test_held_vctrl_fails_outside_the_window_or_without_its_figure(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", fake_run("held = 6.9e-01\n"))
    with pytest.raises(MeasureError):
        blocks.held_vctrl(tmp_path)
    monkeypatch.setattr(spice, "run", fake_run("no figure here\n"))
    with pytest.raises(spice.SimulationError):
        blocks.held_vctrl(tmp_path)


def test_held_deck_holds_the_switch_high_into_the_filter():
    deck = blocks.held_deck()
    assert "Vhold hold 0 {vdd}" in deck
    assert "Xhold hold 0 vctrl vdd 0 hold_switch" in deck and "Xfilter vctrl 0 lpf" in deck


def test_held_vctrl_at_tt_on_the_schematic(tmp_path):
    # the divider of the hold switch sits at 0.46 vdd at tt
    assert blocks.held_vctrl(tmp_path) == pytest.approx(0.325, abs=2e-3)
