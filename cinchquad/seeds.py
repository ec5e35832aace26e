"""Mismatched parts retuned as the loop retunes them: range ends, locked points and the loop of each."""

import math
import sys
import time
from collections.abc import Mapping
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from cinchquad import blocks, plant
from cinchquad.measure import Latched, MeasureError, Still, Unsettled
from cinchquad.spice import SimulationError

SEEDS = tuple(range(1, 9))
SLOW_END = (15, blocks.WINDOW_LOW)
FAST_END = (0, blocks.WINDOW_HIGH)
MIDDLE_TARGET = 4.0e9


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

    def mode(self, code, vctrl, settle, floor, step=blocks.RING_STEP):
        """How the part runs after the release at one band and vctrl, run once."""
        key = ("mode", int(code), round(float(vctrl), 6))
        if key not in self.runs:
            self.runs[key] = blocks.ring_mode_run(key[1], key[2], self.directory, settle, floor,
                                                  step, self.seed)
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


def middle_band(part, target=MIDDLE_TARGET, held=blocks.WINDOW_MID):
    """The band that the search leaves for target at held, the nearest to it where it can leave two."""
    codes = plant.search_bands(LazyMiddle(part, held), target)
    if not codes:
        raise MeasureError(f"the search leaves no band for {target / 1e9:g} GHz")
    return min(codes, key=lambda code: abs(part.frequency(code, held) - target))


# Each point: its band and vctrl, the bias's usual settling and the lowest
# frequency that the first run is made long enough for. The slow point runs at
# 5 ps, 125 steps a cycle at its 1.6 GHz, which read nominal tt within 0.01 %
# of a 2.5 ps run and the same settling.
MODE_POINTS = {"slow": {"vctrl": blocks.WINDOW_LOW, "settle": 10e-9, "floor": 1.5e9, "step": 5e-12},
               "mid": {"vctrl": blocks.WINDOW_MID, "settle": 9e-9, "floor": 3.6e9,
                       "step": blocks.RING_STEP},
               "fast": {"vctrl": blocks.WINDOW_HIGH, "settle": 9e-9, "floor": 4.5e9,
                        "step": blocks.RING_STEP}}
PERIOD_SPREAD_LIMIT = 1.0
PAIR_MOVE_LIMIT = 2.0


def mode_faults(mode):
    """Why a read ring mode is not the wanted one: out of order, beating, or nothing."""
    faults = []
    if not mode["in_order"] or any(pair is None for pair in mode["pairs"]):
        faults.append("out of order")
    moves = [pair["move"] for pair in mode["pairs"] if pair is not None]
    if mode["period_spread_pct"] > PERIOD_SPREAD_LIMIT or any(m > PAIR_MOVE_LIMIT for m in moves):
        faults.append("beating")
    return faults


def mode_point(part, code, point):
    """One point of a part: its mode where it could be read, and every reason it fails.

    A seed whose run fails is named and counted, while the nominal part's
    failure stops the bench.
    """
    try:
        mode = part.mode(code, point["vctrl"], point["settle"], point["floor"], point["step"])
    except Latched as error:
        return {"mode": None, "faults": ["latched"], "detail": str(error)}
    except Still as error:
        return {"mode": None, "faults": ["still"], "detail": str(error)}
    except Unsettled as error:
        return {"mode": None, "faults": ["unsettled"], "detail": str(error)}
    except (SimulationError, MeasureError) as error:
        if part.seed is None:
            raise
        return {"mode": None, "faults": ["not run"], "detail": str(error)}
    return {"mode": mode, "faults": mode_faults(mode), "detail": ""}


def mode_figures(results, points):
    """Worst figures over every part and point. results maps seed to {point: mode_point}."""
    every = [result for part in results.values() for result in part.values()]
    if len(every) != len(results) * len(points):
        raise MeasureError("some part has no result at some point")
    read = [result["mode"] for result in every if result["mode"] is not None]
    figures = {"mode_failures": sum(1 for result in every if result["faults"])}
    if read:
        figures["period_spread_max_pct"] = max(mode["period_spread_pct"] for mode in read)
        moves = [pair["move"] for mode in read for pair in mode["pairs"] if pair is not None]
        if moves:
            figures["pair_move_max_deg"] = max(moves)
    return figures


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
