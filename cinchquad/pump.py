"""Pump current and servo tracking at rest, with and without threshold mismatch."""

import math
from pathlib import Path

import numpy as np

from cinchquad import spice
from cinchquad.blocks import WINDOW_HIGH, WINDOW_LOW, WINDOW_MID, band_bits
from cinchquad.measure import MeasureError

CODES = tuple(range(16))
VCTRL = (WINDOW_LOW, WINDOW_MID, WINDOW_HIGH)
SEEDS = tuple(range(1, 17))

# The sink current at rest is the sum of the channel currents of the two dn
# steering switches, read by their names in cells/cp.sch.
SINK_SWITCHES = ("ndn", "ndnb")


def point_name(code, vctrl):
    return f"c{code}_v{round(vctrl * 1000)}"


def rest_deck(points, seed=None):
    """One .op a (code, vctrl) point with up and dn low, so both currents meet at the dummy node.

    The band bits are behavioural sources scaled by a select level, so that
    alter can change the code without restating vdd. Every point shares the
    deck's one mismatch draw.
    """
    if not points:
        raise MeasureError("no operating points asked for")
    first_code, first_vctrl = points[0]
    selects = "\n".join(f"Vsel{k} sel{k} 0 {bit}\nBb{k} b{k} 0 v=v(vdd)*v(sel{k})"
                        for k, bit in enumerate(band_bits(first_code)))
    steps = []
    for code, vctrl in points:
        name = point_name(code, vctrl)
        steps += [f"alter vctrl dc={vctrl:.6g}"]
        steps += [f"alter vsel{k} dc={bit}" for k, bit in enumerate(band_bits(code))]
        sink = " + ".join(f"@n.xcp.{switch}[ids]" for switch in SINK_SWITCHES)
        steps += ["op", f"let icp_{name} = {sink}", f"let track_{name} = v(xcp.dummy) - v(vctrl)",
                  f"let gate_{name} = v(xcp.source_gate)",
                  f"print icp_{name} track_{name} gate_{name}", "destroy all"]
    deck = f"""cp at rest
{spice.corner_header()}
{spice.leaf_cells('cp')}
.option rshunt=1e12
.nodeset v(iref)=0.35 v(xcp.dummy)={first_vctrl:.6g} v(xcp.source_gate)=0.38 v(xcp.tail)=0.1
Vdd vdd 0 {{vdd}}
Iref vdd iref 20u
Vctrl vctrl 0 {first_vctrl:.6g}
Vup up 0 0
Vupb upb 0 {{vdd}}
Vdn dn 0 0
Vdnb dnb 0 {{vdd}}
{selects}
Xcp up upb dn dnb b0 b1 b2 b3 iref vctrl vdd 0 cp
.control
{chr(10).join(steps)}
quit
.endc
.end
"""
    return deck if seed is None else spice.with_mismatch(deck, seed)


def read_rest(log, points):
    """Icp (A), tracking error (V) and source gate (V) of every point, from a rest run's log."""
    names = [f"{kind}_{point_name(code, vctrl)}" for code, vctrl in points
             for kind in ("icp", "track", "gate")]
    found = spice.measures(log, names)
    results = {}
    for code, vctrl in points:
        name = point_name(code, vctrl)
        icp, track, gate = (found[f"{kind}_{name}"] for kind in ("icp", "track", "gate"))
        if not all(math.isfinite(value) for value in (icp, track, gate)):
            raise MeasureError(f"{name}: a rest figure is not finite")
        if icp <= 0:
            raise MeasureError(f"{name}: sink current {icp:.3g} A is not positive")
        results[code, vctrl] = {"icp": icp, "track_v": track, "gate_v": gate}
    return results


def rest_points(directory, points, seed=None, name="rest"):
    """Rest figures of every (code, vctrl) point in one run, with the mismatch of seed or none."""
    points = list(points)
    stem = f"{name}_nominal" if seed is None else f"{name}_s{seed}"
    log = spice.run(rest_deck(points, seed), Path(directory), stem)
    return read_rest(log, points)


def rest(directory, code, vctrl, seed=None):
    """Icp (A) and the servo's tracking error (V) of one band code at a held vctrl."""
    result = rest_points(directory, [(code, vctrl)], seed, f"rest_{point_name(code, vctrl)}")
    return result[code, vctrl]


def spread_figures(nominal, values):
    """Mean, one sigma and the worst deviation of values, the last two as % of nominal or mean.

    sigma_pct is the sample standard deviation over the mean. worst_pct is the
    signed deviation from nominal that is largest in size.
    """
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise MeasureError("a spread needs two values or more")
    if not np.all(np.isfinite(values)) or not math.isfinite(nominal):
        raise MeasureError("a spread holds non-finite values")
    if nominal <= 0 or np.any(values <= 0):
        raise MeasureError("a pump current is not positive")
    mean = float(np.mean(values))
    deviations = 100 * (values / nominal - 1)
    return {"nominal": float(nominal), "mean": mean,
            "sigma_pct": float(100 * np.std(values, ddof=1) / mean),
            "worst_pct": float(deviations[np.argmax(np.abs(deviations))])}


def spread(directory, seeds=SEEDS, codes=CODES, voltages=VCTRL):
    """Icp and tracking spread over seeds at every (code, vctrl), one run a seed.

    Returns {(code, vctrl): {"icp": figures, "track_mv": figures}} where the Icp
    figures come from spread_figures and the tracking figures are the nominal
    value, mean and sigma in mV.
    """
    points = [(code, vctrl) for code in codes for vctrl in voltages]
    nominal = rest_points(directory, points)
    runs = [rest_points(directory, points, seed) for seed in seeds]
    table = {}
    for point in points:
        currents = [run[point]["icp"] for run in runs]
        tracks = np.array([run[point]["track_v"] for run in runs]) * 1e3
        table[point] = {
            "icp": spread_figures(nominal[point]["icp"], currents),
            "track_mv": {"nominal": nominal[point]["track_v"] * 1e3, "mean": float(np.mean(tracks)),
                         "sigma": float(np.std(tracks, ddof=1))},
        }
    return table


def worst(table, key="sigma_pct"):
    """The point of a spread table whose Icp figure is largest in size, and that figure."""
    if not table:
        raise MeasureError("an empty spread table")
    point = max(table, key=lambda p: abs(table[p]["icp"][key]))
    return point, table[point]["icp"][key]


