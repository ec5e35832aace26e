#!/usr/bin/env python3
"""The ring in its common-mode latched state, taken through the restart's power-down: does it run in order?"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from cinchquad import blocks, corners, spice  # noqa: E402
from cinchquad.measure import Latched, MeasureError, Still, Unsettled, ring_mode  # noqa: E402
from ring_escape import (PHASES, body, each_point, guess, latched, level_deck,  # noqa: E402
                         parse_point, point_name)

# The sequencer holds power_down for PARK_CYCLES reference cycles on every
# restart (rtl/sequencer.sv), and the release comes after the ring has sat
# latched with pd low since the start.
REF_PERIOD = 4e-9
PARK_CYCLES = 64
PARK_AT = 3e-9
CODES = (0, 6, 15)
KICK = 50e-12
VECTORS = tuple(f"v({name})" for name in PHASES) + ("v(xring.vnb)", "v(xring.vpb)")


def restart_deck(code, vctrl, levels, release, stop, data_file):
    """The ring held in its latched levels with pd low, pd high from PARK_AT to release, then a kick."""
    initial = " ".join(f"v({name})={levels[name]:.6g}" for name in PHASES)
    # the body ties pd low; here pd is a source of its own
    text = body(code, vctrl)
    if text.count("Xring vctrl 0 b0") != 1:
        raise MeasureError("the escape bench's ring line has changed, so pd cannot be driven")
    text = text.replace("Xring vctrl 0 b0", "Xring vctrl pd b0")
    vectors = " ".join(VECTORS)
    return f"""ring restarted through power-down from its latched state, band {code} at vctrl {vctrl:g}
{text}
.option rshunt=1e12
Vpd pd 0 PWL(0 0 {PARK_AT:g} 0 {PARK_AT + 20e-12:g} {{vdd}} {release:g} {{vdd}} {release + 20e-12:g} 0)
Ikick 0 ph0 PULSE(0 20u {release + KICK:g} 5p 5p 10p)
.ic {initial}
.save {vectors}
.tran {blocks.RING_STEP:g} {stop:g} 0 {blocks.RING_STEP:g}
.control
run
wrdata {data_file} {vectors}
.endc
.end
"""


def run_point(code, vctrl, polarity, directory, cycles):
    name = point_name(code, vctrl, polarity)
    log = spice.run(level_deck(code, vctrl, polarity), directory, f"{name}_level")
    found = spice.measures(log, [f"level_{phase}" for phase in PHASES])
    levels = {phase: found[f"level_{phase}"] for phase in PHASES}
    figures = {"latched_before": float(latched(levels, polarity))}
    if not figures["latched_before"]:
        levels = guess(polarity, spice.corner_value("vdd", 0.7))

    release = PARK_AT + cycles * REF_PERIOD
    stop = release + blocks.MODE_SETTLE + (blocks.MODE_CYCLES + 2) / 1.5e9
    spice.run(restart_deck(code, vctrl, levels, release, stop, f"{name}.txt"), directory, name)
    time, waves = spice.read_wrdata(Path(directory) / f"{name}.txt", len(VECTORS), stop)

    # still latched when pd rises, so the restart is what frees it
    before = (time > PARK_AT - 1e-9) & (time < PARK_AT)
    figures["latched_at_park"] = float(abs(waves[0][before].mean() - waves[4][before].mean()) < 0.1
                                       and np.ptp(waves[0][before]) < 0.1)
    try:
        mode = ring_mode(time, waves[:8], waves[8:], release, blocks.MODE_CYCLES,
                         blocks.MODE_TOLERANCE, blocks.MODE_SWING)
    except Latched:
        figures.update(escaped=0.0, latched_after=1.0)
        return figures
    except (Still, Unsettled) as error:
        print(f"{name}: {error}", file=sys.stderr)
        figures.update(escaped=0.0, latched_after=0.0)
        return figures
    figures.update(latched_after=0.0, in_order=float(mode["in_order"]),
                   period_spread_pct=mode["period_spread_pct"], f_ghz=mode["frequency"] / 1e9,
                   escaped=float(mode["in_order"]))
    return figures


def characterise(corner, points, cycles):
    return each_point(corner, points,
                      lambda code, vctrl, polarity, directory: run_point(code, vctrl, polarity, directory, cycles),
                      "ring_restart")


def checks(corner, figures):
    found = []
    for key, value in figures.items():
        point, _, figure = key.rpartition(".")
        if figure == "run_failed":
            found.append(f"{point} did not run")
        elif figure == "latched_at_park" and value != 1.0:
            found.append(f"{point} was not latched when pd rose")
        elif figure == "escaped" and value != 1.0 and f"{point}.run_failed" not in figures:
            found.append(f"{point} does not run in order after the restart")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(add_help=False)
    parser.add_argument("--point", type=parse_point, nargs="+",
                        help="band:vctrl pairs, bands 0, 6 and 15 at the held vctrl by default")
    parser.add_argument("--cycles", type=int, default=PARK_CYCLES,
                        help="reference cycles of power-down")
    args, rest = parser.parse_known_args(argv)
    points = args.point or [(code, blocks.WINDOW_MID) for code in CODES]
    return corners.run_each(__doc__, lambda corner: characterise(corner, points, args.cycles), rest, checks)


if __name__ == "__main__":
    sys.exit(main())
