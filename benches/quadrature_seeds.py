#!/usr/bin/env python3
"""The ring and its quadrature buffers on mismatched parts, each retuned to 3.0 and 4.0 GHz."""

import argparse
import sys
import threading
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE))

from cinchquad import blocks, ipdeck, measure, plant, seeds, spice  # noqa: E402
from quadrature import CYCLES, LEAD, LONG_LEAD, STEP, label, phase_figures  # noqa: E402

TARGETS = (3.0e9, 4.0e9)
CLOCKS = ipdeck.CLOCKS
SPACINGS = ("0_90", "90_180", "180_270", "270_0")
# the ring node that feeds each clock's buffer
NODES = ("ph0", "ph2", "ph4", "ph6")
SAVES = tuple(f"v({name})" for name in CLOCKS + NODES)
SHARES = ("total", "ring", "buffers")

# Search and curve runs read clk0 over a window after the bias has settled.
# The bias starts from its operating point without mismatch, so a run that
# still drifts is run again with the quadrature bench's longer lead.
SEARCH_LEAD = 6e-9
SEARCH_WINDOW = 2e-9
SEARCH_CYCLES = 6

# The measuring run is long enough for its cycles at this fraction of the
# frequency that the retune expects.
SLOWEST = 0.8

# The measuring run is the retune runs' deck at the chosen band and vctrl, so
# its clk0 must come out on the retune's frequency. The quadratic through three
# points of the band left at most 1.2 % over the first runs, while a ring with other draws
# runs tens of percent away at the same settings.
FREQUENCY_TOLERANCE = 0.02


class Slots:
    """At most `count` ngspice runs at once, over every thread, with each part's ngspice time."""

    def __init__(self, count):
        self.gate = threading.Semaphore(count)
        self.lock = threading.Lock()
        self.seconds = {}

    def run(self, seed, call):
        with self.gate:
            began = time.monotonic()
            try:
                return call()
            finally:
                with self.lock:
                    self.seconds[seed] = self.seconds.get(seed, 0.0) + time.monotonic() - began


def named(error, where):
    """The error with the run it came from in front of its message."""
    if isinstance(error, spice.SimulationError):
        return spice.SimulationError(f"{where}: {error}")
    return measure.MeasureError(f"{where}: {error}")


class LoadedPart(seeds.Part):
    """One part on the ring deck with the IP's buffers, taps and loads (ipdeck.ring_deck).

    Every run of a part, search, curve and measurement alike, is that deck with
    the part's seed. Only source values, tie-offs, the stop time and the saved
    vectors differ between them, and none of those draws an offset, so every
    run sees the same devices with the same shifts.
    """

    def __init__(self, seed, directory, slots, step=STEP):
        super().__init__(seed, directory)
        self.slots = slots
        self.step = step

    def deck(self, title, band, vctrl, stop, name, saves, bias, step=None):
        deck = ipdeck.ring_deck(title, band, vctrl, stop, f"{name}.dat", tstep=step or self.step,
                                bias=bias, saves=saves)
        return deck if self.seed is None else spice.with_mismatch(deck, self.seed)

    def simulate(self, title, band, vctrl, stop, name, saves):
        """One run from the bias's operating point at vctrl, again at 1 ps if the step collapses."""
        bias = self.slots.run(self.seed, lambda: ipdeck.bias_state(self.directory, vctrl,
                                                                  f"{name}_bias"))
        try:
            self.slots.run(self.seed, lambda: spice.run(
                self.deck(title, band, vctrl, stop, name, saves, bias), self.directory, name))
        except spice.SimulationError as error:
            if "Timestep too small" not in str(error):
                raise
            print(f"note: {name} stopped on a collapsed time step at {self.step}, rerun at 1 ps",
                  file=sys.stderr, flush=True)
            self.slots.run(self.seed, lambda: spice.run(
                self.deck(title, band, vctrl, stop, name, saves, bias, "1p"), self.directory, name))
        return spice.read_wrdata(self.directory / f"{name}.dat", len(saves), stop)

    def frequency(self, code, vctrl, window=SEARCH_WINDOW):
        """Settled clk0 frequency of one band at one vctrl, run once.

        A failed run is kept as its error, so the other target's search, which
        may read the same band, fails on it without running it again.
        """
        key = (int(code), round(float(vctrl), 6), window)
        if key not in self.runs:
            try:
                self.runs[key] = self.free_run(key[0], key[1], window)
            except (spice.SimulationError, measure.MeasureError) as error:
                self.runs[key] = named(error, f"band {key[0]} at {key[1]:.4f} V")
        if isinstance(self.runs[key], Exception):
            raise self.runs[key]
        return self.runs[key]

    def free_run(self, code, vctrl, window):
        """Settled clk0 frequency, with a longer lead where it drifts."""
        try:
            return self.free_run_after(code, vctrl, window, SEARCH_LEAD)
        except blocks.NotSettled:
            pass
        return self.free_run_after(code, vctrl, window, LEAD)

    def free_run_after(self, code, vctrl, window, lead):
        name = f"free_b{code}_v{round(vctrl * 1e4):04d}"
        level = 0.5 * spice.corner_value("vdd", 0.7)

        def run(stop):
            t, (clk0,) = self.simulate(f"quadrature seeds, band {code} at {vctrl:.4f} V", code,
                                       vctrl, stop, name, ("v(clk0)",))
            return t, clk0

        t, clk0 = run(lead + window)
        stretched = measure.cycles_window(measure.crossings(t, clk0, level), lead, window,
                                          SEARCH_CYCLES)
        if stretched > window:
            window = stretched
            t, clk0 = run(lead + window)
        return blocks.settled_frequency(t, clk0, np.full_like(clk0, level), lead, lead + window)


