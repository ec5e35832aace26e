#!/usr/bin/env python3
"""Divider characterisation: counts, start-up, clk-to-fb delay and power."""

import argparse
import itertools
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from cinchquad import spice  # noqa: E402
from cinchquad.measure import MeasureError, rising_edges, window_mean  # noqa: E402

CORNERS = {
    "tt": ("TT", 25, 0.70, 1.0),
    "ss_hot": ("SS", 125, 0.665, 1.15),
    "ff_cold": ("FF", -40, 0.735, 0.85),
}

# crossings of the corner ranges, run by name only
CROSSINGS = {
    "ss_cold": ("SS", -40, 0.665, 1.15),
    "ff_hot": ("FF", 125, 0.665, 0.85),
}
CORNERS.update(CROSSINGS)

# (ratio, clock in GHz)
CASES = [(12, 4.0), (13, 4.0), (14, 4.0), (15, 4.0), (16, 4.0), (16, 6.0), (12, 1.5)]

SETTLE_CYCLES = 2
COUNTED_CYCLES = 8
STATE_SWEEP_CYCLES = 3

# Counter states (q0 q1 q2) off the Johnson cycle, then the prescaler (u v)
# with both flops set, which no normal cycle reaches
START_STATES = [(0, 1, 0, 1, 1), (1, 0, 1, 1, 1)]

CELLS = ("tspc_dff", "tspc_23", "aoi21", "swallow_decode")


def corner_vdd(corner):
    return spice.corner_value("vdd", CORNERS[corner][2])


def header(corner):
    if os.environ.get("SIGNOFF_HEADER"):
        return spice.corner_header()
    models, temperature, vdd, scale = CORNERS[corner]
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    return "\n".join([f".include {pdk}/asap7/models/ngspice/7nm_{models}.pm",
                      f".temp {temperature}", f".param vdd={vdd}",
                      f".param rscale={scale}", f".param cscale={scale}"])


def includes(netlists):
    if netlists is None:
        return "\n".join([spice.leaf_cells(*CELLS), spice.levels("divider")])
    return "\n".join(f'.include "{Path(netlists).resolve() / name}.sp"'
                     for name in CELLS + ("divider",))


def deck(corner, ratio, frequency, start, cycles, clock_load=0.0, netlists=None):
    vdd = corner_vdd(corner)
    period = 1e-9 / frequency
    swallow = ratio - 12
    bits = [(swallow >> i) & 1 for i in range(3)]
    stop = (SETTLE_CYCLES + cycles + 1.5) * ratio * period
    q0, q1, q2, u, v = start
    initial = {"xdiv.q0": q0, "xdiv.q0b": 1 - q0, "xdiv.q1": q1, "xdiv.q1b": 1 - q1,
               "fb": q2, "xdiv.q2b": 1 - q2, "xdiv.xpre.u": u, "xdiv.xpre.v": v}
    ic = " ".join(f"v({node})={value * vdd:g}" for node, value in initial.items())
    return f"""divider count at N = {ratio}, {frequency:g} GHz
{header(corner)}
{includes(netlists)}
.option method=trap

Vdd vdd 0 {vdd}
Vdiv vdiv 0 {vdd}
Vsrc src 0 pulse(0 {vdd} 0 10p 10p {period / 2 - 10e-12:.6g} {period:.6g})

* clock through a real inverter pair
Nsp1 mid src vdd vdd pmos_lvt L=20n nfin=2
Nsn1 mid src 0 0 nmos_lvt L=20n nfin=2
Nsp2 clk mid vdd vdd pmos_lvt L=20n nfin=4
Nsn2 clk mid 0 0 nmos_lvt L=20n nfin=4
Cclk clk 0 {{{clock_load:g}f*cscale+1a}}

Vs0 s0 0 {bits[0] * vdd}
Vs1 s1 0 {bits[1] * vdd}
Vs2 s2 0 {bits[2] * vdd}
Xdiv clk s0 s1 s2 fb vdiv 0 divider
Cfb fb 0 {{2f*cscale}}

* uic, because the operating point with an illegal state held by .ic can
* end gmin stepping on a singular matrix
.ic {ic}
.tran 1p {stop:.6g} 0 1p uic
.save v(clk) v(fb) v(xdiv.pclk) i(vdiv)
.control
run
wrdata edges.txt v(clk) v(fb) v(xdiv.pclk) i(vdiv)
.endc
.end
"""


def analyse(time_axis, clk, fb, pclk, vdd, period):
    """Counts of clk rising edges per fb cycle, and clk-to-fb delays."""
    level = vdd / 2
    clk_edges = rising_edges(time_axis, clk, level)
    fb_edges = rising_edges(time_axis, fb, level)
    pclk_edges = rising_edges(time_axis, pclk, level)
    if len(fb_edges) < 2:
        raise MeasureError("fb has fewer than two rising edges")
    counts = [int(np.count_nonzero((clk_edges > a) & (clk_edges <= b)))
              for a, b in zip(fb_edges[:-1], fb_edges[1:])]

    # fb rises from a pclk edge, and pclk from a clk edge, each less than
    # its own period earlier
    delays = []
    for edge in fb_edges[1:]:
        launch = pclk_edges[pclk_edges < edge]
        source = clk_edges[clk_edges < launch[-1]] if len(launch) else []
        if len(source) == 0:
            delays.append(np.nan)
            continue
        if launch[-1] - source[-1] > 0.95 * period:
            raise MeasureError("clk-to-pclk delay is not below one clock period")
        delays.append(edge - source[-1])
    return counts, np.array(delays), fb_edges


