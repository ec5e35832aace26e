#!/usr/bin/env python3
"""Replica bias operating points: the OTA tail's drain-source voltage over the control window."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from cinchquad import spice  # noqa: E402
from cinchquad.corners import at_corner  # noqa: E402

VOLTAGES = (0.20, 0.325, 0.45)
CORNERS = ("tt", "ss_hot", "ff_cold", "ss_cold")
NODES = {"supply": "vdd", "tail": "xbias.tail", "replica": "xbias.replica",
         "nbias": "xbias.nbias", "vnb": "vnb", "vpb": "vpb"}


def op_deck(vctrl):
    """The replica bias alone with vctrl forced, and its operating point."""
    lines = [f"* replica bias at vctrl {vctrl}", spice.corner_header(),
             spice.leaf_cells("replica_bias"),
             "Vdd vdd 0 {vdd}", f"Vctrl vctrl 0 {vctrl:g}",
             "xbias vctrl 0 vnb vpb vdd 0 replica_bias",
             ".control", "op"]
    lines += [f"let {name} = v({node})" for name, node in NODES.items()]
    lines += ["print " + " ".join(NODES), "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def operating_point(vctrl, directory):
    log = spice.run(op_deck(vctrl), directory, f"bias_{round(vctrl * 1000)}")
    return spice.measures(log, list(NODES))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", choices=CORNERS,
                        help="corner to run (default: all four)")
    args = parser.parse_args()
    root = spice.ROOT / "build" / "runs" / "bias"
    for corner in args.corner or CORNERS:
        with at_corner(corner, root) as directory:
            worst = None
            for vctrl in VOLTAGES:
                point = operating_point(vctrl, directory)
                vds = point["supply"] - point["tail"]
                offset = point["replica"] - point["nbias"]
                print(f"{corner} vctrl {vctrl:.3f} V: tail vds {1e3 * vds:.1f} mV, "
                      f"replica minus nbias {1e3 * offset:+.2f} mV, vnb {point['vnb']:.4f} V, "
                      f"vpb {point['vpb']:.4f} V")
                worst = vds if worst is None else min(worst, vds)
            print(f"{corner}_tail_vds_min_mv = {1e3 * worst:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spice.SimulationError as error:
        print(f"bias: {error}", file=sys.stderr)
        sys.exit(1)
