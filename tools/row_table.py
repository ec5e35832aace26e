#!/usr/bin/env python3
"""Markdown tables of the locked rows from the bench logs of a sign-off run, for README and datasheet.

`compare OUT1 OUT2` gives every row's figure and margin at each corner in two runs
(the 1x and 2x wire loads) and the change of the margin; `corners OUT` gives every
row at the corners of one run (the crossings). Figures are read from the run's
spec/values.csv; a row with no figure at a corner is shown as "no value".
"""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "cinch_quad.limits.toml"


def rows(limits=LIMITS):
    with open(limits, "rb") as handle:
        return tomllib.load(handle)["spec"]


def values(out):
    """Figures by (row, corner) from a run's spec/values.csv, which sign-off writes."""
    path = Path(out) / "spec" / "values.csv"
    if not path.exists():
        raise SystemExit(f"{path} does not exist")
    found = {}
    corners = []
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                found[record["row"], record["where"]] = float(record["value"])
            except ValueError as error:
                raise SystemExit(f"{path}: {record}: {error}") from error
            if record["where"] not in corners:
                corners.append(record["where"])
    return found, corners


def margin(row, value):
    if value is None:
        return None
    if "max" in row:
        return row["max"] - value
    return value - row["min"]


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    bound = f"at most {row['max']:g}" if "max" in row else f"at least {row['min']:g}"
    return bound + unit + (" (goal)" if row.get("stretch") else "")


def number(value):
    return "no value" if value is None else f"{value:.4g}"


def applies(row, corner):
    return row.get("corners") is None or corner in row["corners"]


def compare_table(first, second, corners, spec_rows):
    first, second = values(first)[0], values(second)[0]
    lines = ["| Row | Limit | Corner | 1x figure | 1x margin | 2x figure | 2x margin | change of margin |",
             "|---|---|---|---|---|---|---|---|"]
    for row in spec_rows:
        for corner in corners:
            if not applies(row, corner):
                continue
            one, two = first.get((row["name"], corner)), second.get((row["name"], corner))
            if one is None and two is None:
                continue
            margins = margin(row, one), margin(row, two)
            change = None if None in margins else margins[1] - margins[0]
            lines.append(f"| {row['name']} | {limit_text(row)} | {corner} | {number(one)} | "
                         f"{number(margins[0])} | {number(two)} | {number(margins[1])} | {number(change)} |")
    return "\n".join(lines)


def corners_table(out, corners, spec_rows):
    found = values(out)[0]
    lines = ["| Row | Limit | " + " | ".join(corners) + " |", "|---|---|" + "---|" * len(corners)]
    for row in spec_rows:
        cells = []
        for corner in corners:
            value = found.get((row["name"], corner))
            mark = ""
            if value is not None and margin(row, value) < 0:
                mark = ", missed"
            cells.append(number(value) + mark)
        if all(cell == "no value" for cell in cells):
            continue
        lines.append(f"| {row['name']} | {limit_text(row)} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    compare = commands.add_parser("compare")
    compare.add_argument("first", type=Path)
    compare.add_argument("second", type=Path)
    table = commands.add_parser("corners")
    table.add_argument("out", type=Path)
    args = parser.parse_args(argv)
    spec_rows = rows()
    if args.command == "compare":
        corners = values(args.first)[1]
        print(compare_table(args.first, args.second, corners, spec_rows))
    else:
        corners = values(args.out)[1]
        print(corners_table(args.out, corners, spec_rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
