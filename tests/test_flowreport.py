"""The flow's figures read from its final reports, on small cases written here."""

import shutil
from pathlib import Path

import pytest

from cinchquad import flowreport

CASES = Path(__file__).parent / "cases" / "flow"


@pytest.fixture
def work(tmp_path):
    for key, path in flowreport.paths(tmp_path).items():
        path.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / path.name, path)
    return tmp_path


def test_clean_flow_reads_its_figures(work):
    figures = flowreport.figures(work)
    assert figures["setup_slack_ns"] == pytest.approx(1.18441)
    assert figures["hold_slack_ns"] == pytest.approx(0.023814)
    assert figures["route_violations"] == 0
    assert figures["cells"] == 1804
    assert figures["logic_power_tt_mw"] == pytest.approx(0.123262)


def test_negative_slack_keeps_its_sign(work):
    files = flowreport.paths(work)
    files["final"].write_text('{"finish__design__instance__count__stdcell": 10,'
                              ' "finish__timing__setup__ws": -297.236, "finish__timing__hold__ws": -4.5}')
    files["finish"].write_text("worst slack max -297.236\n")
    figures = flowreport.figures(work)
    assert figures["setup_slack_ns"] == pytest.approx(-0.297236)
    assert figures["hold_slack_ns"] == pytest.approx(-0.0045)


def test_violations_are_counted_from_the_router_list(work):
    files = flowreport.paths(work)
    shutil.copy(CASES / "violations_drc.rpt", files["drc"])
    files["route"].write_text('{"detailedroute__route__drc_errors": 3}')
    assert flowreport.figures(work)["route_violations"] == 3


def test_metrics_and_list_that_disagree_fail(work):
    files = flowreport.paths(work)
    shutil.copy(CASES / "violations_drc.rpt", files["drc"])
    with pytest.raises(flowreport.ReportError, match="violations"):
        flowreport.figures(work)


def test_setup_slack_that_disagrees_with_the_finish_report_fails(work):
    flowreport.paths(work)["finish"].write_text("worst slack max 1000.0\n")
    with pytest.raises(flowreport.ReportError, match="finish report"):
        flowreport.figures(work)


@pytest.mark.parametrize("key", ["final", "route", "finish", "drc", "power"])
def test_a_missing_report_fails(work, key):
    flowreport.paths(work)[key].unlink()
    with pytest.raises(flowreport.ReportError):
        flowreport.figures(work)


@pytest.mark.parametrize("key, text, message", [
    ("final", '{"finish__timing__setup__ws": 1184.41}', "hold"),
    ("final", '{"finish__timing__setup__ws": "1184.41", "finish__timing__hold__ws": 23.8}', "setup"),
    ("route", "detailedroute__route__drc_errors 0", "JSON"),
    ("drc", "some text the router never writes\n", "lists no violation"),
    ("finish", "worst slack max met\n", "not a number"),
])
def test_a_missing_or_garbled_entry_fails(work, key, text, message):
    flowreport.paths(work)[key].write_text(text)
    with pytest.raises(flowreport.ReportError, match=message):
        flowreport.figures(work)


def test_power_report_lines_must_parse_and_add_up(work):
    path = flowreport.paths(work)["power"]
    path.write_text("internal_mw = 0.08\ntotal mW 0.12\n")
    with pytest.raises(flowreport.ReportError, match="does not parse"):
        flowreport.logic_power(work)
    path.write_text("internal_mw = 0.08\nswitching_mw = 0.04\nleakage_mw = 0.0\ntotal_mw = 0.24\n")
    with pytest.raises(flowreport.ReportError, match="add to"):
        flowreport.logic_power(work)
    path.write_text("internal_mw = 0.08\n")
    with pytest.raises(flowreport.ReportError, match="no total"):
        flowreport.logic_power(work)
