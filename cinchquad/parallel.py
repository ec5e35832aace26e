"""Parallel devices of the cell netlists merged into one device of the summed fins."""

import os
import re
from pathlib import Path

# Only these parameters may ride along on a merged device. BSIM-CMG scales
# every current and charge with nfin, so a group that differs in nothing else
# is exactly one device of the summed fins; an area, perimeter or m= is a
# total and would not add up.
MERGED_PARAMETERS = ("l", "delvtrand")

# The symbols' own threshold draw. A group of N instances that each carry it
# merges into one device whose draw is scaled by 1/sqrt(N), the spread of the
# group's mean offset to first order. Any other random delvtrand stays apart.
DRAW = "{mismatch_sigma*agauss(0,1,1)}"
RANDOM = re.compile(r"gauss|unif|limit", re.I)

# A deck that reads a device's own values through an @ probe keeps every
# device, and so does every deck while EVERY_INSTANCE is set, for runs that
# compare the two. A noise analysis merges: BSIM-CMG's noise scales with nfin
# as its currents do, so a merged group's share is the sum of its instances'.
DEVICE_PROBE = re.compile(r"@[nm]\.", re.I)
EVERY_INSTANCE = "CINCHQUAD_EVERY_INSTANCE"


def joined_lines(path):
    """Lines of a netlist file with continuation lines joined."""
    lines = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def inlined_lines(path, seen=None):
    """Lines of a netlist with every .include it makes read in its place, once each."""
    seen = set() if seen is None else seen
    path = Path(path)
    if path in seen:
        return []
    if not path.exists():
        raise FileNotFoundError(f"netlist {path} does not exist")
    seen.add(path)
    lines = []
    for line in joined_lines(path):
        words = line.split()
        if words and words[0].lower() == ".include" and len(words) > 1:
            lines += inlined_lines(path.parent / words[1].strip("'\""), seen)
        else:
            lines.append(line)
    return lines


def group_key(words):
    """What a device must share with another to merge, and its fins; None for a device that stays.

    The key holds the nodes, the model and every parameter but nfin.
    """
    if not words or words[0][0] not in "Nn" or len(words) < 7:
        return None
    fins = None
    rest = []
    for word in words[6:]:
        name, _, value = word.partition("=")
        name = name.lower()
        if name == "nfin" and value.isdigit() and int(value) > 0 and fins is None:
            fins = int(value)
        elif name in MERGED_PARAMETERS and value:
            if name == "delvtrand" and value != DRAW and RANDOM.search(value):
                return None
            rest.append(f"{name}={value}")
        else:
            return None
    if fins is None:
        return None
    return tuple(words[1:6]) + tuple(sorted(rest)), fins


def scaled_draw(words, count):
    """A merged device's words with the symbols' draw scaled to a group of count instances."""
    if count < 2:
        return words
    return [f"delvtrand={DRAW[:-1]}/sqrt({count})}}" if word.lower() == f"delvtrand={DRAW}"
            else word for word in words]


def merged_parallel(lines):
    """Netlist lines with every group of parallel devices inside a .subckt as its first device.

    The first device of a group takes the group's summed fins and keeps its
    name and place, and its threshold draw is scaled by 1/sqrt(N) for a group
    of N instances (scaled_draw). Devices outside a subcircuit and every other
    line stay.
    """
    merged = []
    groups = None
    for line in lines:
        words = line.split()
        found = group_key(words) if groups is not None else None
        if found is None:
            merged.append(line)
        elif found[0] in groups:
            groups[found[0]][1] += found[1]
            groups[found[0]][2] += 1
        else:
            groups[found[0]] = [len(merged), found[1], 1]
            merged.append(words)
        key = words[0].lower() if words else ""
        if key == ".subckt" or key == ".ends":
            for place, fins, count in (groups or {}).values():
                first = [f"nfin={fins}" if word.lower().startswith("nfin=") else word
                         for word in merged[place]]
                merged[place] = " ".join(scaled_draw(first, count))
            groups = {} if key == ".subckt" else None
    return merged


def device_count(lines):
    return sum(1 for line in lines if line.lstrip()[:1] in ("N", "n"))


def mergeable(deck):
    """Whether a deck may run on merged cells: no device probe, and EVERY_INSTANCE not set."""
    return not (DEVICE_PROBE.search(deck) or os.environ.get(EVERY_INSTANCE))
