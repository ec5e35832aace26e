"""Simulation outputs: a record must reach its stop time, and a run starts without old outputs."""

import subprocess

import numpy as np
import pytest

from cinchquad import spice

STOP = 7.7e-9

RC_DECK = """rc step
V1 a 0 pulse(0 1 0 10p 10p 0.5n 1n)
R1 a b 1k
C1 b 0 10f
.tran 1p {stop}
.control
{stop_when}
run
wrdata {data_file} v(a) v(b)
.endc
.end
"""


def write_record(path, stop, points=50, count=2):
    time = np.linspace(0.0, stop, points)
    columns = []
    for k in range(count):
        columns += [time, np.sin(time * 1e9 + k)]
    np.savetxt(path, np.column_stack(columns))


# the stop time of a record

def test_whole_record_passes(tmp_path):
    write_record(tmp_path / "whole.txt", STOP)
    time, (first, second) = spice.read_wrdata(tmp_path / "whole.txt", 2, STOP)
    assert time[-1] == pytest.approx(STOP)
    assert first.size == second.size == 50


def test_truncated_record_fails(tmp_path):
    write_record(tmp_path / "short.txt", 0.8 * STOP)
    with pytest.raises(spice.SimulationError, match="short of its stop time"):
        spice.read_wrdata(tmp_path / "short.txt", 2, STOP)


def test_record_one_step_short_fails(tmp_path):
    write_record(tmp_path / "step.txt", STOP - 2e-12, points=3851)
    with pytest.raises(spice.SimulationError, match="short of its stop time"):
        spice.read_wrdata(tmp_path / "step.txt", 2, STOP)


def test_rounded_stop_within_tolerance_passes(tmp_path):
    write_record(tmp_path / "rounded.txt", float(f"{STOP:.6g}") * (1 - 1e-6))
    spice.read_wrdata(tmp_path / "rounded.txt", 2, STOP)


def test_missing_stop_or_file_fails(tmp_path):
    write_record(tmp_path / "whole.txt", STOP)
    with pytest.raises(TypeError):
        spice.read_wrdata(tmp_path / "whole.txt", 2)
    with pytest.raises(spice.SimulationError, match="not positive"):
        spice.read_wrdata(tmp_path / "whole.txt", 2, 0.0)
    with pytest.raises(spice.SimulationError, match="was not written"):
        spice.read_wrdata(tmp_path / "none.txt", 2, STOP)


def test_garbled_record_fails(tmp_path):
    (tmp_path / "garbled.txt").write_text("0 1 0 1\n1e-9 x 1e-9 2\n")
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(tmp_path / "garbled.txt", 2, 1e-9)
    write_record(tmp_path / "three.txt", STOP, count=3)
    with pytest.raises(spice.SimulationError, match="expected 4 columns"):
        spice.read_wrdata(tmp_path / "three.txt", 2, STOP)


# the stop time of a deck

def test_tran_stop_reads_the_deck():
    assert spice.tran_stop(".tran 1p 7.7n\n") == pytest.approx(7.7e-9)
    assert spice.tran_stop("* x\n.tran 2.5e-12 6e-09 0 2.5e-12\n") == pytest.approx(6e-9)
    assert spice.tran_stop(".control\ntran 1p 20ns uic\n.endc\n") == pytest.approx(20e-9)
    assert spice.tran_stop(".TRAN 0.5p 1.234e-08 0 2p uic\n") == pytest.approx(1.234e-8)


def test_tran_stop_needs_one_transient():
    with pytest.raises(spice.SimulationError, match="0 transients"):
        spice.tran_stop(".op\n")
    with pytest.raises(spice.SimulationError, match="2 transients"):
        spice.tran_stop(".tran 1p 2n\n.tran 1p 3n\n")
    with pytest.raises(spice.SimulationError, match="cannot read"):
        spice.tran_stop(".tran 1p {stop}\n")


# runs of ngspice

def rc_deck(stop_when=""):
    return RC_DECK.format(stop="7.7n", stop_when=stop_when, data_file="rc.txt")


def test_run_reaches_its_stop(tmp_path):
    deck = rc_deck()
    spice.run(deck, tmp_path, "rc")
    time, (_, b) = spice.read_wrdata(tmp_path / "rc.txt", 2, spice.tran_stop(deck))
    assert time[-1] == pytest.approx(STOP, rel=1e-9)
    assert 0.0 <= b.min() and b.max() <= 1.0


def test_run_that_ends_early_fails_its_read(tmp_path):
    # ngspice exits 0 and writes a readable file that ends at 3 ns
    deck = rc_deck("stop when time > 3n")
    spice.run(deck, tmp_path, "rc")
    with pytest.raises(spice.SimulationError, match="short of its stop time"):
        spice.read_wrdata(tmp_path / "rc.txt", 2, spice.tran_stop(deck))


def test_run_removes_old_outputs_first(tmp_path, monkeypatch):
    for name in ("rc.txt", "rc.log", "rc.raw"):
        write_record(tmp_path / name, STOP)
    (tmp_path / "other.txt").write_text("kept\n")

    def silent(*args, **kwargs):
        return subprocess.CompletedProcess(args, 0, stdout="", stderr="")

    monkeypatch.setattr(spice.subprocess, "run", silent)
    spice.run(rc_deck(), tmp_path, "rc")
    assert not (tmp_path / "rc.txt").exists()
    assert not (tmp_path / "rc.raw").exists()
    assert (tmp_path / "other.txt").exists()
    with pytest.raises(spice.SimulationError, match="was not written"):
        spice.read_wrdata(tmp_path / "rc.txt", 2, STOP)


def test_stale_outputs_of_a_deck(tmp_path):
    deck = "t\n.control\nwrdata a.txt v(x)\nwrite b.raw\nwrdata $dir/c.txt v(x)\n.endc\n"
    found = {path.name for path in spice.stale_outputs(deck, tmp_path, "run")}
    assert found == {"run.log", "run.raw", "a.txt", "b.raw"}


def test_run_reports_progress_on_stderr(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_hot")
    spice.run(rc_deck(), tmp_path, "rc")
    captured = capsys.readouterr()
    assert captured.out == ""
    lines = captured.err.splitlines()
    assert lines[0] == "ngspice rc at ss_hot: started"
    assert lines[1].startswith("ngspice rc at ss_hot: ended after ") and lines[1].endswith(" s")


def test_progress_names_tt_outside_signoff(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    spice.run(rc_deck(), tmp_path, "rc")
    assert "ngspice rc at tt: started" in capsys.readouterr().err
