#!/usr/bin/env python3
"""Logic bench: the cocotb cases against the plant and the reset test, both in Icarus."""

import json
import os
import sys
import tempfile
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cinchquad.logicsim import LogicSimulationError, simulate  # noqa: E402


def case_results(results):
    """(name, passed) of every case in a cocotb results file."""
    cases = []
    for case in ElementTree.parse(results).getroot().iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None
        cases.append((case.get("name"), not failed))
    return cases


def main(workdir):
    began = time.time()
    log = workdir / "cases.jsonl"
    log.unlink(missing_ok=True)

    # self-checking cases
    count, failures, results = simulate("cases_logic", workdir, env={"CINCHQUAD_LOGIC_LOG": str(log)})
    cases = case_results(results)
    if len(cases) != count or count == 0:
        raise LogicSimulationError(f"{count} cases counted, {len(cases)} listed")
    figures = {}
    retries = 0
    if log.exists():
        for line in log.read_text().splitlines():
            entry = json.loads(line)
            figures[entry["case"]] = entry
            retries += entry.get("model_retries", 0)
            for miss in entry["misses"]:
                print(f"logic: {entry['case']}: {miss}", file=sys.stderr)
    for name, passed in cases:
        print(f"pass_{name} = {int(passed)}")
        lock_time = figures.get(name, {}).get("lock_time_us")
        if lock_time is not None and name.startswith("channel_"):
            print(f"lock_time_{name[len('channel_'):]}_us = {lock_time:.3f}")
    print(f"cases = {count}")
    print(f"failures = {failures}")
    print(f"model_retries = {retries}")

    # reset from an all-unknown start
    reset_file = workdir / "reset.json"
    reset_file.unlink(missing_ok=True)
    simulate("cases_reset", workdir, env={"CINCHQUAD_RESULT": str(reset_file)})
    if not reset_file.exists():
        raise LogicSimulationError("the reset test wrote no result")
    unknown = json.loads(reset_file.read_text())["unknown_outputs"]
    if unknown:
        print(f"logic: unknown after reset: {', '.join(unknown)}", file=sys.stderr)
    print(f"reset_unknown_outputs = {len(unknown)}")
    print(f"logic_seconds = {time.time() - began:.1f}")


if __name__ == "__main__":
    try:
        if os.environ.get("SIGNOFF_DIR"):
            main(Path(os.environ["SIGNOFF_DIR"]))
        else:
            with tempfile.TemporaryDirectory(prefix="logic") as directory:
                main(Path(directory))
    except (LogicSimulationError, OSError, ValueError, ElementTree.ParseError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
