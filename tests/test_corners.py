"""The corner table and the environment set for a corner."""

import os

import pytest

from cinchquad import corners, spice


def test_corners_follow_the_limits():
    table = corners.corners()
    assert list(table) == ["tt", "ss_hot", "ff_cold"]
    assert table["ss_hot"] == {"process": "ss", "vdd": 0.665, "temp": 125.0,
                               "rscale": 1.15, "cscale": 1.15}
    assert table["ff_cold"]["temp"] == -40.0 and table["ff_cold"]["cscale"] == 0.85


def test_at_corner_sets_and_restores_the_environment(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_CORNER", "outer")
    with corners.at_corner("ff_cold", tmp_path) as directory:
        assert directory == tmp_path / "ff_cold"
        assert spice.corner_value("vdd", 0.7) == pytest.approx(0.735)
        assert spice.corner_value("rscale", 1.0) == pytest.approx(0.85)
        header = spice.corner_header()
        assert "ff_cold/corner.sp" in header
        text = (directory / "corner.sp").read_text()
        assert "7nm_FF.pm" in text and ".temp -40" in text and ".param cscale=0.85" in text
    assert os.environ["SIGNOFF_CORNER"] == "outer"
    assert "SIGNOFF_HEADER" not in os.environ


def test_at_corner_refuses_an_unknown_corner(tmp_path):
    with pytest.raises(KeyError):
        with corners.at_corner("tt_wet", tmp_path):
            pass


def test_corners_refuse_a_file_without_corners(tmp_path):
    path = tmp_path / "empty.toml"
    path.write_text('kind = "models"\n')
    with pytest.raises(ValueError):
        corners.corners(path)
