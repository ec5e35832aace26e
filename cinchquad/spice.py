"""Running ngspice decks and reading what they write."""

import os
import re
import subprocess
import sys
import threading
import time
from pathlib import Path

import numpy as np

from cinchquad import parallel


class SimulationError(Exception):
    pass


ROOT = Path(__file__).resolve().parent.parent

SPICEINIT = """set ngbehavior=hsa
set num_threads=1
set skywaterpdk=false
osdi {osdi}
"""


def osdi_path():
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    return f"{pdk}/asap7/models/osdi/bsimcmg.osdi"


def corner_header():
    """Lines that load models and corner parameters for a deck.

    Under signoff the header and cell netlist come from SIGNOFF_HEADER and
    SIGNOFF_NETLIST. Outside it we fall back to the typical corner and the
    netlists in build/netlist, so a bench can also be run by hand.
    """
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    lines = []
    if header:
        lines.append(f'.include "{header}"')
    else:
        pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
        lines += [f".include {pdk}/asap7/models/ngspice/7nm_TT.pm", ".temp 25",
                  ".param vdd=0.7", ".param rscale=1.0", ".param cscale=1.0"]
    if netlist:
        lines.append(f'.include "{netlist}"')
    return "\n".join(lines)


def levels(*names):
    """Include lines for hand-written levels above the leaf cells."""
    return "\n".join(f'.include "{ROOT}/build/netlist/{name}.sp"' for name in names)


def leaf_cells(*names):
    """Include lines for leaf cells when no signoff netlist is given."""
    if os.environ.get("SIGNOFF_NETLIST"):
        return ""
    return "\n".join(f'.include "{ROOT}/build/netlist/{name}.sp"' for name in names)


MISMATCH_SIGMA = 15e-3


def with_mismatch(deck, seed, sigma=MISMATCH_SIGMA):
    """The deck with a threshold shift of the given sigma drawn for every leaf device from seed.

    ngspice keeps the first .option seed and the last .param of a name. The seed
    therefore goes straight under the title, ahead of the sign-off header's own
    seed, and the sigma goes under the last .include, after every netlist's zero.
    """
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 1:
        raise ValueError(f"seed must be a positive integer, not {seed!r}")
    if not 0 <= sigma < 0.1:
        raise ValueError(f"sigma {sigma!r} V is outside 0 to 100 mV")
    lines = deck.splitlines()
    includes = []
    for index, line in enumerate(lines[1:], 1):
        words = line.lower().split() or [""]
        if words[0] == ".control":
            break
        if words[0] == ".include":
            includes.append(index)
        if words[0] == ".option" and any(word.startswith("seed") for word in words[1:]):
            raise ValueError("the deck sets its own seed")
        if words[0] == ".param" and "mismatch_sigma" in line.lower():
            raise ValueError("the deck sets its own mismatch_sigma")
    if not includes:
        raise ValueError("the deck includes no netlist")
    lines.insert(includes[-1] + 1, f".param mismatch_sigma={sigma:.6g}")
    lines.insert(1, f".option seed={seed}")
    return "\n".join(lines) + ("\n" if deck.endswith("\n") else "")


def corner_value(name, default):
    return float(os.environ.get(f"SIGNOFF_{name.upper()}", default))


def corner_value_text(name, default):
    return os.environ.get(f"SIGNOFF_{name.upper()}", default)


def workdir(default_name):
    path = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "runs" / default_name))
    path.mkdir(parents=True, exist_ok=True)
    return path


def corner_name():
    return os.environ.get("SIGNOFF_CORNER", "tt")


def stale_outputs(deck, directory, name):
    """The run's log and raw file, and every file that the deck's wrdata or write lines name."""
    directory = Path(directory)
    paths = [directory / f"{name}.log", directory / f"{name}.raw"]
    for line in deck.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() in ("wrdata", "write"):
            if "/" not in words[1] and "$" not in words[1]:
                paths.append(directory / words[1])
    return paths


def write_spiceinit(directory):
    """Write the folder's .spiceinit unless it already holds the same text.

    Benches start runs in one folder from several threads, and an ngspice that
    starts while another thread rewrites the file can read it empty, so the
    file is only replaced whole.
    """
    path = Path(directory) / ".spiceinit"
    text = SPICEINIT.format(osdi=osdi_path())
    if path.exists() and path.read_text() == text:
        return
    spare = path.with_name(f".spiceinit.{os.getpid()}.{threading.get_ident()}")
    spare.write_text(text)
    os.replace(spare, path)


def cell_netlist(path):
    """Whether an included file is a netlist of the cells: sign-off's, or one under build/netlist."""
    path = Path(path)
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if netlist and path == Path(netlist):
        return True
    return path.parent == ROOT / "build" / "netlist" and path.suffix == ".sp"


