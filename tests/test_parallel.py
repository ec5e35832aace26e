"""Parallel devices merged into one device, with the group's threshold draw scaled."""

import statistics
from pathlib import Path

import pytest

from cinchquad import parallel, spice

PUMP = """.subckt cp up dn vctrl vdd vss
+ extra
N1 a g s vss nmos_lvt L=40n nfin=1 delvtrand={mismatch_sigma*agauss(0,1,1)}
N2 a g s vss nmos_lvt L=40n nfin=1 delvtrand={mismatch_sigma*agauss(0,1,1)}
N3 b g s vss nmos_lvt L=40n nfin=1 delvtrand={mismatch_sigma*agauss(0,1,1)}
N4 a g s vss nmos_lvt L=40n nfin=3 delvtrand={mismatch_sigma*agauss(0,1,1)}
N5 a g s vss nmos_lvt L=20n nfin=1 delvtrand={mismatch_sigma*agauss(0,1,1)}
N6 a g s vss pmos_lvt L=40n nfin=1 delvtrand={mismatch_sigma*agauss(0,1,1)}
N7 a g s vss nmos_lvt L=40n nfin={2*k}
N8 a g s vss nmos_lvt L=40n nfin={2*k}
N9 a g s vss nmos_lvt L=40n nfin=2 m=2
N10 a g s vss nmos_lvt L=40n nfin=2 m=2
R1 a b 1k
R2 a b 1k
.ends
N11 a g s vss nmos_lvt L=40n nfin=1
N12 a g s vss nmos_lvt L=40n nfin=1
"""


def cells(tmp_path):
    (tmp_path / "cells.spice").write_text('.include "cp.sp"\n')
    (tmp_path / "cp.sp").write_text("* pump\n.param mismatch_sigma=0\n" + PUMP)
    return parallel.inlined_lines(tmp_path / "cells.spice")


def devices(lines):
    return {line.split()[0]: line.split() for line in lines if line[:1] in "Nn"}


def test_merged_parallel_sums_the_fins_of_identical_devices(tmp_path):
    lines = cells(tmp_path)
    assert ".subckt cp up dn vctrl vdd vss extra" in lines
    merged = parallel.merged_parallel(lines)
    found = devices(merged)
    # N1, N2 and N4 share nodes, model and L: five fins in N1's place
    assert found["N1"][6:8] == ["L=40n", "nfin=5"]
    assert sorted(found, key=lambda name: int(name[1:])) == [
        "N1", "N3", "N5", "N6", "N7", "N8", "N9", "N10", "N11", "N12"]
    # another drain, length or model, fins not given as a number, or an m=, stay apart
    assert found["N3"][7] == found["N5"][7] == found["N6"][7] == "nfin=1"
    assert found["N9"][-2:] == found["N10"][-2:] == ["nfin=2", "m=2"]
    # only devices inside a subcircuit merge
    assert found["N11"][-1] == found["N12"][-1] == "nfin=1"
    assert [line for line in merged if line.startswith("R")] == ["R1 a b 1k", "R2 a b 1k"]
    assert parallel.device_count(merged) == parallel.device_count(lines) - 2


def test_the_pump_keeps_every_fin():
    def fins(lines):
        total = {}
        for line in lines:
            words = line.split()
            if words and words[0][0] in "Nn":
                key = words[1], words[5]
                count = int(next(w for w in words if w.startswith("nfin=")).split("=")[1])
                total[key] = total.get(key, 0) + count
        return total

    cell = parallel.inlined_lines(spice.ROOT / "build" / "netlist" / "cp.sp")
    merged = parallel.merged_parallel(cell)
    assert fins(merged) == fins(cell)
    assert parallel.device_count(merged) < parallel.device_count(cell) // 4


def test_a_missing_include_is_an_error(tmp_path):
    (tmp_path / "cells.spice").write_text('.include "gone.sp"\n')
    with pytest.raises(FileNotFoundError):
        parallel.inlined_lines(tmp_path / "cells.spice")


def deck(netlist, *extra):
    return "\n".join(["* deck", f'.include "{netlist}"', *extra, "Xp up dn vctrl vdd 0 extra cp",
                      ".tran 1p 1n", ".end", ""])


def test_a_deck_without_mismatch_runs_on_merged_cells(tmp_path, monkeypatch):
    cells(tmp_path)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.delenv(parallel.EVERY_INSTANCE, raising=False)
    text = spice.merged_cells(deck(tmp_path / "cells.spice"), tmp_path)
    target = tmp_path / "merged_cells.spice"
    assert f'.include "{target}"' in text.splitlines()
    assert devices(target.read_text().splitlines())["N1"][7] == "nfin=5"


def test_a_device_probe_keeps_every_device(tmp_path, monkeypatch):
    cells(tmp_path)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.delenv(parallel.EVERY_INSTANCE, raising=False)
    text = deck(tmp_path / "cells.spice", ".control\nlet i = @n.xp.n1[ids]\n.endc")
    assert spice.merged_cells(text, tmp_path) == text
    assert not (tmp_path / "merged_cells.spice").exists()