def retune(part, held, target):
    """The band that the search leaves for target at held, and the vctrl that locks it.

    Where the search can leave two bands, the one nearer the target at held is
    taken, since every count that could send the search the other way lies
    within a count of the target. A band whose window misses the target is
    set to the window's end nearer to it.
    """
    codes = plant.search_bands(seeds.LazyMiddle(part, held), target)
    if not codes:
        raise measure.MeasureError(f"the search leaves no band for {target / 1e9:g} GHz")
    band = min(codes, key=lambda code: abs(part.frequency(code, held) - target))
    points = [[v, part.frequency(band, v)] for v in (blocks.WINDOW_LOW, held, blocks.WINDOW_HIGH)]
    _, frequencies = plant.curve_array(points)
    point = {"target": target, "band": band, "bands": sorted(codes), "reached": True,
             "expected": target}
    if target < frequencies[0]:
        point.update(vctrl=blocks.WINDOW_LOW, reached=False, expected=float(frequencies[0]))
    elif target > frequencies[-1]:
        point.update(vctrl=blocks.WINDOW_HIGH, reached=False, expected=float(frequencies[-1]))
    else:
        point["vctrl"] = plant.locked_vctrl(points, target)
    return point


def split_figures(times, clocks, nodes, level, start, cycles=CYCLES):
    """Spacings (deg) and duties (%) at the clocks, the ring's share of each, and the buffers'.

    Each clock rises on the falling edge of its ring node, so the ring's share
    is read from the nodes' falling edges and low times at the same level. Its
    window starts at start, and the clocks' from the first falling edge of ph0
    after it, so both cover the same ring cycles. The buffers' share is the
    difference.
    """
    inverted = [2 * level - np.asarray(node, dtype=float) for node in nodes]
    ring_spacing, ring_duty, frequency = phase_figures(times, inverted, level, start, cycles)
    first = measure.falling_edges(times, nodes[0], level)
    first = first[first >= start]
    if first.size == 0:
        raise measure.MeasureError(f"ph0 does not fall after {start:.3e} s")
    spacing, duty, _ = phase_figures(times, clocks, level, first[0], cycles)
    return {"frequency": frequency,
            "spacing": {"total": spacing, "ring": ring_spacing, "buffers": spacing - ring_spacing},
            "duty": {"total": duty, "ring": ring_duty, "buffers": duty - ring_duty}}


def measure_point(part, point, step=STEP):
    """The split figures of one part at its retuned point, with a longer lead where it drifts."""
    try:
        return measure_point_after(part, point, LEAD)
    except blocks.NotSettled as error:
        print(f"note: seed {part.seed} at {point['target'] / 1e9:g} GHz {error} after "
              f"{LEAD * 1e9:g} ns, rerun with {LONG_LEAD * 1e9:g} ns", file=sys.stderr, flush=True)
    return measure_point_after(part, point, LONG_LEAD)


