#!/usr/bin/env python3
"""Quadrature detector's null against the rising-edge spacing at the clk pins, over eight mismatched parts."""

import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cinchquad import blocks, ipdeck, parallel, spice  # noqa: E402
from cinchquad.measure import MeasureError, falling_edges, rising_edges  # noqa: E402

CLOCKS = ipdeck.CLOCKS
SEEDS = tuple(range(1, 9))

# Every seed is read at quadrature. The moved and widened clocks are read on the first two seeds,
# since each block costs a seed as much again as its quadrature block and its lead.
CONDITION_SEEDS = (1, 2)

# Nominal part near 4.0 GHz at each corner, where a degree is the fewest ps; the bench
# checks the frequency it gets instead of searching for it.
POINTS = blocks.NOMINAL_4GHZ
FREQUENCY_RANGE = (3.8e9, 4.2e9)

# averager inputs inside qdet, first and second
AVERAGER_INPUTS = ("gate1", "gate2")

# phase modes: select bits (sel0, sel1)
MODES = {"10": (0, 1), "00": (0, 0), "01": (1, 0)}
DUTY_SELECT = (1, 1)
DUTY_CLOCKS = {"clk0": (0, 0), "clk90": (1, 0), "clk180": (0, 1), "clk270": (1, 1)}
MOVED = ("clk90", "clk180", "clk270")


def code_of(ties):
    return sum(1 << bit for bit, tie in enumerate(ties) if tie == "vdd")


TRIM_MID = code_of(ipdeck.TRIM_MID)
DUTY_MID = code_of(ipdeck.DUTY_MID)

# Conditions: clk90, clk180 and clk270 moved together by about this many degrees and duty codes,
# so every phase mode sees its own clock moved and a duty difference in its pairs.
CONDITIONS = {"quadrature": (0.0, 0), "late_wide": (2.0, +1), "early_narrow": (-2.0, -1)}

# trim codes of the step run, either side of mid code
STEP_CODES = 16

# The ring runs from the bias's operating point for LEAD. Each condition is a block of windows with
# one guard cycle at its start while the buffers take their new codes. Each window is three clk0
# cycles. The mode pins switch between the rising edges of clk180 and clk270, every gate input then
# takes at least one edge of its new clock, and the cycle from the second clk0 edge after the switch
# is read. A window of two cycles read a latch whose reset edge came during the switch, still set.
LEAD = 5e-9
GUARD_CYCLES = 1
WINDOW_CYCLES = 3
SWITCH_PHASE = 0.55
SETTLED_SPREAD = 5e-4
EDGE = 20e-12


# trap at 2 ps; on ff models trap stopped every seed at 1.5 ps within 12 s of its start, with the
# detector running, so ff runs at 1 ps (design note on time steps)
STEPS = {"ff": "1p"}
STEP = "2p"


def max_step():
    return STEPS.get(spice.corner_value_text("process", "tt"), STEP)


def windows(conditions=True):
    """Each window's settings and the ring cycle it starts at, in run order, and the cycles in all.
    Without conditions only the quadrature block runs."""
    result = []
    cycle = 0
    for condition in CONDITIONS if conditions else ("quadrature",):
        cycle += GUARD_CYCLES
        settings = [(mode, select, (0, 0), swap) for mode, select in MODES.items() for swap in (0, 1)]
        if condition == "quadrature":
            settings += [("11", DUTY_SELECT, DUTY_CLOCKS["clk90"], swap) for swap in (0, 1)]
        for mode, select, duty, swap in settings:
            name = "duty_clk90" if mode == "11" else f"mode{mode}_{condition}"
            result.append({"name": f"{name}_swap{swap}", "mode": mode,
                           "condition": "clk90" if mode == "11" else condition,
                           "select": select, "duty": duty, "swap": swap, "cycle": cycle, "block": condition})
            cycle += WINDOW_CYCLES
    return result, cycle + 1


def pwl(name, steps):
    """A PWL source holding each (time, level) from its time, with EDGE-long transitions."""
    points = [(0.0, steps[0][1])]
    for when, value in steps:
        if value != points[-1][1]:
            points += [(when - EDGE, points[-1][1]), (when, value)]
    return f"V{name} {name} 0 PWL(" + " ".join(f"{when:.6e} {value:g}" for when, value in points) + ")"


def switch_time(cycle, edge0, period):
    """When the pins switch for a window or block that starts at this clk0 cycle."""
    return edge0 + (cycle + SWITCH_PHASE) * period


