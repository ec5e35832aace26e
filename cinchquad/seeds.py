"""Mismatched parts retuned as the loop retunes them: range ends, locked points and the loop of each."""

import math
import sys
import time
from collections.abc import Mapping
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from cinchquad import blocks, plant
from cinchquad.measure import MeasureError
from cinchquad.spice import SimulationError

SEEDS = tuple(range(1, 9))
SLOW_END = (15, blocks.WINDOW_LOW)
FAST_END = (0, blocks.WINDOW_HIGH)

# Mismatch can pull the slow end well below its nominal 2.2 to 2.6 GHz, and the
# settled check needs five edges or more, so its window holds ten cycles at 1.6 GHz.
SLOW_WINDOW = 6.25e-9


class Part:
    """One part: a seed (None for the nominal part) and its ring runs, each made once."""

    def __init__(self, seed, directory):
        self.seed = seed
        self.directory = Path(directory) / ("nominal" if seed is None else f"seed{seed}")
        self.directory.mkdir(parents=True, exist_ok=True)
        self.runs = {}

    def frequency(self, code, vctrl, window=blocks.RING_WINDOW):
        """Settled frequency of one band at one vctrl, run once."""
        key = (int(code), round(float(vctrl), 6), window)
        if key not in self.runs:
            self.runs[key] = blocks.ring_frequency(key[0], key[1], self.directory,
                                                   seed=self.seed, window=window)
        return self.runs[key]


class LazyMiddle(Mapping):
    """Frequency of every band at the held vctrl, each run only when the search asks for it."""

    def __init__(self, part, held):
        self.part = part
        self.held = held

    def __getitem__(self, code):
        if code not in blocks.CODES:
            raise KeyError(code)
        return self.part.frequency(code, self.held)

    def __iter__(self):
        return iter(blocks.CODES)

    def __len__(self):
        return len(blocks.CODES)


def lock_point(part, code, target, held=blocks.WINDOW_MID):
    """Locked vctrl and local Kvco of one band of a part, or None where the window misses the target."""
    points = [[v, part.frequency(code, v)] for v in (blocks.WINDOW_LOW, held, blocks.WINDOW_HIGH)]
    _, frequencies = plant.curve_array(points)
    if not frequencies[0] <= target <= frequencies[-1]:
        return None
    vctrl = plant.locked_vctrl(points, target)
    return {"vctrl": vctrl, "kvco": plant.curve_slope(points, vctrl)}


def retune(part, held, fref=plant.FREF):
    """Every channel's bands that the search can leave on this part, each with its locked point.

    The search counts at held, the vctrl that the hold switch holds. A band
    that cannot reach its channel inside the control window is kept with
    vctrl None, so the caller can count it.
    """
    middle = LazyMiddle(part, held)
    channels = []
    for ndiv in plant.CHANNELS:
        target = ndiv * fref
        for code in plant.search_bands(middle, target):
            point = lock_point(part, code, target, held)
            channels.append({"ndiv": ndiv, "band": code,
                             "vctrl": None if point is None else point["vctrl"],
                             "kvco": None if point is None else point["kvco"]})
    return channels


def range_ends(part):
    return {"slow": part.frequency(*SLOW_END, window=SLOW_WINDOW), "fast": part.frequency(*FAST_END)}


def spread(values, nominal):
    """Mean, one sigma and the worst distance from nominal, each as a share (%) of nominal."""
    values = [float(v) for v in values]
    if len(values) < 2 or not all(math.isfinite(v) for v in values):
        raise MeasureError("a spread needs two or more finite values")
    if not (math.isfinite(nominal) and nominal > 0):
        raise MeasureError("the nominal value must be positive")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))
    worst = max(values, key=lambda v: abs(v - nominal))
    return {"mean_pct": 100 * (mean / nominal - 1), "sigma_pct": 100 * sigma / nominal,
            "worst_pct": 100 * (worst / nominal - 1)}


def each_part(work, seeds, directory, workers, name, keep_going=False):
    """work(part) for the nominal part and every seed, on `workers` threads, in seed order.

    Each part runs in its own folder. A progress line goes to stderr as each
    part starts and ends. With keep_going a seed whose work fails gives its
    error in place of a result, and the other seeds run on; the nominal part
    must never fail.
    """
    def one(seed):
        label = "nominal" if seed is None else f"seed {seed}"
        start = time.monotonic()
        print(f"{name}: {label} started", file=sys.stderr, flush=True)
        try:
            result = work(Part(seed, directory))
        except (SimulationError, MeasureError) as error:
            if seed is None or not keep_going:
                raise
            print(f"{name}: {label} failed: {error}", file=sys.stderr, flush=True)
            return error
        print(f"{name}: {label} done in {time.monotonic() - start:.0f} s", file=sys.stderr,
              flush=True)
        return result

    parts = (None,) + tuple(seeds)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return dict(zip(parts, pool.map(one, parts)))


def loop_spread(parts, record, charge_ratio):
    """Crossover and margin of every locked channel of every seed, the worst of them, and the pump's spread.

    parts maps None (the nominal part) and each seed to its channels and Icp by
    code. Every seed's held Icp is scaled by the nominal part's charge gain
    ratio, as the model bench scales the nominal part's. The nominal part's
    channels may be empty, and then only its Icp serves, as the spread's reference.
    """
    from cinchquad.model import crossover

    nominal = parts[None]
    figures = {}
    worst = {}
    for seed, part in parts.items():
        locked = [c for c in part["channels"] if c["vctrl"] is not None]
        for channel in locked:
            channel["icp"] = part["icp"][channel["band"]] * charge_ratio
        results = [crossover(p) for p in plant.loop_parameters(record, locked)]
        label = "nominal" if seed is None else f"s{seed}"
        if seed is None and not part["channels"]:
            continue
        figures[f"{label}_unreachable"] = len(part["channels"]) - len(locked)
        if results:
            worst[seed] = plant.worst_loop(results)
            figures[f"{label}_bandwidth_min_mhz"] = worst[seed]["bandwidth_min"] / 1e6
            figures[f"{label}_bandwidth_max_mhz"] = worst[seed]["bandwidth_max"] / 1e6
            figures[f"{label}_phase_margin_min_deg"] = worst[seed]["margin_min"]

    seeded = [seed for seed in parts if seed is not None]
    if not seeded:
        raise MeasureError("no seed to take the spread of")
    reached = [worst[seed] for seed in seeded if seed in worst]
    if not reached:
        raise MeasureError("no seed locks any channel")
    figures["unreachable"] = sum(figures[f"s{seed}_unreachable"] for seed in seeded)
    figures["bandwidth_min_mhz"] = min(w["bandwidth_min"] for w in reached) / 1e6
    figures["bandwidth_max_mhz"] = max(w["bandwidth_max"] for w in reached) / 1e6
    figures["phase_margin_min_deg"] = min(w["margin_min"] for w in reached)

    sigmas, worsts = [], []
    for code in blocks.CODES:
        spread_code = spread([parts[seed]["icp"][code] for seed in seeded], nominal["icp"][code])
        sigmas.append(spread_code["sigma_pct"])
        worsts.append(spread_code["worst_pct"])
    figures["icp_sigma_max_pct"] = max(sigmas)
    figures["icp_worst_pct"] = max(worsts, key=abs)
    return figures
