"""Tables of rows from a run's values.csv."""

import importlib.util
from pathlib import Path

import pytest

TOOLS = Path(__file__).resolve().parent.parent / "tools"
spec = importlib.util.spec_from_file_location("row_table", TOOLS / "row_table.py")
row_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(row_table)

ROWS = [{"name": "range_low", "figure": "ring.f_low_ghz", "max": 3.0, "unit": "GHz"},
        {"name": "band_overlap", "figure": "ring.overlap_min_pct", "min": 10, "unit": "%"},
        {"name": "power", "figure": "power.total_mw", "max": 20, "unit": "mW", "corners": ["tt"]}]


def run(tmp_path, name, lines):
    folder = tmp_path / name / "spec"
    folder.mkdir(parents=True)
    (folder / "values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return tmp_path / name


def test_margins_and_their_change(tmp_path):
    first = run(tmp_path, "one", ["range_low,tt,2.5,GHz,configured", "band_overlap,tt,90,%,configured",
                                  "power,tt,5,mW,configured"])
    second = run(tmp_path, "two", ["range_low,tt,2.75,GHz,configured", "band_overlap,tt,80,%,configured"])
    text = row_table.compare_table(first, second, ["tt"], ROWS)
    assert "| range_low | at most 3 GHz | tt | 2.5 | 0.5 | 2.75 | 0.25 | -0.25 |" in text
    assert "| band_overlap | at least 10 % | tt | 90 | 80 | 80 | 70 | -10 |" in text
    assert "| power | at most 20 mW | tt | 5 | 15 | no value | no value | no value |" in text


def test_a_missed_row_is_marked(tmp_path):
    out = run(tmp_path, "cross", ["range_low,ss_cold,3.2,GHz,configured", "range_low,ff_hot,2.0,GHz,configured"])
    text = row_table.corners_table(out, ["ss_cold", "ff_hot"], ROWS)
    assert "| range_low | at most 3 GHz | 3.2, missed | 2 |" in text
    assert "band_overlap" not in text


def test_a_run_without_values_fails(tmp_path):
    with pytest.raises(SystemExit):
        row_table.values(tmp_path)