def control_sources(window_list, edge0, period, vdd):
    """Mode pins switching at each window's start."""
    pins = {"sel0": [], "sel1": [], "duty0": [], "duty1": [], "swap": []}
    for window in window_list:
        when = switch_time(window["cycle"], edge0, period)
        (sel0, sel1), (duty0, duty1) = window["select"], window["duty"]
        for name, bit in (("sel0", sel0), ("sel1", sel1), ("duty0", duty0), ("duty1", duty1),
                          ("swap", window["swap"])):
            pins[name].append((when, vdd if bit else 0.0))
    return [pwl(name, steps) for name, steps in pins.items()]


def code_sources(window_list, edge0, period, vdd, two_degrees):
    """Every buffer's code bits, switching at the start of each block's guard cycle."""
    pins = {}
    for block, (late, duty) in CONDITIONS.items():
        if not any(window["block"] == block for window in window_list):
            continue
        first = min(window["cycle"] for window in window_list if window["block"] == block)
        when = switch_time(first - GUARD_CYCLES, edge0, period)
        for clock in CLOCKS:
            moved = clock in MOVED
            delay = TRIM_MID + (round(late / 2.0 * two_degrees) if moved else 0)
            duty_code = DUTY_MID + (duty if moved else 0)
            for bit, tie in enumerate(ipdeck.bits(delay, len(ipdeck.TRIM_MID))):
                pins.setdefault(f"t_{clock}_{bit}", []).append((when, vdd if tie == "vdd" else 0.0))
            for bit, tie in enumerate(ipdeck.bits(duty_code, len(ipdeck.DUTY_MID))):
                pins.setdefault(f"d_{clock}_{bit}", []).append((when, vdd if tie == "vdd" else 0.0))
    return [pwl(name, steps) for name, steps in pins.items()]


def included(line):
    words = line.split()
    return Path(words[1].strip("'\"")) if len(words) > 1 and words[0].lower() == ".include" else None


def detector_netlist(directory):
    """The cells merged as every deck runs them, with mismatch drawn in qdet alone.

    qdet's draws take detector_sigma, so the ring and buffers stay at the nominal part and the
    clocks sit at its quadrature.
    """
    sources = [included(line) for line in
               (spice.corner_header() + "\n" + spice.leaf_cells(*ipdeck.LEAVES)).splitlines()
               if included(line) is not None and spice.cell_netlist(included(line))]
    if not sources:
        raise MeasureError("no cell netlist to build the detector deck on")
    lines, inside, found = [], False, False
    for source in sources:
        for line in parallel.merged_parallel(parallel.inlined_lines(source)):
            words = line.split()
            if words and words[0].lower() == ".subckt":
                inside = len(words) > 1 and words[1].lower() == "qdet"
                found = found or inside
            if inside:
                line = line.replace("mismatch_sigma", "detector_sigma")
            if words and words[0].lower() == ".ends":
                inside = False
            lines.append(line)
    if not found:
        raise MeasureError("no qdet subcircuit in the cell netlists")
    path = Path(directory) / "cells_detector_mismatch.spice"
    path.write_text("* cell netlists merged, mismatch in qdet alone (benches/detector.py)\n"
                    ".param detector_sigma=0\n" + "\n".join(lines) + "\n")
    return path


def step_run(directory, corner, bias):
    """The nominal ring with clk90 and clk270 trimmed either side of mid code: the period and the
    delay trim's step in degrees, from the rising edges at the pins."""
    band, vctrl = POINTS[corner]
    vdd = spice.corner_value("vdd", 0.7)
    stop = LEAD + 7 / FREQUENCY_RANGE[0]
    saves = [f"v({clock})" for clock in CLOCKS]
    codes = {"clk90": (TRIM_MID + STEP_CODES, DUTY_MID), "clk270": (TRIM_MID - STEP_CODES, DUTY_MID)}
    deck = ipdeck.ring_deck(f"detector's trim step, band {band}, vctrl {vctrl}", band, vctrl, stop,
                            "step.dat", tstep=ipdeck.default_step(), bias=bias, saves=saves, codes=codes)
    spice.run(deck, directory, "step")
    t, waves = spice.read_wrdata(directory / "step.dat", len(saves), stop)
    rising = {clock: rising_edges(t, waves[k], 0.5 * vdd) for k, clock in enumerate(CLOCKS)}
    edges = rising["clk0"][rising["clk0"] > LEAD]
    if edges.size < 5:
        raise MeasureError(f"clk0 has {edges.size} rising edges after {LEAD * 1e9:g} ns, five needed")
    periods = np.diff(edges[-5:])
    if np.ptp(periods) / np.mean(periods) > SETTLED_SPREAD:
        raise MeasureError(f"clk0's period spreads {np.ptp(periods) / np.mean(periods) * 100:.3f} % "
                           "over its last four cycles, so the ring has not settled")
    period = float(np.mean(periods))
    first = edges[-4]
    late90 = true_offset_deg("00", rising, first, edges[-3]) + true_offset_deg("10", rising, first, edges[-3]) / 2
    late270 = true_offset_deg("01", rising, first, edges[-3]) + true_offset_deg("10", rising, first, edges[-3]) / 2
    step = (late90 - late270) / (2 * STEP_CODES)
    if not step > 0:
        raise MeasureError(f"the delay trim moves clk90 and clk270 by {late90:+.3f} and {late270:+.3f} deg")
    return period, step, float(rising["clk0"][rising["clk0"] > LEAD][0])


