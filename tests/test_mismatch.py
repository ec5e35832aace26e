"""Threshold mismatch of the leaf devices, off by default and drawn per device from a seed."""

import statistics
from pathlib import Path

import pytest

from cinchquad import corners, noise, spice

CASES = Path(__file__).parent / "cases"
NETLISTS = spice.ROOT / "build" / "netlist"
CELLS = sorted(path.stem for path in (spice.ROOT / "cells").glob("*.sch"))
EXPRESSION = "delvtrand={mismatch_sigma*agauss(0,1,1)}"
DEFAULT = ".param mismatch_sigma=0"
SIGMA = 15e-3


def netlist(name):
    path = NETLISTS / f"{name}.sp"
    assert path.exists(), f"{path} is missing (make netlists)"
    return path.read_text()


def without_mismatch(text):
    """A netlist as the symbols wrote it before they carried delvtrand."""
    lines = [line.replace(f" {EXPRESSION}", "") for line in text.splitlines() if line != DEFAULT]
    return "\n".join(lines) + "\n"


def prepare(directory, cell_text, corner="tt"):
    # sign-off's header sets a seed of its own, which a bench's seed must override
    directory.mkdir()
    model, *rest = corners.header_text(corners.corners()[corner]).splitlines()
    (directory / "header.spice").write_text("\n".join([model, ".option seed=1", *rest, ""]))
    (directory / "tap_buffer.sp").write_text(cell_text)


def chain(directory, cell_text, seed=None, sigma=SIGMA):
    prepare(directory, cell_text)
    deck = (CASES / "mismatch_chain.sp").read_text()
    if seed is not None:
        deck = spice.with_mismatch(deck, seed, sigma)
    log = spice.run(deck, directory, "chain")
    delays = spice.measures(log, ["rise_delay", "fall_delay"])
    return delays, (directory / "chain.dat").read_text()


def draws(directory, seed=None, corner="tt"):
    """delvtrand of every transistor, as ngspice's show gives it."""
    prepare(directory, netlist("tap_buffer"), corner)
    deck = (CASES / "mismatch_draws.sp").read_text()
    if seed is not None:
        deck = spice.with_mismatch(deck, seed)
    log = spice.run(deck, directory, "draws")
    values = {}
    for block in log.split("\n\n"):
        rows = {line.split()[0]: line.split()[1:] for line in block.splitlines() if line.strip()}
        if "device" not in rows or "model" not in rows:
            continue
        assert len(rows["device"]) == len(rows["model"]) == len(rows.get("delvtrand", [])), block
        for name, model, shift in zip(rows["device"], rows["model"], rows["delvtrand"]):
            if model in ("nmos_lvt", "pmos_lvt"):
                values[name] = (model, float(shift))
    assert len(values) == 400, f"{len(values)} transistors shown"
    return values


# netlists

@pytest.mark.parametrize("cell", CELLS)
def test_every_leaf_device_carries_the_shift(cell):
    text = netlist(cell)
    devices = [line for line in text.splitlines() if line.startswith(("N", "n"))]
    assert all(line.endswith(f" {EXPRESSION}") for line in devices)
    if devices:
        lines = text.splitlines()
        assert lines.count(DEFAULT) == 1
        assert lines.index(DEFAULT) < next(i for i, line in enumerate(lines) if line.startswith(".subckt"))
    assert "delvtrand" not in without_mismatch(text) and "mismatch_sigma" not in without_mismatch(text)


def test_levels_carry_no_default():
    for path in (spice.ROOT / "spice").glob("*.sp"):
        assert DEFAULT not in netlist(path.stem)


# deck layout

DECK = """* title
.include "header.spice"
.include "cells.sp"
Vdd vdd 0 {vdd}
.control
.include "not_a_netlist.sp"
.endc
"""


def test_seed_under_the_title_and_sigma_after_the_last_include():
    lines = spice.with_mismatch(DECK, 7).splitlines()
    assert lines[:5] == ["* title", ".option seed=7", '.include "header.spice"', '.include "cells.sp"',
                         ".param mismatch_sigma=0.015"]
    assert spice.with_mismatch(DECK, 3, 5e-3).splitlines()[4] == ".param mismatch_sigma=0.005"


