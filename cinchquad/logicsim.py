"""Runs the SystemVerilog logic in Icarus through cocotb against the plant of the logic bench."""

import json
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
CASES = ROOT / "tests" / "logic"
TOP = "cinch_quad_logic"
LOCK_TIME_CYCLES = 5000


class LogicSimulationError(RuntimeError):
    pass


def simulate(module, workdir, testcase=None, env=None):
    """Builds the RTL in `workdir` and runs one cocotb module. Returns (cases, failures, results file)."""
    from cocotb_tools.runner import get_results, get_runner

    workdir = Path(workdir)
    runner = get_runner("icarus")
    runner.build(sources=RTL, hdl_toplevel=TOP, build_dir=workdir / "build", timescale=("1ns", "1ps"),
                 log_file=workdir / "build.log")

    # the runner hands its own sys.path to the simulator as PYTHONPATH
    for path in (str(ROOT), str(CASES)):
        if path not in sys.path:
            sys.path.insert(0, path)
    results = workdir / f"{module}.xml"
    runner.test(test_module=module, hdl_toplevel=TOP, testcase=testcase, build_dir=workdir / "build",
                test_dir=workdir, results_xml=str(results), timescale=("1ns", "1ps"), extra_env=env or {},
                log_file=workdir / f"{module}.log")
    try:
        cases, failures = get_results(results)
    except RuntimeError as error:
        raise LogicSimulationError(str(error)) from error
    return cases, failures, results


def lock_run(plant, ndiv):
    """Lock time from enable to ready (us) of the logic against `plant` on channel N = ndiv, and the names
    of the plant's calibration inputs that `plant` left at the logic bench's defaults."""
    if not 12 <= int(ndiv) <= 16:
        raise ValueError(f"N = {ndiv} is outside 12 to 16")
    with tempfile.TemporaryDirectory(prefix="logicsim") as workdir:
        plant_file = Path(workdir) / "plant.json"
        result_file = Path(workdir) / "result.json"
        plant_file.write_text(json.dumps(plant))
        env = {"CINCHQUAD_PLANT": str(plant_file), "CINCHQUAD_NDIV": str(int(ndiv)),
               "CINCHQUAD_RESULT": str(result_file), "CINCHQUAD_CYCLES": str(LOCK_TIME_CYCLES)}
        simulate("cases_lock_time", workdir, env=env)
        if not result_file.exists():
            raise LogicSimulationError(f"N = {ndiv}: the lock-time run wrote no result")
        result = json.loads(result_file.read_text())
    if result["lock_time_us"] is None:
        raise LogicSimulationError(f"N = {ndiv}: no ready within {LOCK_TIME_CYCLES} reference cycles "
                                   f"({'; '.join(result['misses'])})")
    return float(result["lock_time_us"]), result["assumed"]


def lock_time_us(plant, ndiv):
    """Time from enable to ready (us) of the logic against `plant` on channel N = ndiv."""
    return lock_run(plant, ndiv)[0]
