#!/usr/bin/env python3
"""Add an estimated wire capacitance to every local net of every subcircuit, and the mismatch default."""

import argparse
import re
import sys

WIRE_CAP_FF = 0.15
PREFIX = "Cwire_"
MISMATCH = "mismatch_sigma"
TWO_NODE = set("RCLVIDBF H".replace(" ", ""))
FOUR_NODE = set("EG")


class NetlistError(Exception):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def strip_comment(line):
    if line.lstrip().startswith("*"):
        return ""
    line = re.split(r"\s;|\s\$\s|^\$", line)[0]
    return line.strip()


def element_nodes(tokens):
    name = tokens[0]
    kind = name[0].upper()
    body = [t for t in tokens[1:] if "=" not in t and not t.startswith("{")]
    if kind in ("N", "M", "X"):
        # nodes come before the model or subcircuit name
        if len(body) < 2:
            raise NetlistError(f"element {name} has no nodes")
        return body[:-1]
    if kind in FOUR_NODE:
        if len(body) < 4:
            raise NetlistError(f"element {name} needs four nodes")
        return body[:4]
    if kind in TWO_NODE:
        if len(body) < 2:
            raise NetlistError(f"element {name} needs two nodes")
        return body[:2]
    raise NetlistError(f"element {name} is of a kind this script does not read")


def parse_subcircuits(text):
    subcircuits = []
    current = None
    for line in logical_lines(text):
        line = strip_comment(line)
        if not line:
            continue
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {tokens[1]} opens inside {current['name']}")
            if len(tokens) < 2:
                raise NetlistError(".subckt without a name")
            ports = [t for t in tokens[2:] if "=" not in t]
            current = {"name": tokens[1], "ports": ports, "nets": []}
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends outside a subcircuit")
            subcircuits.append(current)
            current = None
        elif keyword.startswith("."):
            continue
        elif current is not None:
            for node in element_nodes(tokens):
                if node not in current["nets"]:
                    current["nets"].append(node)
    if current is not None:
        raise NetlistError(f"subcircuit {current['name']} has no .ends")
    return subcircuits


def local_nets(subcircuit):
    ports = {p.lower() for p in subcircuit["ports"]}
    return [n for n in subcircuit["nets"] if n.lower() not in ports and n != "0"]


def wire_lines(subcircuit, factor):
    ports = [p.lower() for p in subcircuit["ports"]]
    reference = "vss" if "vss" in ports else "0"
    value = f"{{{WIRE_CAP_FF * factor:g}f*cscale}}"
    lines = []
    for net in local_nets(subcircuit):
        safe = re.sub(r"[^A-Za-z0-9_]", "_", net)
        lines.append(f"{PREFIX}{safe} {net} {reference} {value}")
    return lines


def add_wire_loads(text, factor):
    if factor <= 0:
        raise NetlistError("wire factor must be positive")
    if PREFIX in text:
        raise NetlistError("netlist already carries wire loads")
    subcircuits = {s["name"]: s for s in parse_subcircuits(text)}
    if not subcircuits:
        raise NetlistError("no subcircuit found")
    out = []
    current = None
    for raw in text.splitlines():
        tokens = strip_comment(raw).split()
        if tokens and tokens[0].lower() == ".subckt":
            current = tokens[1]
        if tokens and tokens[0].lower() == ".ends" and current is not None:
            loads = wire_lines(subcircuits[current], factor)
            if loads:
                out.append(f"* wire loads, {WIRE_CAP_FF * factor:g} fF a net")
                out.extend(loads)
            current = None
        out.append(raw)
    return "\n".join(out) + "\n"


def add_mismatch_default(text):
    """Give mismatch_sigma a default of zero where the devices use it."""
    if not re.search(rf"\b{MISMATCH}\b", text):
        return text
    if re.search(rf"^\.param\s+{MISMATCH}\b", text, re.M | re.I):
        raise NetlistError(f"netlist already sets {MISMATCH}")
    lines = text.splitlines()
    first = next(i for i, line in enumerate(lines) if strip_comment(line).lower().startswith(".subckt"))
    # the last .param of a name wins, so a bench sets its sigma after every include
    lines.insert(first, f".param {MISMATCH}=0")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("output")
    parser.add_argument("--factor", type=float, default=1.0)
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            text = handle.read()
        result = add_mismatch_default(add_wire_loads(text, args.factor))
    except (OSError, NetlistError) as error:
        print(f"wireload: {args.netlist}: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