def merged_cells(deck, directory):
    """The deck on copies of its cell netlists with parallel devices merged, where it may be.

    Each merged copy is written into the run's folder, whole, since several
    threads may run decks there at once. A merged group of N instances draws
    its threshold shift at 1/sqrt(N) of a device's sigma. A deck with an @
    device probe, or any deck while parallel.EVERY_INSTANCE is set, comes back
    as it was (parallel.mergeable).
    """
    if not parallel.mergeable(deck):
        return deck
    lines = deck.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() == ".control":
            break
        if len(words) < 2 or words[0].lower() != ".include":
            continue
        source = Path(words[1].strip("'\""))
        if not cell_netlist(source):
            continue
        cells = parallel.inlined_lines(source)
        merged = parallel.merged_parallel(cells)
        if parallel.device_count(merged) == parallel.device_count(cells):
            continue
        text = f"* {source.name} with its parallel devices merged\n" + "\n".join(merged) + "\n"
        target = Path(directory) / f"merged_{source.stem}.spice"
        if not target.exists() or target.read_text() != text:
            spare = target.with_name(f"{target.name}.{os.getpid()}.{threading.get_ident()}")
            spare.write_text(text)
            os.replace(spare, target)
        lines[index] = f'.include "{target}"'
    return "\n".join(lines) + ("\n" if deck.endswith("\n") else "")


def run(deck, directory, name, timeout=None):
    """Run one deck in batch mode and return its log text.

    ASAP7 runs can stop early and still exit 0, so callers must check that
    every measure they need is present (see measures()) and read waveforms
    through read_wrdata, which checks the stop time. A deck runs on its cells
    with parallel devices merged (merged_cells).
    """
    directory = Path(directory)
    for path in stale_outputs(deck, directory, name):
        path.unlink(missing_ok=True)
    write_spiceinit(directory)
    deck = merged_cells(deck, directory)
    deck_path = directory / f"{name}.sp"
    deck_path.write_text(deck)
    log_path = directory / f"{name}.log"

    # progress on stderr, since stdout carries only the bench's figures
    corner = corner_name()
    print(f"ngspice {name} at {corner}: started", file=sys.stderr, flush=True)
    begin = time.monotonic()
    try:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=directory,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        print(f"ngspice {name} at {corner}: timed out after {time.monotonic() - begin:.1f} s",
              file=sys.stderr, flush=True)
        raise
    print(f"ngspice {name} at {corner}: ended after {time.monotonic() - begin:.1f} s",
          file=sys.stderr, flush=True)

    log = result.stdout + result.stderr
    log_path.write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited {result.returncode}, see {log_path}")
    # a singular-matrix warning during gmin stepping is not fatal (a MOS capacitor's
    # inner drain has no DC path); a run that then fails says so below
    for pattern in ("Timestep too small", "doAnalyses: TRAN:", "simulation(s) aborted",
                    "Error:", "gmin stepping failed\nWarning: source stepping failed"):
        if pattern.lower() in log.lower():
            raise SimulationError(f"{name}: ngspice reported '{pattern}', see {log_path}")
    return log


MEASURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)", re.M)


def measures(log, names):
    """Values of the named measures in a log; a missing one is an error."""
    found = {}
    for key, value in MEASURE.findall(log):
        found[key.lower()] = float(value)
    missing = [n for n in names if n.lower() not in found]
    if missing:
        raise SimulationError(f"measures missing from the log: {', '.join(missing)}")
    return {n: found[n.lower()] for n in names}


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$")


def tran_stop(deck):
    """Stop time of the deck's transient, from its .tran line (or tran in .control)."""
    found = []
    for line in deck.splitlines():
        words = line.lower().split()
        if len(words) >= 3 and words[0] in (".tran", "tran"):
            match = NUMBER.match(words[2])
            if not match:
                raise SimulationError(f"cannot read the stop time in '{line.strip()}'")
            found.append(float(match.group(1)) * SCALE.get(match.group(2), 1.0))
    if len(found) != 1:
        raise SimulationError(f"the deck has {len(found)} transients, not one")
    return found[0]


# A transient ends exactly on its stop time and wrdata writes nine digits, so the
# tolerance only covers the rounding of the stop time in the deck's text.
STOP_TOLERANCE = 1e-4


def read_wrdata(path, count, stop):
    """Read an ngspice wrdata file of `count` vectors as (time, [values]).

    A run that ends early can still exit 0 and leave a readable file, so the
    last time point must reach stop (the transient's stop time) within
    STOP_TOLERANCE of it.
    """
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path} was not written")
    if not stop > 0:
        raise SimulationError(f"{path}: stop time {stop!r} is not positive")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != 2 * count:
        raise SimulationError(f"{path}: expected {2 * count} columns, found {data.shape[1]}")
    times = data[:, 0]
    if times[-1] < stop * (1 - STOP_TOLERANCE):
        raise SimulationError(f"{path}: the record ends at {times[-1]:.6g} s, short of its stop "
                              f"time {stop:.6g} s")
    return times, [data[:, 2 * i + 1] for i in range(count)]
