#!/usr/bin/env python3
"""Mismatch decks on merged groups against every instance, on the ring seed bench."""

import argparse
import math
import os
import re
import statistics
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cinchquad import blocks, corners, parallel, spice  # noqa: E402
from cinchquad.measure import ring_mode  # noqa: E402

# Every instance of the IP's groups (up to 384 a group) makes a ring deck over a
# hundred times slower than the merged one, so both ways run on a copy of the
# cells with each group regrouped into at most this many instances of the same
# total fins. Each instance still carries 15 mV, so a group's mean offset is
# larger here than in the IP, which makes the merged deck's first-order
# approximation harder to meet, not easier.
INSTANCES = 16
CELLS = ("ring_stage", "band_cell", "replica_bias")


def regrouped(lines, most):
    """Cell lines with every group of over `most` parallel instances regrouped into `most`.

    The group's fins are shared out as evenly as whole fins allow, and every
    other line stays in its place.
    """
    result = []
    groups = None
    for line in lines:
        words = line.split()
        key = words[0].lower() if words else ""
        found = parallel.group_key(words) if groups is not None else None
        if found is None:
            result.append(line)
        elif found[0] in groups:
            groups[found[0]][1].append(found[1])
        else:
            groups[found[0]] = [len(result), [found[1]], words]
            result.append(None)
        if key == ".subckt":
            groups = {}
        elif key == ".ends":
            for place, fins, words in groups.values():
                count = min(len(fins), most)
                total = sum(fins)
                shares = [total // count + (1 if k < total % count else 0) for k in range(count)]
                result[place] = "\n".join(
                    " ".join([f"{words[0]}_{k}"] + [f"nfin={share}" if w.lower().startswith("nfin=")
                                                    else w for w in words[1:]])
                    for k, share in enumerate(shares))
            groups = None
    return [line for line in result if line is not None]


def write_cells(directory, most):
    """One netlist of the regrouped cells, and its device count."""
    text = []
    for cell in CELLS:
        lines = parallel.inlined_lines(spice.ROOT / "build" / "netlist" / f"{cell}.sp")
        text += regrouped(lines, most)
    path = Path(directory) / "cells_regrouped.sp"
    path.write_text("\n".join(text) + "\n")
    return path, parallel.device_count("\n".join(text).splitlines())


def read_figures(text):
    figures = {}
    for line in text.splitlines():
        name, sep, value = line.partition(" = ")
        if sep:
            try:
                figures[name.strip()] = float(value)
            except ValueError:
                pass
    return figures


def run_bench(corner, directory, netlist, seeds, workers, every):
    """The ring seed bench at one corner on the regrouped cells, merged or with every instance."""
    environment = dict(os.environ)
    environment.pop(parallel.EVERY_INSTANCE, None)
    if every:
        environment[parallel.EVERY_INSTANCE] = "1"
    with corners.at_corner(corner, directory) as path:
        environment.update({key: value for key, value in os.environ.items()
                            if key.startswith("SIGNOFF_")})
        environment["SIGNOFF_NETLIST"] = str(netlist)
        result = subprocess.run([sys.executable, str(spice.ROOT / "benches" / "ring_seeds.py"),
                                 "--seeds", str(seeds), "--workers", str(workers)],
                                capture_output=True, text=True, env=environment)
    (path / "figures.txt").write_text(result.stdout)
    (path / "progress.log").write_text(result.stderr)
    if result.returncode != 0:
        raise SystemExit(f"merge_check: ring_seeds at {corner} exited {result.returncode}, "
                         f"see {path / 'progress.log'}")
    return read_figures(result.stdout)


def quantities(figures, seeds):
    """Every frequency and pair delay that the bench read: its nominal value and each seed's."""
    names = {name.split("_", 1)[1] for name in figures
             if name.startswith("nominal_") and (name.endswith("_ghz") or name.endswith("_mean_deg"))}
    return {name: (figures[f"nominal_{name}"],
                   {seed: figures[f"s{seed}_{name}"] for seed in range(1, seeds + 1)
                    if f"s{seed}_{name}" in figures})
            for name in names}


# fewer seeds read both ways than this give no spread worth setting side by side
LEAST_SEEDS = 8


def compare(merged, every, seeds):
    """Lines that set each quantity's spread and mean shift, merged against every instance.

    Each quantity is compared over the seeds that gave it both ways.
    """
    lines = []
    one = quantities(merged, seeds)
    other = quantities(every, seeds)
    for name in sorted(set(one) & set(other)):
        (nominal_m, by_seed_m), (nominal_e, by_seed_e) = one[name], other[name]
        common = sorted(set(by_seed_m) & set(by_seed_e))
        if len(common) < LEAST_SEEDS:
            continue
        values_m = [by_seed_m[seed] for seed in common]
        values_e = [by_seed_e[seed] for seed in common]
        scale = 100 / nominal_m if name.endswith("_ghz") else 1.0
        unit = "%" if name.endswith("_ghz") else "deg"
        sigma_m = statistics.stdev(values_m) * scale
        sigma_e = statistics.stdev(values_e) * scale
        # one sigma of a sample's sigma, for the pair's combined sampling error
        error = math.hypot(sigma_m, sigma_e) / math.sqrt(2 * (len(common) - 1))
        shift = (statistics.fmean(values_m) - statistics.fmean(values_e)) * scale
        nominal_shift = (nominal_m - nominal_e) * scale
        lines.append(f"{name}: {len(common)} seeds, sigma merged {sigma_m:.3f} {unit}, "
                     f"every instance {sigma_e:.3f} {unit}, sampling error {error:.3f}, "
                     f"ratio {sigma_m / sigma_e if sigma_e else math.inf:.3f}, "
                     f"mean shift {shift:+.3f} {unit}, nominal shift {nominal_shift:+.4f} {unit}")
    return lines


# Same draws both ways: every instance gets an explicit shift from numpy's generator,
# and the merged deck takes each group at the mean of its instances' shifts, so one
# part is run both ways and only the merging differs.
SAME_POINT = {"code": 0, "vctrl": blocks.WINDOW_HIGH, "settle": 9e-9, "floor": 4.5e9}


def subcircuits(lines):
    found, current = {}, None
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = words[1]
            found[current] = [line]
        elif current:
            found[current].append(line)
            if words and words[0].lower() == ".ends":
                current = None
    return found


def drawn(lines, name, generator):
    """A subcircuit with an explicit shift on every device, and the same merged at each group's mean."""
    every = []
    for line in lines:
        if parallel.DRAW in line:
            line = line.replace(f"delvtrand={parallel.DRAW}",
                                f"delvtrand={spice.MISMATCH_SIGMA * generator.standard_normal():.6e}")
        every.append(line)
    every[0] = re.sub(r"^\.subckt \S+", f".subckt {name}", every[0])
    merged, groups = [], {}
    for line in every:
        words = line.split()
        shift = next((w.split("=", 1)[1] for w in words if w.lower().startswith("delvtrand=")), None)
        found = parallel.group_key([w for w in words if not w.lower().startswith("delvtrand=")])
        if found is None or shift is None:
            merged.append(line)
        elif found[0] in groups:
            groups[found[0]][1] += found[1]
            groups[found[0]][2].append(float(shift))
        else:
            groups[found[0]] = [len(merged), found[1], [float(shift)], words]
            merged.append(None)
    for place, fins, shifts, words in groups.values():
        kept = [w for w in words if not w.lower().startswith(("nfin=", "delvtrand="))]
        merged[place] = " ".join(kept + [f"nfin={fins}", f"delvtrand={statistics.fmean(shifts):.6e}"])
    return every, merged


def same_draws(corner, seed, netlist, directory):
    """One part's frequency and pair delays at SAME_POINT, with every instance and merged."""
    generator = np.random.default_rng(seed)
    cells = subcircuits(parallel.inlined_lines(netlist))
    text = {"every": list(cells["band_cell"]), "merged": list(cells["band_cell"])}
    for name in [f"ring_stage{k}" for k in range(4)] + ["replica_bias"]:
        every, merged = drawn(cells[name.rstrip("0123")], name, generator)
        text["every"] += every
        text["merged"] += merged
    ring = [re.sub(r"^(Xs(\d) .*) ring_stage$", r"\1 ring_stage\2", line)
            for line in (spice.ROOT / "build" / "netlist" / "ring.sp").read_text().splitlines()]
    found = {}
    with corners.at_corner(corner, directory) as path:
        for way, lines in text.items():
            cell_file = path / f"s{seed}_{way}_cells.sp"
            cell_file.write_text("\n".join([".param mismatch_sigma=0"] + lines + ring) + "\n")
            saved = os.environ.get("SIGNOFF_NETLIST")
            os.environ["SIGNOFF_NETLIST"] = str(cell_file)
            os.environ[parallel.EVERY_INSTANCE] = "1"
            try:
                stop = (blocks.MODE_RELEASE + SAME_POINT["settle"]
                        + (blocks.MODE_CYCLES + 2) / SAME_POINT["floor"])
                deck = blocks.ring_deck(SAME_POINT["code"], SAME_POINT["vctrl"], stop, f"s{seed}_{way}.txt",
                                        blocks.RING_STEP, phases=blocks.MODE_NODES,
                                        release=blocks.MODE_RELEASE)
                # the ring level is in the cell file, with a subcircuit for each stage
                deck = "\n".join(line for line in deck.splitlines()
                                 if not line.endswith('/ring.sp"')) + "\n"
                spice.run(deck, path, f"s{seed}_{way}")
            finally:
                os.environ.pop(parallel.EVERY_INSTANCE, None)
                os.environ.pop("SIGNOFF_NETLIST", None)
                if saved is not None:
                    os.environ["SIGNOFF_NETLIST"] = saved
            time, waves = spice.read_wrdata(path / f"s{seed}_{way}.txt", len(blocks.MODE_NODES), stop)
            mode = ring_mode(time, waves[:8], waves[8:], blocks.MODE_RELEASE, blocks.MODE_CYCLES,
                             blocks.MODE_TOLERANCE, blocks.MODE_SWING)
            found[way] = (mode["frequency"], [pair["mean"] for pair in mode["pairs"]])
    return found


def main(argv=()):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seeds", type=int, default=16)
    parser.add_argument("--workers", type=int, default=4, help="ngspice runs at once, each way")
    parser.add_argument("--instances", type=int, default=INSTANCES)
    parser.add_argument("--corner", nargs="+", choices=list(corners.corners()),
                        default=["tt", "ff_cold"])
    parser.add_argument("--same-draws", type=int, nargs="+", metavar="SEED",
                        help="instead, run these parts both ways with the same draws at band 0 and 0.45 V")
    options = parser.parse_args(argv)
    top = spice.ROOT / "build" / "runs" / "merge_check"
    top.mkdir(parents=True, exist_ok=True)
    netlist, count = write_cells(top, options.instances)
    print(f"regrouped cells: at most {options.instances} instances a group, {count} devices")
    if options.same_draws:
        for corner in options.corner:
            for seed in options.same_draws:
                found = same_draws(corner, seed, netlist, top / "same")
                (every, pairs_every), (merged, pairs_merged) = found["every"], found["merged"]
                moved = max(abs(a - b) for a, b in zip(pairs_merged, pairs_every))
                print(f"{corner}: part {seed}: every instance {every / 1e9:.4f} GHz, merged "
                      f"{merged / 1e9:.4f} GHz ({100 * (merged / every - 1):+.2f} %), pair delays "
                      f"apart by at most {moved:.3f} deg")
                sys.stdout.flush()
        return 0
    for corner in options.corner:
        merged = run_bench(corner, top / "merged", netlist, options.seeds, options.workers, False)
        every = run_bench(corner, top / "every", netlist, options.seeds, options.workers, True)
        for name in ("mode_failures",):
            print(f"{corner}: {name} merged {merged.get(name)}, every instance {every.get(name)}")
        lines = compare(merged, every, options.seeds)
        if not lines:
            print(f"merge_check: no quantity at {corner} was read on {LEAST_SEEDS} or more seeds "
                  "both ways", file=sys.stderr)
            return 1
        for line in lines:
            print(f"{corner}: {line}")
        sys.stdout.flush()
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