def deck(netlist, seed, window_list, total, edge0, period, bias, two_degrees, corner, data_file):
    """The nominal ring with the IP's buffers and loads, code pins driven by the bench, and one
    mismatched detector on the clk pins."""
    band, vctrl = POINTS[corner]
    vdd = spice.corner_value("vdd", 0.7)
    stop = edge0 + (total + 1) * period
    lines = [f"* detector null against the clk pins' rising edges, band {band}, vctrl {vctrl}, seed {seed}",
             *[line for line in spice.corner_header().splitlines()
               if included(line) is None or not spice.cell_netlist(included(line))],
             f'.include "{netlist}"', spice.levels("ring"), f".param detector_sigma={spice.MISMATCH_SIGMA:g}",
             "Vdd vdd 0 {vdd}", "Vbench vbench 0 {vdd}", f"Vforce vctrl 0 {vctrl:.6f}",
             f"xring vctrl 0 {' '.join(ipdeck.bits(band, 4))} ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 ring"]
    for phase, clock in zip((0, 2, 4, 6), CLOCKS):
        delay = " ".join(f"t_{clock}_{bit}" for bit in range(len(ipdeck.TRIM_MID)))
        duty = " ".join(f"d_{clock}_{bit}" for bit in range(len(ipdeck.DUTY_MID)))
        lines += [f"xbuf{phase} ph{phase} {clock} {delay} {duty} vdd 0 qbuf",
                  f"Cload_{clock} {clock} 0 {{20f*cscale}}",
                  f"Nload_{clock}_p {clock}_next {clock} vbench vbench pmos_lvt L=20n nfin=2",
                  f"Nload_{clock}_n {clock}_next {clock} 0 0 nmos_lvt L=20n nfin=2"]
    for phase in (1, 3, 5, 7):
        lines.append(f"xtap{phase} ph{phase} tap{phase} vdd 0 tap_buffer")
    lines.append("Cdivider tap1 0 {1f*cscale}")
    lines += ipdeck.net_loads(wires=("tap3", "tap5", "tap7"), inputs=[f"{clock}_next" for clock in CLOCKS])
    lines += code_sources(window_list, edge0, period, vdd, two_degrees)
    lines += control_sources(window_list, edge0, period, vdd)
    offset = " ".join(ipdeck.bits(16, 5))
    lines.append(f"xdetector clk0 clk90 clk180 clk270 sel0 sel1 duty0 duty1 0 swap {offset} 0 vdd det_out vdd 0 qdet")
    state = ipdeck.supply_state(vdd)
    state.update(ipdeck.ring_start(vdd))
    state.update({f"xring.{node}": value for node, value in bias.items()})
    saves = [f"v({clock})" for clock in CLOCKS] + [f"v(xdetector.{node})" for node in AVERAGER_INPUTS]
    vectors = " ".join(saves)
    lines += [".ic " + " ".join(f"v({node})={value:.6g}" for node, value in state.items()),
              ".option method=trap", f".tran {max_step()} {stop:.6e} uic", f".save {vectors}",
              ".control", "run", f"wrdata {data_file} {vectors}", "quit", ".endc", ".end", ""]
    return spice.with_mismatch("\n".join(lines), seed, sigma=0.0), stop


