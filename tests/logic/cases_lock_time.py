"""Lock time from enable to ready on one channel, for cinchquad.logicsim."""

import json
import os

import cocotb

from harness import Bench
from plant import QUADRATURE_DEFAULTS

CYCLE_US = 0.004


@cocotb.test()
async def lock_time(dut):
    figures = json.loads(open(os.environ["CINCHQUAD_PLANT"]).read())
    ndiv = int(os.environ["CINCHQUAD_NDIV"])
    limit = int(os.environ["CINCHQUAD_CYCLES"])
    bench = Bench(dut, figures)
    bench.start()
    cocotb.start_soon(bench.run())
    await bench.reset()
    enabled = await bench.enable(ndiv)
    waited = await bench.wait_for("ready", 1, limit)
    await bench.stop()
    lock_time = None if waited is None else (bench.plant.cycle - enabled) * CYCLE_US
    with open(os.environ["CINCHQUAD_RESULT"], "w") as result:
        json.dump({"lock_time_us": lock_time, "misses": bench.misses,
                   "model_retries": bench.plant.model_retries,
                   "assumed": sorted(name for name in QUADRATURE_DEFAULTS if name not in figures)}, result)
