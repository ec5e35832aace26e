#!/usr/bin/env python3
"""How far each device group of the replica bias moves vnb and vpb, and its share at its instance count."""

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from cinchquad import corners, parallel, spice  # noqa: E402
from cinchquad.measure import MeasureError  # noqa: E402

SHIFT = 1e-3
VCTRL = 0.325
DRAW = re.compile(r"delvtrand=\{[^}]*\}")


def groups(lines):
    """Index, name and instance count of every merged device in the bias's subcircuit."""
    found = []
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0][0] in "Nn":
            count = re.search(r"/sqrt\((\d+)\)", line)
            found.append((index, words[0], int(count.group(1)) if count else 1))
    return found


def bias_deck(cells):
    return f"""* replica bias operating point
{spice.corner_header()}
.include "{cells}"
Vdd vdd 0 {{vdd}}
Vpd pd 0 0
Vctrl vctrl 0 {VCTRL:g}
Xbias vctrl pd vnb vpb vdd 0 replica_bias
.control
op
print v(vnb) v(vpb)
.endc
.end
"""


def operating_point(lines, directory, name, shifted=None):
    cells = Path(directory) / f"{name}_cells.sp"
    text = [DRAW.sub(f"delvtrand={SHIFT:g}", line) if index == shifted else line
            for index, line in enumerate(lines)]
    cells.write_text("\n".join(text) + "\n")
    log = spice.run(bias_deck(cells), directory, name)
    found = dict(re.findall(r"v\((vnb|vpb)\) = ([-+0-9.eE]+)", log))
    if set(found) != {"vnb", "vpb"}:
        raise MeasureError(f"{name}: vnb and vpb missing from the log")
    return float(found["vnb"]), float(found["vpb"])


def characterise(corner):
    figures = {}
    with corners.at_corner(corner, spice.workdir("bias_groups")) as directory:
        lines = parallel.merged_parallel(
            parallel.inlined_lines(spice.ROOT / "build" / "netlist" / "replica_bias.sp"))
        base = operating_point(lines, directory, "nominal")
        shares = {"vnb": 0.0, "vpb": 0.0}
        for index, name, count in groups(lines):
            moved = operating_point(lines, directory, "shift", index)
            sigma = spice.MISMATCH_SIGMA / math.sqrt(count)
            label = name.split("[")[0]
            for k, node in enumerate(("vnb", "vpb")):
                gain = (moved[k] - base[k]) / SHIFT
                if abs(gain) < 0.005:
                    continue
                figures[f"{label}.{node}_per_mv"] = gain
                figures[f"{label}.{node}_sigma_mv"] = 1e3 * abs(gain) * sigma
                shares[node] += (gain * sigma) ** 2
            figures[f"{label}.instances"] = count
        for node, total in shares.items():
            figures[f"{node}_sigma_mv"] = 1e3 * math.sqrt(total)
    return figures


def main(argv=None):
    return corners.run_each(__doc__, characterise, argv)


if __name__ == "__main__":
    sys.exit(main())