def read_part(directory, name, stop, window_list, edge0, period, vdd):
    """True offsets at the pins and the detector's readings in every window of one part's run."""
    t, waves = spice.read_wrdata(directory / f"{name}.dat", len(CLOCKS) + len(AVERAGER_INPUTS), stop)
    level = 0.5 * vdd
    rising = {clock: rising_edges(t, waves[k], level) for k, clock in enumerate(CLOCKS)}
    falling = {clock: falling_edges(t, waves[k], level) for k, clock in enumerate(CLOCKS)}
    periods = np.diff(rising["clk0"][rising["clk0"] > LEAD])
    if np.ptp(periods) / np.mean(periods) > SETTLED_SPREAD:
        raise MeasureError(f"{name}: clk0's period spreads {np.ptp(periods) / np.mean(periods) * 100:.3f} % "
                           "over the windows, so the ring had not settled")
    records = []
    for window in window_list:
        switched = switch_time(window["cycle"], edge0, period)
        first, last = window_cycle(rising["clk0"], switched + period, period)
        if last > switched + WINDOW_CYCLES * period:
            raise MeasureError(f"{name}: the read cycle of {window['name']} ends after its window")
        if window["mode"] == "11":
            clock = window["condition"]
            ups = rising[clock][rising[clock] >= first]
            downs = falling[clock][falling[clock] > ups[0]]
            true = ((downs[0] - ups[0]) / (last - first) - 0.5) * 100
        else:
            true = true_offset_deg(window["mode"], rising, first, last)
        means = [integral_mean(t, waves[len(CLOCKS) + j], first, last) for j in range(len(AVERAGER_INPUTS))]
        duties = {}
        for clock in MOVED:
            ups = rising[clock][rising[clock] >= first]
            downs = falling[clock][falling[clock] > ups[0]]
            duties[clock] = (downs[0] - ups[0]) / (last - first) * 100
        records.append({"part": name, "mode": window["mode"], "condition": window["condition"],
                        "swap": window["swap"], "true": true, "duties": duties, "window": window["name"],
                        "reading": reading(*means, vdd, window["swap"]) * (50 if window["mode"] == "11" else 180)})
    return records


def integral_mean(t, v, start, stop):
    """Mean of a sampled waveform over [start, stop], linear between samples."""
    if not start < stop or start < t[0] or stop > t[-1]:
        raise MeasureError(f"window {start:.4e} to {stop:.4e} s is outside the run")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return float(np.trapezoid(values, times) / (stop - start))


def window_cycle(clk0_rising, start, period):
    """The clk0 cycle whose edges a window's read period sees: from its first rising edge."""
    later = clk0_rising[clk0_rising >= start]
    if later.size < 2 or later[0] > start + period:
        raise MeasureError(f"no whole clk0 cycle from {start:.4e} s")
    return later[0], later[1]


def true_offset_deg(mode, rising, first, stop):
    """How late the mode's own clock sits at the pins, in degrees: clk180 against half a period after
    clk0, clk90 and clk270 against the midpoint of their neighbours' rising edges."""
    period = stop - first

    def after(clock, when):
        edges = rising[clock][rising[clock] >= when]
        if edges.size == 0:
            raise MeasureError(f"no rising edge of {clock} after {when:.4e} s")
        return edges[0]

    t90 = after("clk90", first)
    t180 = after("clk180", t90)
    t270 = after("clk270", t180)
    if not first < t90 < t180 < t270 < stop:
        raise MeasureError("the clocks' rising edges are out of order in the read cycle")
    if mode == "10":
        late = (t180 - first) - period / 2
    elif mode == "00":
        late = ((t90 - first) - (t180 - t90)) / 2
    elif mode == "01":
        late = ((t270 - t180) - (stop - t270)) / 2
    else:
        raise MeasureError(f"mode {mode} is not a phase mode")
    return late / period * 360


def reading(first, second, vdd, swap):
    """The detector's reading from its averagers' mean inputs, as a share of the full swing: det_out
    rises when the first average is below the second, which means the moved clock is late or the
    duty above 50 %. The chop inverts it."""
    value = (second - first) / vdd
    return -value if swap else value


