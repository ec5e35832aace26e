"""Parallel devices of the cell netlists merged into one, for decks without mismatch."""

import re
from pathlib import Path

# Only these parameters may ride along on a merged device. BSIM-CMG scales
# every current and charge with nfin, so a group that differs in nothing else
# is exactly one device of the summed fins; an area, perimeter or m= is a
# total and would not add up.
MERGED_PARAMETERS = ("l", "delvtrand")

# A deck that draws a threshold shift keeps every device, as does one that
# reads a device's own values (an @ probe, or a noise analysis, which names
# each device's share).
MISMATCH = re.compile(r"^\s*\.param\s.*\bmismatch_sigma\b", re.I | re.M)
DEVICE_PROBE = re.compile(r"@[nm]\.|^\s*\.?noise\s", re.I | re.M)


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
            rest.append(f"{name}={value}")
        else:
            return None
    if fins is None:
        return None
    return tuple(words[1:6]) + tuple(sorted(rest)), fins


def merged_parallel(lines):
    """Netlist lines with every group of parallel devices inside a .subckt as its first device.

    The first device of a group takes the group's summed fins and keeps its
    name and place. Devices outside a subcircuit and every other line stay.
    """
    merged = []
    groups = None
    for line in lines:
        words = line.split()
        key = words[0].lower() if words else ""
        if key == ".subckt":
            groups = {}
        elif key == ".ends":
            groups = None
        found = group_key(words) if groups is not None else None
        if found is None:
            merged.append(line)
            continue
        device, fins = found
        if device not in groups:
            groups[device] = len(merged)
            merged.append(" ".join(words))
            continue
        first = merged[groups[device]].split()
        index = next(k for k, word in enumerate(first) if word.lower().startswith("nfin="))
        first[index] = f"nfin={int(first[index].split('=', 1)[1]) + fins}"
        merged[groups[device]] = " ".join(first)
    return merged


def device_count(lines):
    return sum(1 for line in lines if line.lstrip()[:1] in ("N", "n"))


def mergeable(deck, header=None):
    """Whether a deck may run on merged cells: no mismatch anywhere and no device probe."""
    if MISMATCH.search(deck) or DEVICE_PROBE.search(deck):
        return False
    return not (header and Path(header).exists() and "mismatch_sigma" in Path(header).read_text())
