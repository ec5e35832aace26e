"""The crossings' configuration holds the locked rows unchanged, at the crossings' corners."""

import importlib.util
import tomllib
from pathlib import Path

from cinchquad.corners import CROSSINGS

TOOLS = Path(__file__).resolve().parent.parent / "tools"
spec = importlib.util.spec_from_file_location("crossings_config", TOOLS / "crossings_config.py")
crossings_config = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings_config)


def generated(tmp_path):
    output = tmp_path / "crossings.toml"
    assert crossings_config.main([str(output)]) == 0
    return tomllib.loads(output.read_text())


def locked():
    with open(crossings_config.LIMITS, "rb") as handle:
        return tomllib.load(handle)


def test_corners_are_the_crossings(tmp_path):
    config = generated(tmp_path)
    corners = {corner["name"]: corner for corner in config["corner"]}
    assert set(corners) == set(CROSSINGS)
    for name, corner in CROSSINGS.items():
        assert corners[name]["process"] == corner["process"]
        assert corners[name]["vdd"] == corner["vdd"]
        assert corners[name]["params"] == {"rscale": corner["rscale"], "cscale": corner["cscale"]}


def test_rows_keep_their_limits_and_typical_rows_are_left_out(tmp_path):
    config = generated(tmp_path)
    rows = {row["name"]: row for row in locked()["spec"]}
    kept = {row["name"]: row for row in config["spec"]}
    assert "range_low" in kept and "jitter" in kept and "lock_corners" in kept
    assert "power" not in kept and "lock_typical" not in kept and "logic_failures" not in kept
    for name, row in kept.items():
        assert row == rows[name]


def test_only_the_benches_of_kept_rows_run(tmp_path):
    config = generated(tmp_path)
    benches = {bench["name"] for bench in config["bench"]}
    figures = {row["figure"].split(".")[0] for row in config["spec"]}
    assert benches == figures
    assert "power" not in benches and "logic" not in benches


def test_value_text_of_each_kind():
    text = crossings_config.value_text
    assert text(True) == "true"
    assert text(0.665) == "0.665"
    assert text('say "x"') == '"say \\"x\\""'
    assert text(["a", 1]) == '["a", 1]'
    assert text({"rscale": 1.15}) == "{rscale = 1.15}"
