#!/usr/bin/env python3
"""The ring started from its two common-mode latched states: does it leave them and run in order?"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from cinchquad import blocks, corners, spice  # noqa: E402
from cinchquad.measure import MeasureError, rising_edges  # noqa: E402
from ring import start_order_ok, start_window  # noqa: E402

CODES = (0, 6, 15)
VOLTAGES = (0.20, 0.322, 0.45)
POLARITIES = ("even_high", "even_low")
PHASES = tuple(f"ph{k}" for k in range(8))
STOP = 10e-9
LEVEL_STOP = 3e-9

# ph0 must give ESCAPE_PERIODS + 1 rising edges by STOP, and the order is read
# over its last ORDER_PERIODS periods
ESCAPE_PERIODS = 8
ORDER_PERIODS = 4

# a ring that has left the state swings far more than this
SWING_MIN = 0.1

# 0.3 fC into ph0 at the start, as in the ring's other decks, because the
# latched state is an exact solution and a noiseless run would stay in it
KICK = "Ikick 0 ph0 PULSE(0 20u 50p 5p 5p 10p)"


def point_name(code, vctrl, polarity):
    return f"b{code}_v{round(vctrl * 1e3):03d}_{polarity}"


def guess(polarity, vdd):
    high, low = (vdd, 0.0) if polarity == "even_high" else (0.0, vdd)
    return {name: high if k % 2 == 0 else low for k, name in enumerate(PHASES)}


def body(code, vctrl):
    bits = "\n".join(f"Vb{k} b{k} 0 {{{bit}*vdd}}" for k, bit in enumerate(blocks.band_bits(code)))
    loads = "\n".join(f"Xload{k} ph{k} vdd 0 ring_load" for k in range(8))
    return f"""{spice.corner_header()}
{spice.leaf_cells(*blocks.RING_CELLS)}
{spice.levels('ring')}
{blocks.RING_LOAD}
.option method=trap
Vdd vdd 0 {{vdd}}
Vctrl vctrl 0 {vctrl:g}
{bits}
Xring vctrl 0 b0 b1 b2 b3 {' '.join(PHASES)} vdd 0 ring
{loads}"""


def level_deck(code, vctrl, polarity):
    """Short run from the even nodes at one rail and the odd at the other, without a kick.

    The ring is symmetric, so the run keeps each pair alike and ends on the
    latched levels, stable or not. A plain operating point with these nodes as
    a nodeset lands on the balanced point instead.
    """
    vdd = spice.corner_value("vdd", 0.7)
    initial = " ".join(f"v({name})={value:g}" for name, value in guess(polarity, vdd).items())
    measures = "\n".join(f".meas tran level_{name} find v({name}) at={LEVEL_STOP:g}" for name in PHASES)
    return f"""ring latched level, band {code} at vctrl {vctrl:g}
{body(code, vctrl)}
.ic {initial}
{measures}
.tran {blocks.RING_STEP:g} {LEVEL_STOP:g} 0 {blocks.RING_STEP:g}
.end
"""


def escape_deck(code, vctrl, levels, data_file, digits=6):
    initial = " ".join(f"v({name})={levels[name]:.{digits}g}" for name in PHASES)
    vectors = " ".join(f"v({name})" for name in PHASES)
    return f"""ring from its latched state, band {code} at vctrl {vctrl:g}
{body(code, vctrl)}
{KICK}
.ic {initial}
.save {vectors}
.tran {blocks.RING_STEP:g} {STOP:g} 0 {blocks.RING_STEP:g}
.control
run
wrdata {data_file} {vectors}
.endc
.end
"""


def latched(levels, polarity, margin=0.05):
    """True when the levels hold the polarity's pattern: every pair alike, even and odd apart."""
    even = [levels[f"ph{k}"] for k in (0, 2, 4, 6)]
    odd = [levels[f"ph{k}"] for k in (1, 3, 5, 7)]
    if polarity == "even_low":
        even, odd = odd, even
    return min(even) - max(odd) > margin


