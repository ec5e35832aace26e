"""The sign-off corners, for block runs outside sign-off."""

import os
import tomllib
from contextlib import contextmanager
from pathlib import Path

from cinchquad.spice import ROOT

LIMITS = ROOT / "signoff" / "cinch_quad.limits.toml"
MODELS = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}
# Crossings of the corner ranges, run by name only and outside sign-off
CROSSINGS = {
    "ss_cold": {"process": "ss", "vdd": 0.665, "temp": -40.0, "rscale": 1.15, "cscale": 1.15},
    "ff_hot_low": {"process": "ff", "vdd": 0.665, "temp": 125.0, "rscale": 0.85, "cscale": 0.85},
    "ss_hot_fast_rc": {"process": "ss", "vdd": 0.665, "temp": 125.0, "rscale": 0.85, "cscale": 0.85},
    "ff_cold_slow_rc": {"process": "ff", "vdd": 0.735, "temp": -40.0, "rscale": 1.15, "cscale": 1.15},
}
NAMES = ("CORNER", "PROCESS", "VDD", "TEMP", "RSCALE", "CSCALE", "HEADER", "NETLIST", "DIR")


def corners(path=LIMITS):
    """Corner settings by name, as the locked limits give them."""
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    found = {}
    for corner in table.get("corner", []):
        params = corner.get("params", {})
        found[corner["name"]] = {"process": corner["process"], "vdd": float(corner["vdd"]),
                                 "temp": float(corner["temp"]),
                                 "rscale": float(params["rscale"]),
                                 "cscale": float(params["cscale"])}
    if not found:
        raise ValueError(f"{path} holds no corner")
    return found


def header_text(corner):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    return "\n".join([f".include {pdk}/asap7/models/ngspice/{MODELS[corner['process']]}",
                      f".temp {corner['temp']:g}", f".param vdd={corner['vdd']:g}",
                      f".param rscale={corner['rscale']:g}", f".param cscale={corner['cscale']:g}",
                      ""])


@contextmanager
def at_corner(name, directory):
    """Set the sign-off environment for one corner, with its runs in directory/name.

    The cell netlists then come from build/netlist, as in a run by hand.
    """
    corner = {**corners(), **CROSSINGS}[name]
    directory = Path(directory) / name
    directory.mkdir(parents=True, exist_ok=True)
    header = directory / "corner.sp"
    header.write_text(header_text(corner))

    saved = {key: os.environ.get(f"SIGNOFF_{key}") for key in NAMES}
    os.environ.pop("SIGNOFF_NETLIST", None)
    os.environ.update({"SIGNOFF_CORNER": name, "SIGNOFF_PROCESS": corner["process"],
                       "SIGNOFF_VDD": f"{corner['vdd']:g}", "SIGNOFF_TEMP": f"{corner['temp']:g}",
                       "SIGNOFF_RSCALE": f"{corner['rscale']:g}",
                       "SIGNOFF_CSCALE": f"{corner['cscale']:g}",
                       "SIGNOFF_HEADER": str(header), "SIGNOFF_DIR": str(directory)})
    try:
        yield directory
    finally:
        for key, value in saved.items():
            if value is None:
                os.environ.pop(f"SIGNOFF_{key}", None)
            else:
                os.environ[f"SIGNOFF_{key}"] = value


def run_each(description, characterise, argv=None, checks=None, label=True):
    """Command line of a block script: characterise each chosen corner and print its figures.

    checks(corner, figures) returns the texts of the figures that fail. The
    exit status is 1 when a corner fails to run or a check fails.
    """
    import argparse
    import sys

    from cinchquad.measure import MeasureError
    from cinchquad.spice import SimulationError

    every = list(corners())
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--corner", nargs="+", choices=every, default=every)
    args = parser.parse_args(argv)
    failed = False
    for corner in args.corner:
        try:
            figures = characterise(corner)
        except (SimulationError, MeasureError) as error:
            print(f"{corner}: {error}", file=sys.stderr)
            failed = True
            continue
        for name, value in figures.items():
            print(f"{corner + '.' if label else ''}{name} = {value:.4g}")
        for text in (checks(corner, figures) if checks else []):
            print(f"{corner}: {text}", file=sys.stderr)
            failed = True
        sys.stdout.flush()
    return 1 if failed else 0
