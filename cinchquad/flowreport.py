"""Figures of the logic's OpenROAD flow, read from the flow's own final reports."""

import json
import re
from pathlib import Path

WORK = Path(__file__).resolve().parent.parent / "build" / "flow"
DESIGN = "asap7/cinch_quad_logic/base"


class ReportError(Exception):
    pass


def paths(work=WORK):
    work = Path(work)
    return {"final": work / "logs" / DESIGN / "6_report.json",
            "route": work / "logs" / DESIGN / "5_2_route.json",
            "finish": work / "reports" / DESIGN / "6_finish.rpt",
            "drc": work / "reports" / DESIGN / "5_route_drc.rpt",
            "power": work / "reports" / DESIGN / "power_tt.rpt"}


def _text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from error


def _metrics(path):
    try:
        metrics = json.loads(_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON ({error})") from error
    if not isinstance(metrics, dict):
        raise ReportError(f"{path}: not a table of metrics")
    return metrics


def _number(metrics, key, path):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ReportError(f"{path}: {key} is missing or not a number ({value!r})")
    return float(value)


def finish_slack(path):
    """Worst setup slack in ps from the finish report's report_worst_slack section."""
    found = re.findall(r"^worst slack max (\S+)\s*$", _text(path), re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"{path}: expected one 'worst slack max' line, found {len(found)}")
    try:
        return float(found[0])
    except ValueError as error:
        raise ReportError(f"{path}: worst slack '{found[0]}' is not a number") from error


def drc_violations(path):
    """Violations listed by the detailed router, one 'violation type:' entry each."""
    text = _text(path)
    count = len(re.findall(r"^\s*violation type:", text, re.MULTILINE))
    if count == 0 and text.strip():
        raise ReportError(f"{path}: not empty, but lists no violation")
    return count


def power_mw(path):
    """Total logic power in mW from the tt power report."""
    figures = {}
    for number, line in enumerate(_text(path).splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+)_mw = (\S+)\s*", line)
        if not match:
            raise ReportError(f"{path}: line {number} does not parse: {line!r}")
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError as error:
            raise ReportError(f"{path}: line {number}: {match.group(2)} is not a number") from error
    if "total" not in figures:
        raise ReportError(f"{path}: no total_mw")
    parts = sum(figures.get(name, 0.0) for name in ("internal", "switching", "leakage"))
    if abs(parts - figures["total"]) > 1e-3 * max(figures["total"], 1e-6):
        raise ReportError(f"{path}: parts add to {parts:.6f} mW, total says {figures['total']:.6f}")
    return figures["total"]


def figures(work=WORK):
    """Slack in ns, route violations, cells and tt power of the routed logic.

    The slacks come from the final metrics (worst over the slow and fast
    corners), checked against the finish report, and the violations from the
    route metrics, checked against the router's own list.
    """
    files = paths(work)
    final = _metrics(files["final"])
    route = _metrics(files["route"])
    setup_ps = _number(final, "finish__timing__setup__ws", files["final"])
    hold_ps = _number(final, "finish__timing__hold__ws", files["final"])
    reported = finish_slack(files["finish"])
    if abs(reported - setup_ps) > 0.01:
        raise ReportError(f"setup slack {setup_ps} ps in the metrics, {reported} ps in the finish report")
    counted = _number(route, "detailedroute__route__drc_errors", files["route"])
    listed = drc_violations(files["drc"])
    if counted != listed:
        raise ReportError(f"{counted:g} violations in the route metrics, {listed} in the router's list")
    return {"setup_slack_ns": setup_ps / 1e3, "hold_slack_ns": hold_ps / 1e3,
            "route_violations": listed,
            "cells": _number(final, "finish__design__instance__count__stdcell", files["final"]),
            "logic_power_tt_mw": power_mw(files["power"])}


def logic_power(work=WORK):
    """The routed logic's power at tt in mW, for the power bench."""
    return power_mw(paths(work)["power"])