def escape_figures(time, phases, periods=ESCAPE_PERIODS, cycles=ORDER_PERIODS, swing_min=SWING_MIN):
    """Escape of one run: ph0's swing and edges late in the run, and the phase order.

    A run in which ph0 swings less than swing_min over its second half, or gives
    fewer than periods + 1 rising edges, has stayed latched and its order is
    not read.
    """
    time = np.asarray(time, dtype=float)
    phases = [np.asarray(wave, dtype=float) for wave in phases]
    late = time >= 0.5 * time[-1]
    swing = float(np.ptp(phases[0][late]))
    figures = {"swing_v": swing, "edges": 0.0, "order_ok": 0.0, "escaped": 0.0}
    if swing < swing_min:
        return figures
    level = 0.5 * (phases[0][late].max() + phases[0][late].min())
    figures["edges"] = float(rising_edges(time, phases[0], level).size)
    try:
        start = start_window(time, phases[0], cycles, periods)
    except MeasureError:
        return figures
    figures["order_ok"] = float(start_order_ok(time, phases, start))
    figures["escaped"] = figures["order_ok"]
    return figures


def run_point(code, vctrl, polarity, directory, seed=None):
    name = point_name(code, vctrl, polarity) + ("" if seed is None else f"_s{seed}")

    def mismatched(deck):
        return deck if seed is None else spice.with_mismatch(deck, seed)

    log = spice.run(mismatched(level_deck(code, vctrl, polarity)), directory, f"{name}_level")
    found = spice.measures(log, [f"level_{phase}" for phase in PHASES])
    levels = {phase: found[f"level_{phase}"] for phase in PHASES}
    figures = {"latched_level": float(latched(levels, polarity)),
               "ph0_level_v": levels["ph0"], "ph1_level_v": levels["ph1"]}
    if not figures["latched_level"]:
        # no latched operating point to start from, so the ring starts from the rails
        levels = guess(polarity, spice.corner_value("vdd", 0.7))

    # ngspice can stop at the first time point from one set of held levels
    # (ff_cold, band 15, 0.322 V) and not from levels 0.1 mV away, so a failed
    # run is tried once more with the levels rounded
    try:
        spice.run(mismatched(escape_deck(code, vctrl, levels, f"{name}.txt")), directory, name)
    except spice.SimulationError:
        spice.run(mismatched(escape_deck(code, vctrl, levels, f"{name}.txt", digits=4)), directory, name)
    time, waves = spice.read_wrdata(Path(directory) / f"{name}.txt", len(PHASES), STOP)
    figures.update(escape_figures(time, waves))
    return figures


def each_point(corner, points, run, folder):
    """run(code, vctrl, polarity, directory) at every point and polarity, a failed run named and counted."""
    figures = {}
    with corners.at_corner(corner, spice.workdir(folder)) as directory:
        for code, vctrl in points:
            for polarity in POLARITIES:
                try:
                    found = run(code, vctrl, polarity, directory)
                except (spice.SimulationError, MeasureError) as error:
                    print(f"{corner}: {point_name(code, vctrl, polarity)}: {error}", file=sys.stderr)
                    found = {"run_failed": 1.0, "escaped": 0.0}
                for key, value in found.items():
                    figures[f"{point_name(code, vctrl, polarity)}.{key}"] = value
    return figures


def characterise(corner, points, seed=None):
    return each_point(corner, points,
                      lambda code, vctrl, polarity, directory: run_point(code, vctrl, polarity, directory, seed),
                      "ring_escape")


def checks(corner, figures):
    found = []
    for key, value in figures.items():
        point, _, figure = key.rpartition(".")
        if figure == "run_failed":
            found.append(f"{point} did not run")
        elif figure == "escaped" and value != 1.0 and f"{point}.run_failed" not in figures:
            found.append(f"{point} stays latched")
    return found


def parse_point(text):
    code, vctrl = text.split(":")
    return int(code), float(vctrl)


def main(argv=None):
    parser = argparse.ArgumentParser(add_help=False)
    parser.add_argument("--seed", type=int)
    parser.add_argument("--point", type=parse_point, nargs="+",
                        help="band:vctrl pairs, every band and vctrl of the grid by default")
    args, rest = parser.parse_known_args(argv)
    points = args.point or [(code, vctrl) for code in CODES for vctrl in VOLTAGES]
    return corners.run_each(__doc__, lambda corner: characterise(corner, points, args.seed),
                            rest, checks)


if __name__ == "__main__":
    sys.exit(main())
