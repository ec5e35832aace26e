"""Regrouping of the cells for the merged-against-every-instance comparison."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import merge_check  # noqa: E402

from cinchquad import parallel  # noqa: E402

CELL = [".subckt stage a b vdd vss"] + [
    f"NP[{k}] a b vdd vdd pmos_lvt L=40n nfin=1 delvtrand={{mismatch_sigma*agauss(0,1,1)}}"
    for k in range(37)] + [
    "NS a b vss vss nmos_lvt L=20n nfin=3 delvtrand={mismatch_sigma*agauss(0,1,1)}",
    "NT1 b a vss vss nmos_lvt L=20n nfin=2 delvtrand={mismatch_sigma*agauss(0,1,1)}",
    "NT2 b a vss vss nmos_lvt L=20n nfin=2 delvtrand={mismatch_sigma*agauss(0,1,1)}",
    "C1 a vss 1f", ".ends"]


def fins(lines):
    total = {}
    for line in "\n".join(lines).splitlines():
        words = line.split()
        if words and words[0][0] == "N":
            key = tuple(words[1:6])
            total[key] = total.get(key, 0) + int(words[7].split("=")[1])
    return total


@pytest.mark.parametrize("most", [1, 4, 16, 100])
def test_regrouping_keeps_the_fins_and_caps_the_count(most):
    lines = merge_check.regrouped(CELL, most)
    devices = [line for line in "\n".join(lines).splitlines() if line.startswith("N")]
    big = [line for line in devices if line.split()[1:3] == ["a", "b"] and "pmos" in line]
    assert len(big) == min(37, most)
    # 37 fins shared as evenly as whole fins allow
    counts = sorted(int(line.split()[7].split("=")[1]) for line in big)
    assert counts[-1] - counts[0] <= 1 and sum(counts) == 37
    assert fins(lines) == fins(CELL)
    assert "C1 a vss 1f" in lines and lines[0] == CELL[0] and lines[-1] == ".ends"


def test_a_small_group_stays_as_drawn():
    lines = merge_check.regrouped(CELL, 16)
    devices = [line.split()[0] for line in "\n".join(lines).splitlines() if line.startswith("N")]
    assert "NS_0" in devices and "NT1_0" in devices and "NT1_1" in devices


def test_merging_the_regrouped_cell_gives_the_drawn_cell_merged():
    drawn = parallel.merged_parallel(CELL)
    again = parallel.merged_parallel("\n".join(merge_check.regrouped(CELL, 8)).splitlines())
    assert fins(drawn) == fins(again)
    assert parallel.device_count(again) == parallel.device_count(drawn) == 3
    assert any(line.endswith("/sqrt(8)}") for line in again)


def test_figures_are_read_and_a_garbled_line_is_left_out():
    figures = merge_check.read_figures("s1_mid_ghz = 3.9\nnominal_mid_ghz = 4.0\nbad = x\nnoise\n")
    assert figures == {"s1_mid_ghz": 3.9, "nominal_mid_ghz": 4.0}


def test_comparison_scales_frequency_to_nominal_and_names_each_quantity():
    spread = [-1, 1, 0, -1, 1, 0, -1, 1]
    merged = {"nominal_mid_ghz": 4.0, **{f"s{k + 1}_mid_ghz": 4.0 + 0.04 * v for k, v in enumerate(spread)}}
    every = {"nominal_mid_ghz": 4.0, **{f"s{k + 1}_mid_ghz": 4.0 + 0.08 * v for k, v in enumerate(spread)}}
    line, = merge_check.compare(merged, every, 8)
    assert line.startswith("mid_ghz: 8 seeds, sigma merged 0.926 %, every instance 1.852 %")
    assert "ratio 0.500" in line and "mean shift +0.000 %" in line
    # the other order gives the inverse ratio
    assert "ratio 2.000" in merge_check.compare(every, merged, 8)[0]
    # a quantity read on fewer than eight seeds both ways is left out
    del every["s2_mid_ghz"]
    assert merge_check.compare(merged, every, 8) == []