@pytest.mark.parametrize("seed", [0, -2, 1.5, "4", True, None])
def test_seed_must_be_a_positive_integer(seed):
    with pytest.raises(ValueError):
        spice.with_mismatch(DECK, seed)


@pytest.mark.parametrize("deck", [
    "* title\nVdd vdd 0 0.7\n",
    "* title\n.option seed=2\n.include \"cells.sp\"\n",
    "* title\n.include \"cells.sp\"\n.param mismatch_sigma=0\n",
])
def test_decks_that_cannot_take_a_seed_fail(deck):
    with pytest.raises(ValueError):
        spice.with_mismatch(deck, 1)


@pytest.mark.parametrize("sigma", [-1e-3, 0.1, float("nan")])
def test_sigma_out_of_range_fails(sigma):
    with pytest.raises(ValueError):
        spice.with_mismatch(DECK, 1, sigma)


def test_pump_noise_deck_includes_the_default_outside_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    netlist("cp")
    deck = noise.pump_deck(2, 0.33, "off")
    assert f'.include "{NETLISTS}/cp.sp"' in deck.splitlines()


# simulations

def test_default_leaves_the_delays_unchanged(tmp_path):
    text = netlist("tap_buffer")
    delays, wave = chain(tmp_path / "default", text)
    before, wave_before = chain(tmp_path / "before", without_mismatch(text))
    zero, wave_zero = chain(tmp_path / "zero", text, seed=5, sigma=0)
    assert delays == before == zero
    assert wave == wave_before == wave_zero
    assert 30e-12 < delays["rise_delay"] < 100e-12


def test_a_seed_repeats_and_another_seed_differs(tmp_path):
    text = netlist("tap_buffer")
    nominal, _ = chain(tmp_path / "nominal", text)
    first, wave = chain(tmp_path / "first", text, seed=3)
    again, wave_again = chain(tmp_path / "again", text, seed=3)
    other, _ = chain(tmp_path / "other", text, seed=4)
    assert first == again and wave == wave_again
    for name, delay in nominal.items():
        assert first[name] != delay and other[name] != delay and other[name] != first[name]
        assert abs(first[name] / delay - 1) < 0.2 and abs(other[name] / delay - 1) < 0.2


def test_a_positive_shift_raises_the_current_of_both_types(tmp_path):
    prepare(tmp_path / "sign", "")
    log = spice.run((CASES / "mismatch_sign.sp").read_text(), tmp_path / "sign", "sign")
    current = spice.measures(log, [f"{kind}_{shift}" for kind in "np" for shift in ("zero", "plus", "minus")])
    for kind in "np":
        zero = current[f"{kind}_zero"]
        assert 5e-6 < zero < 30e-6
        assert 1.1 < current[f"{kind}_plus"] / zero < 1.3
        assert 0.75 < current[f"{kind}_minus"] / zero < 0.9


def test_draws_are_zero_by_default(tmp_path):
    assert {shift for _, shift in draws(tmp_path / "default").values()} == {0.0}


def test_draws_have_the_set_sigma_for_both_types(tmp_path):
    values = draws(tmp_path / "seeded", seed=11)
    shifts = [shift for _, shift in values.values()]
    assert len(set(shifts)) == len(shifts)
    # 400 draws give the sigma to about 0.5 mV and the mean to about 0.75 mV (one sigma)
    assert abs(statistics.fmean(shifts)) < 2.5e-3
    assert statistics.stdev(shifts) == pytest.approx(SIGMA, abs=1.5e-3)
    for model in ("nmos_lvt", "pmos_lvt"):
        chosen = [shift for kind, shift in values.values() if kind == model]
        assert len(chosen) == 200
        assert statistics.stdev(chosen) == pytest.approx(SIGMA, abs=2.5e-3)


def test_a_seed_gives_the_same_draws_at_every_corner(tmp_path):
    typical = draws(tmp_path / "tt", seed=11)
    for corner in ("ss_hot", "ff_cold"):
        assert draws(tmp_path / corner, seed=11, corner=corner) == typical