def measure_point_after(part, point, lead):
    level = 0.5 * spice.corner_value("vdd", 0.7)
    stop = lead + (CYCLES + 2) / (SLOWEST * point["expected"])
    name = f"split_{label(point['target'])}"
    t, waves = part.simulate(f"quadrature seeds, {point['target'] / 1e9:g} GHz, band "
                             f"{point['band']} at {point['vctrl']:.4f} V", point["band"],
                             point["vctrl"], stop, name, SAVES)
    figures = split_figures(t, waves[:4], waves[4:], level, lead)
    # the settled check covers the measured cycles and a quarter period past them
    blocks.settled_frequency(t, waves[0], np.full_like(waves[0], level), lead,
                             lead + (CYCLES + 1.25) / figures["frequency"])
    figures["offset"] = figures["frequency"] / point["expected"] - 1.0
    return figures


def spread_figures(results):
    """Mean, one sigma and the worst error of every share, over seeds and the four positions.

    results maps each seed to its split figures. Spacing errors are from 90 deg
    and duty errors from 50 %, except the buffers', which are differences and so
    errors already. The worst is the error farthest from zero, with
    its sign, its seed and its position.
    """
    if len(results) < 2:
        raise measure.MeasureError("a spread needs two seeds or more")
    figures = {}
    for kind, ideal, names in (("spacing", 90.0, SPACINGS), ("duty", 50.0, CLOCKS)):
        for share in SHARES:
            offset = 0.0 if share == "buffers" else ideal
            errors = [(float(value) - offset, seed, name) for seed, result in results.items()
                      for value, name in zip(result[kind][share], names)]
            values = np.array([error for error, _, _ in errors])
            if not np.all(np.isfinite(values)):
                raise measure.MeasureError(f"a {kind} of the {share} share is not finite")
            worst = max(errors, key=lambda error: abs(error[0]))
            figures[kind, share] = {"mean": float(values.mean()),
                                    "sigma": float(values.std(ddof=1)),
                                    "worst": worst[0], "seed": worst[1], "where": worst[2]}
    return figures


def part_work(held, targets, slots, keep_going):
    """work(part) for seeds.each_part: each target's retune and split figures.

    With keep_going a seed's failure at one target is kept in place of its
    figures, and the seed's other target still runs.
    """
    def work(part):
        found = {}
        for target in targets:
            try:
                point = retune(part, held, target)
                try:
                    figures = measure_point(part, point)
                except (spice.SimulationError, measure.MeasureError) as error:
                    raise named(error, f"measuring run, band {point['band']} at "
                                       f"{point['vctrl']:.4f} V") from error
                found[target] = {"point": point, "figures": figures}
            except (spice.SimulationError, measure.MeasureError) as error:
                if part.seed is None or not keep_going:
                    raise
                print(f"quadrature_seeds: seed {part.seed} at {target / 1e9:g} GHz failed: {error}",
                      file=sys.stderr, flush=True)
                found[target] = error
        return found
    return work


def seed_name(seed):
    return "nominal" if seed is None else f"s{seed}"


def part_lines(seed, tag, result):
    point, figures = result["point"], result["figures"]
    name = f"{seed_name(seed)}_{tag}"
    lines = [f"{name}_band = {point['band']}",
             f"{name}_vctrl_v = {point['vctrl']:.6f}",
             f"{name}_reached = {int(point['reached'])}",
             f"{name}_ghz = {figures['frequency'] / 1e9:.5f}",
             f"{name}_offset_pct = {100 * figures['offset']:.3f}"]
    lines += [f"{name}_other_band = {code}" for code in point["bands"] if code != point["band"]]
    for kind, names, unit in (("spacing", SPACINGS, "deg"), ("duty", CLOCKS, "pct")):
        for share in SHARES:
            for position, value in zip(names, figures[kind][share]):
                lines.append(f"{name}_{kind}_{position}_{share}_{unit} = {value:.3f}")
    return lines