def run_case(corner, ratio, frequency, start, directory, cycles=COUNTED_CYCLES,
             clock_load=0.0, netlists=None, tag=""):
    name = f"{corner}_n{ratio}_{frequency:g}g".replace(".", "p") + tag
    if clock_load:
        name += f"_c{clock_load:g}f".replace(".", "p")
    began = time.monotonic()
    spice.run(deck(corner, ratio, frequency, start, cycles, clock_load, netlists),
              directory, name)
    seconds = time.monotonic() - began
    edges = Path(directory) / "edges.txt"
    time_axis, (clk, fb, pclk, current) = spice.read_wrdata(edges, 4)
    edges.replace(Path(directory) / f"{name}.txt")
    vdd = corner_vdd(corner)
    period = 1e-9 / frequency
    counts, delays, fb_edges = analyse(time_axis, clk, fb, pclk, vdd, period)
    result = {"name": name, "seconds": seconds}
    result.update(summarise(counts, delays, fb_edges, time_axis, current, ratio, period, vdd, cycles))
    return result


def summarise(counts, delays, fb_edges, time_axis, current, ratio, period, vdd, cycles):
    """Pass, start-up and, once enough fb cycles ran, period, delay and power figures."""
    result = {"counts": counts}
    counted = counts[SETTLE_CYCLES:SETTLE_CYCLES + cycles]
    result["good"] = len(counted) == cycles and all(c == ratio for c in counted)
    result["counted"] = counted
    result["start_cycles"] = next(
        (i for i in range(len(counts)) if all(c == ratio for c in counts[i:])), len(counts))
    if len(fb_edges) > SETTLE_CYCLES + cycles:
        first, last = fb_edges[SETTLE_CYCLES], fb_edges[SETTLE_CYCLES + cycles]
        result["period_ratio"] = (last - first) / cycles / period
        result["power_uw"] = -window_mean(time_axis, current, first, last) * vdd * 1e6
        steady = delays[SETTLE_CYCLES:SETTLE_CYCLES + cycles]
        if not np.all(np.isfinite(steady)):
            raise MeasureError("some counted fb edge has no launching clk edge")
        result["delay_ps"] = np.mean(steady) * 1e12
        result["delay_spread_ps"] = np.ptp(steady) * 1e12
    return result


def report(result):
    name = result["name"]
    counted = result["counted"]
    print(f"{name}.counts = {' '.join(map(str, result['counts']))}")
    print(f"{name}.count_min = {min(counted) if counted else 0}")
    print(f"{name}.count_max = {max(counted) if counted else 0}")
    print(f"{name}.start_cycles = {result['start_cycles']}")
    for key, form in (("period_ratio", ".4f"), ("delay_ps", ".2f"),
                      ("delay_spread_ps", ".3f"), ("power_uw", ".1f")):
        if key in result:
            print(f"{name}.{key} = {result[key]:{form}}")
    print(f"{name}.run_s = {result['seconds']:.1f}")
    print(f"{name}.pass = {int(result['good'])}")
    sys.stdout.flush()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(CORNERS), action="append")
    parser.add_argument("--ratio", type=int, choices=range(12, 17))
    parser.add_argument("--frequency", type=float, help="clock in GHz, with --ratio")
    parser.add_argument("--clock-load", type=float, default=0.0,
                        help="extra fF on clk, to slow its edges")
    parser.add_argument("--all-states", action="store_true",
                        help="start from each of the 32 flop states at N = 13, 4 GHz")
    parser.add_argument("--netlists", help="folder of cell netlists in place of build/netlist")
    args = parser.parse_args(argv)
    corners = args.corner or [c for c in CORNERS if c not in CROSSINGS]
    directory = spice.workdir("div")

    runs = []
    if args.all_states:
        for start in itertools.product((0, 1), repeat=5):
            tag = "_s" + "".join(map(str, start))
            runs.append((13, 4.0, start, STATE_SWEEP_CYCLES, tag))
    elif args.ratio or args.frequency:
        if not (args.ratio and args.frequency):
            parser.error("--ratio and --frequency go together")
        runs.append((args.ratio, args.frequency, START_STATES[0], COUNTED_CYCLES, ""))
    else:
        for case, (ratio, frequency) in enumerate(CASES):
            start = START_STATES[case % len(START_STATES)]
            runs.append((ratio, frequency, start, COUNTED_CYCLES, ""))

    failures = 0
    for corner in corners:
        for ratio, frequency, start, cycles, tag in runs:
            try:
                result = run_case(corner, ratio, frequency, start, directory, cycles,
                                  args.clock_load, args.netlists, tag)
            except (spice.SimulationError, MeasureError) as error:
                print(f"# {corner} N={ratio} {frequency:g} GHz: {error}")
                failures += 1
                continue
            report(result)
            failures += not result["good"]
    print(f"divider.failures = {failures}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
