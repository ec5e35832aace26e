#!/usr/bin/env python3
"""The ring released from power-down: bias start, phase order and frequency."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from cinchquad import blocks, corners, spice  # noqa: E402
from cinchquad.measure import MeasureError, frequency, rising_edges  # noqa: E402
from ring import START_CODE, start_order_ok  # noqa: E402

RELEASE = 2e-9
STOP = 30e-9
VCTRL = blocks.WINDOW_MID
PHASES = tuple(f"ph{k}" for k in range(8))
VECTORS = tuple(f"v({name})" for name in PHASES) + ("v(xring.vnb)", "v(xring.vpb)", "i(Vdd)")

# the bias must be up within the 32 cycles of the bias wait
BIAS_WAIT = 128e-9


def release_deck(data_file):
    """Ring at START_CODE powered down from its operating point, pd falling at RELEASE.

    As in the ring bench's start, a 0.3 fC kick into ph0 just after the
    release breaks the simulated ring's balance.
    """
    bits = "\n".join(f"Vb{k} b{k} 0 {{{bit}*vdd}}" for k, bit in enumerate(blocks.band_bits(START_CODE)))
    loads = "\n".join(f"Xload{k} ph{k} vdd 0 ring_load" for k in range(8))
    vectors = " ".join(VECTORS)
    return f"""* ring released from power-down
{spice.corner_header()}
{spice.leaf_cells(*blocks.RING_CELLS)}
{spice.levels('ring')}
{blocks.RING_LOAD}
.option method=trap rshunt=1e12
Vdd vdd 0 {{vdd}}
Vpd pd 0 PWL(0 {{vdd}} {RELEASE:g} {{vdd}} {RELEASE + 20e-12:g} 0)
Ikick 0 ph0 PULSE(0 20u {RELEASE + 50e-12:g} 5p 5p 10p)
Vctrl vctrl 0 {VCTRL:g}
{bits}
Xring vctrl pd b0 b1 b2 b3 {' '.join(PHASES)} vdd 0 ring
{loads}
.save {vectors}
.tran {blocks.RING_STEP:g} {STOP:g} 0 {blocks.RING_STEP:g}
.control
run
wrdata {data_file} {vectors}
.endc
.end
"""


def characterise(corner):
    with corners.at_corner(corner, spice.workdir("ring_release")) as directory:
        name = "release"
        spice.run(release_deck(f"{name}.txt"), directory, name)
        time, waves = spice.read_wrdata(directory / f"{name}.txt", len(VECTORS), STOP)
    phases, vnb, vpb, supply = waves[:8], waves[8], waves[9], -waves[10]
    end = vnb[-1]
    outside = np.where(np.abs(vnb - end) > 0.01 * end)[0]
    if len(outside) == 0 or time[outside[-1]] < RELEASE:
        raise MeasureError("vnb does not start at the release")
    settled = time[outside[-1]] - RELEASE
    late = time >= STOP - 5e-9
    edges = rising_edges(time[late], phases[0][late], 0.5 * (phases[0][late].max() + phases[0][late].min()))
    before = time < RELEASE
    return {"off_supply_ua": 1e6 * supply[before][-1],
            "vnb_settled_ns": 1e9 * settled,
            "vnb_v": end, "vpb_v": vpb[-1],
            "order_ok_from_10ns": float(start_order_ok(time, phases, 10e-9)),
            "f_clk_ghz": frequency(edges) / 1e9}


def checks(corner, figures):
    found = []
    if figures["order_ok_from_10ns"] != 1.0:
        found.append("the ring does not run in order after the release")
    if figures["vnb_settled_ns"] * 1e-9 > BIAS_WAIT:
        found.append("the bias is not up within the bias wait")
    return found


def main(argv=None):
    return corners.run_each(__doc__, characterise, argv, checks)


if __name__ == "__main__":
    sys.exit(main())