def residuals(records):
    """Chopped mean null of every part, mode and condition: the true offset at which the mean of
    the direct and chopped decisions would balance, which is minus the mean of their errors."""
    pairs = {}
    for record in records:
        key = (record["part"], record["mode"], record["condition"])
        pairs.setdefault(key, {})[record["swap"]] = record
    result = {}
    for key, pair in pairs.items():
        if set(pair) != {0, 1}:
            raise MeasureError(f"{key} lacks one of its two chop passes")
        errors = [pair[swap]["reading"] - pair[swap]["true"] for swap in (0, 1)]
        result[key] = {"null": -(errors[0] + errors[1]) / 2, "direct": -errors[0], "chopped": -errors[1]}
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seeds", type=int, nargs="+", default=list(SEEDS))
    parser.add_argument("--workers", type=int, default=2, help="ngspice runs at once")
    args = parser.parse_args(argv)
    began = time.time()
    corner = spice.corner_name()
    if corner not in POINTS:
        raise SystemExit(f"detector: no 4 GHz point for corner {corner}")
    directory = spice.workdir("detector")
    vdd = spice.corner_value("vdd", 0.7)
    band, vctrl = POINTS[corner]
    bias = ipdeck.bias_state(directory, vctrl)
    period, step, edge0 = step_run(directory, corner, bias)
    two_degrees = 2.0 / step
    print(f"band = {band}")
    print(f"vctrl_v = {vctrl:.4f}")
    print(f"frequency_ghz = {1 / period / 1e9:.4f}")
    print(f"trim_step_deg = {step:.5f}")
    if not FREQUENCY_RANGE[0] <= 1 / period <= FREQUENCY_RANGE[1]:
        raise MeasureError(f"the nominal part runs at {1 / period / 1e9:.3f} GHz at band {band}, {vctrl} V, "
                           f"outside {FREQUENCY_RANGE[0] / 1e9:g} to {FREQUENCY_RANGE[1] / 1e9:g} GHz")
    sys.stdout.flush()

    netlist = detector_netlist(directory)

    def part(seed):
        name = f"seed{seed}"
        window_list, total = windows(seed in CONDITION_SEEDS)
        text, stop = deck(netlist, seed, window_list, total, edge0, period, bias, two_degrees, corner, f"{name}.dat")
        try:
            spice.run(text, directory, name)
        except spice.SimulationError as error:
            if "Timestep too small" not in str(error):
                raise
            if max_step() == "1p":
                raise
            print(f"note: {name} stopped on a collapsed time step, rerun at 1 ps")
            spice.run(text.replace(f".tran {max_step()} ", ".tran 1p "), directory, name)
        return read_part(directory, name, stop, window_list, edge0, period, vdd)

    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        results = list(pool.map(part, args.seeds))
    records = [record for result in results for record in result]

    first_part = results[0]
    for record in first_part:
        if record["mode"] != "11":
            print(f"{record['window']}.true_deg = {record['true']:.4f}")
    for block in CONDITIONS:
        record = next(record for record in first_part if record["condition"] == block)
        for clock, duty in record["duties"].items():
            print(f"{block}.{clock}_duty_pct = {duty:.3f}")

    phase = [record for record in records if record["mode"] != "11"]
    nulls = residuals(phase)
    duty_nulls = residuals([record for record in records if record["mode"] == "11"])
    for (name, mode, condition), value in sorted(nulls.items()):
        print(f"{name}.mode{mode}.{condition}.null_deg = {value['null']:.4f}")
        print(f"{name}.mode{mode}.{condition}.direct_deg = {value['direct']:.4f}")
        print(f"{name}.mode{mode}.{condition}.chopped_deg = {value['chopped']:.4f}")
    for (name, mode, condition), value in sorted(duty_nulls.items()):
        print(f"{name}.duty_{condition}.null_pct = {value['null']:.4f}")
        print(f"{name}.duty_{condition}.direct_pct = {value['direct']:.4f}")
    values = {key: value["null"] for key, value in nulls.items()}
    passes = [value[which] for value in nulls.values() for which in ("direct", "chopped")]
    worst = max(values, key=lambda key: abs(values[key]))
    print(f"residual_deg = {abs(values[worst]):.4f}")
    print(f"residual_mean_deg = {np.mean(list(values.values())):.4f}")
    print(f"residual_sigma_deg = {np.std(list(values.values()), ddof=1):.4f}")
    print(f"note: worst residual {values[worst]:+.4f} deg, {worst[0]}, mode {worst[1]}, {worst[2]}")
    print(f"pass_sigma_deg = {np.std(passes, ddof=1):.4f}")
    print(f"pass_worst_deg = {max(abs(value) for value in passes):.4f}")
    for mode in MODES:
        moves = [values[key] - values[(key[0], mode, "quadrature")]
                 for key in values if key[1] == mode and key[2] != "quadrature"]
        print(f"mode{mode}.condition_move_deg = {max(abs(value) for value in moves):.4f}")
    print(f"duty_residual_pct = {max(abs(value['null']) for value in duty_nulls.values()):.4f}")
    print(f"minutes = {(time.time() - began) / 60:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, spice.SimulationError) as error:
        print(f"detector: failed: {error}", file=sys.stderr)
        sys.exit(1)