@pytest.mark.parametrize("extra", [".noise v(a) vin dec 10 1 1e9", ".control\nnoise v(a) vin dec 10 1 1e9\n.endc"])
def test_a_noise_analysis_runs_merged(tmp_path, monkeypatch, extra):
    cells(tmp_path)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.delenv(parallel.EVERY_INSTANCE, raising=False)
    text = spice.merged_cells(deck(tmp_path / "cells.spice", extra), tmp_path)
    assert f'.include "{tmp_path / "merged_cells.spice"}"' in text.splitlines()


def test_every_instance_keeps_every_device(tmp_path, monkeypatch):
    cells(tmp_path)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv(parallel.EVERY_INSTANCE, "1")
    text = spice.with_mismatch(deck(tmp_path / "cells.spice"), 3)
    assert spice.merged_cells(text, tmp_path) == text


def test_a_seeded_deck_runs_merged_with_scaled_draws(tmp_path, monkeypatch):
    cells(tmp_path)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.delenv(parallel.EVERY_INSTANCE, raising=False)
    text = spice.merged_cells(spice.with_mismatch(deck(tmp_path / "cells.spice"), 3), tmp_path)
    assert ".option seed=3" in text.splitlines()
    found = devices((tmp_path / "merged_cells.spice").read_text().splitlines())
    # three instances in N1's group, one alone in N3's
    assert found["N1"][-1] == "delvtrand={mismatch_sigma*agauss(0,1,1)/sqrt(3)}"
    assert found["N3"][-1] == "delvtrand={mismatch_sigma*agauss(0,1,1)}"


def test_another_random_shift_stays_apart():
    lines = [".subckt c a g s",
             "N1 a g s s nmos_lvt L=40n nfin=1 delvtrand={0.01*agauss(0,1,1)}",
             "N2 a g s s nmos_lvt L=40n nfin=1 delvtrand={0.01*agauss(0,1,1)}",
             "N3 a g s s nmos_lvt L=40n nfin=1 delvtrand=0.002",
             "N4 a g s s nmos_lvt L=40n nfin=1 delvtrand=0.002", ".ends"]
    found = devices(parallel.merged_parallel(lines))
    assert sorted(found) == ["N1", "N2", "N3"]
    assert found["N3"][-2:] == ["nfin=2", "delvtrand=0.002"]


def test_other_includes_stay(tmp_path, monkeypatch):
    cells(tmp_path)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "elsewhere.spice"))
    monkeypatch.delenv(parallel.EVERY_INSTANCE, raising=False)
    text = deck(tmp_path / "cells.spice")
    assert spice.merged_cells(text, tmp_path) == text


def test_the_settling_deck_names_the_pump_cell():
    from cinchquad import tworun

    point = {"band": 2, "ndiv": 16, "vctrl": 0.33, "kvco_hz_per_v": 7.8e9,
             "curvature_hz_per_v2": 1.3e10, "free_frequency_hz": 4.0004e9, "fb_delay_s": 60e-12}
    text = tworun.settling_deck(point, "settling", 60e-9)
    assert any(line.startswith("xpump ") and line.endswith(" cp") for line in text.splitlines())
    assert Path(spice.ROOT / "build" / "netlist" / "cp.sp").exists()


def test_a_merged_group_draws_its_mean_offset_in_ngspice(tmp_path, monkeypatch):
    # 100 cells of one 16-instance group: the merged device's shift spreads by 15 mV / 4
    (tmp_path / "cell.sp").write_text(
        ".param mismatch_sigma=0\n.subckt group d g s\n"
        + "".join(f"N{k} d g s s nmos_lvt L=20n nfin=1 delvtrand={{mismatch_sigma*agauss(0,1,1)}}\n"
                  for k in range(1, 17))
        + ".ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cell.sp"))
    monkeypatch.delenv(parallel.EVERY_INSTANCE, raising=False)
    pdk = spice.osdi_path().split("/asap7/")[0]
    lines = ["* merged group draws", f".include {pdk}/asap7/models/ngspice/7nm_TT.pm",
             f'.include "{tmp_path / "cell.sp"}"', "vd d 0 0.7", "vg g 0 0.35"]
    lines += [f"X{k} d g 0 group" for k in range(100)]
    # merged ahead of the probes, which would keep every device
    deck = spice.merged_cells(spice.with_mismatch("\n".join(lines) + "\n", 11), tmp_path)
    probes = [".control", "op"] + [f"print @n.x{k}.n1[delvtrand]" for k in range(100)]
    log = spice.run(deck + "\n".join(probes + [".endc", ".end", ""]), tmp_path, "group")
    shifts = [float(line.split("=")[1]) for line in log.splitlines() if "[delvtrand]" in line]
    assert len(shifts) == 100
    assert statistics.stdev(shifts) == pytest.approx(15e-3 / 4, abs=0.8e-3)