def main(argv=()):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seeds", type=int, default=len(seeds.SEEDS), help="seeds 1 to N")
    parser.add_argument("--workers", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--keep-going", action="store_true",
                        help="name and count a failed seed and take the spread over the others")
    parser.add_argument("--target-ghz", type=float, nargs="+",
                        help="frequencies, default 3.0 and 4.0")
    options = parser.parse_args(argv)
    targets = tuple(1e9 * value for value in options.target_ghz) if options.target_ghz else TARGETS
    if options.seeds < 2 or options.workers < 1:
        parser.error("the spread needs two seeds or more, and one worker or more")

    began = time.monotonic()
    directory = spice.workdir("quadrature_seeds")
    slots = Slots(options.workers)
    seed_list = range(1, options.seeds + 1)
    print(f"note: seeds 1 to {options.seeds}, trims at mid code, {CYCLES} cycles from "
          f"{LEAD * 1e9:g} ns, step {STEP}, search window {SEARCH_WINDOW * 1e9:g} ns after "
          f"{SEARCH_LEAD * 1e9:g} ns")
    try:
        held = slots.run("held", lambda: blocks.held_vctrl(directory))
        work = part_work(held, targets, slots, options.keep_going)
        # one thread a part, so every slot stays busy while a part's search waits on its last run
        parts = seeds.each_part(lambda part: work(LoadedPart(part.seed, directory, slots)),
                                seed_list, directory, options.seeds + 1, "quadrature_seeds",
                                keep_going=options.keep_going)
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"quadrature_seeds: {error}", file=sys.stderr)
        return 1

    print(f"held_vctrl_v = {held:.4f}")
    failed, unreached, off_target = [], [], []
    status = 0
    for target in targets:
        tag = label(target)
        measured = {}
        for seed, part in parts.items():
            result = part if isinstance(part, Exception) else part[target]
            if isinstance(result, Exception):
                failed.append((seed, tag, result))
                print(f"{seed_name(seed)}_{tag}_failed = 1")
                continue
            for line in part_lines(seed, tag, result):
                print(line)
            if not result["point"]["reached"]:
                unreached.append((seed, tag))
            if abs(result["figures"]["offset"]) > FREQUENCY_TOLERANCE:
                off_target.append((seed, tag))
            if seed is not None:
                measured[seed] = result["figures"]
        sys.stdout.flush()

        print(f"{tag}_seeds_measured = {len(measured)}")
        try:
            spread = spread_figures(measured)
        except measure.MeasureError as error:
            print(f"quadrature_seeds: no spread at {target / 1e9:g} GHz: {error}", file=sys.stderr)
            status = 1
            continue
        for (kind, share), figure in spread.items():
            unit = "deg" if kind == "spacing" else "pct"
            print(f"{tag}_{kind}_{share}_mean_{unit} = {figure['mean']:.3f}")
            print(f"{tag}_{kind}_{share}_sigma_{unit} = {figure['sigma']:.3f}")
            print(f"{tag}_{kind}_{share}_worst_{unit} = {figure['worst']:.3f}")
            print(f"{tag}_{kind}_{share}_worst_seed = {figure['seed']}")
            print(f"note: {tag} {kind} {share} worst at seed {figure['seed']}, {figure['where']}")

    # failures, unreachable targets and retunes off their frequency, by name
    for seed, tag, error in failed:
        print(f"quadrature_seeds: {seed_name(seed)} at {tag} failed: {error}", file=sys.stderr)
    for seed, tag in unreached:
        print(f"quadrature_seeds: {seed_name(seed)} cannot reach {tag} inside the window, "
              "measured at the window's end", file=sys.stderr)
    for seed, tag in off_target:
        print(f"quadrature_seeds: {seed_name(seed)} at {tag} runs more than "
              f"{100 * FREQUENCY_TOLERANCE:g} % from its retune", file=sys.stderr)
    print(f"failed = {len(failed)}")
    print(f"unreachable = {len(unreached)}")
    print(f"off_target = {len(off_target)}")
    if failed:
        print(f"note: failed {', '.join(f'{seed_name(s)} at {t}' for s, t, _ in failed)}")
    if unreached:
        print(f"note: unreachable {', '.join(f'{seed_name(s)} at {t}' for s, t in unreached)}")
    if off_target:
        print(f"note: off target {', '.join(f'{seed_name(s)} at {t}' for s, t in off_target)}")
    for seed in (None,) + tuple(seed_list):
        print(f"{seed_name(seed)}_ngspice_minutes = {slots.seconds.get(seed, 0.0) / 60:.2f}")
    print(f"quadrature_seeds_minutes = {(time.monotonic() - began) / 60:.2f}")
    return 1 if off_target else status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
