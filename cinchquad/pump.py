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
SINK_SWITCHES = tuple(f"{side}{k}" for side in ("ndn", "ndnb") for k in range(1, 5))
OPEN, SHORT = 1e15, 1e-3


def point_name(code, vctrl):
    return f"c{code}_v{round(vctrl * 1000)}"


def rest_deck(points, seed=None):
    """Two .op runs a (code, vctrl) point, the first at rest and the second held.

    At rest up and dn are low, so both currents meet at the dummy node and the
    servo sets the source gate. The held run then turns up and dn on with the
    source gate and dummy node forced to their rest values, as their capacitors
    hold them at the start of a pulse, and the current into vctrl is Iup - Idn.
    The forcing sources sit behind resistors of 1e15 Ohm while at rest. The band
    bits and switches are behavioural sources scaled by select levels, so that
    alter can change them without restating vdd. Every point shares the deck's
    one mismatch draw.
    """
    if not points:
        raise MeasureError("no operating points asked for")
    first_code, first_vctrl = points[0]
    selects = "\n".join(f"Vsel{k} sel{k} 0 {bit}\nBb{k} b{k} 0 v=v(vdd)*v(sel{k})"
                        for k, bit in enumerate(band_bits(first_code)))
    sink = " + ".join(f"@n.xcp.{switch}[ids]" for switch in SINK_SWITCHES)
    steps = []
    for code, vctrl in points:
        name = point_name(code, vctrl)
        steps += [f"alter vctrl dc={vctrl:.6g}", "alter von dc=0", f"alter rgate={OPEN:g}",
                  f"alter rdummy={OPEN:g}"]
        steps += [f"alter vsel{k} dc={bit}" for k, bit in enumerate(band_bits(code))]
        steps += ["op", f"let icp_{name} = {sink}", f"let track_{name} = v(xcp.dummy) - v(vctrl)",
                  f"let gate_{name} = v(xcp.source_gate)", f"print icp_{name} track_{name} gate_{name}",
                  "let held_gate = v(xcp.source_gate)",
                  "let held_dummy = v(xcp.dummy)", "alter vgate dc=$&held_gate",
                  "alter vdummy dc=$&held_dummy", f"alter rgate={SHORT:g}", f"alter rdummy={SHORT:g}",
                  "alter von dc=1", "op", f"let down_{name} = {sink}", f"let net_{name} = i(vctrl)",
                  f"print down_{name} net_{name}", "destroy all"]
    deck = f"""cp at rest
{spice.corner_header()}
{spice.leaf_cells('cp')}
.option rshunt=1e12
.nodeset v(iref)=0.35 v(xcp.dummy)={first_vctrl:.6g} v(xcp.source_gate)=0.38 v(xcp.tail)=0.1
Vdd vdd 0 {{vdd}}
Iref vdd iref 20u
Vctrl vctrl 0 {first_vctrl:.6g}
Von on 0 0
Bup up 0 v=v(vdd)*v(on)
Bupb upb 0 v=v(vdd)*(1-v(on))
Bdn dn 0 v=v(vdd)*v(on)
Bdnb dnb 0 v=v(vdd)*(1-v(on))
Vgate gate_force 0 0.38
Rgate gate_force xcp.source_gate {OPEN:g}
Vdummy dummy_force 0 {first_vctrl:.6g}
Rdummy dummy_force xcp.dummy {OPEN:g}
{selects}
Xcp up upb dn dnb b0 b1 b2 b3 iref 0 vctrl vdd 0 cp
.control
{chr(10).join(steps)}
quit
.endc
.end
"""
    return deck if seed is None else spice.with_mismatch(deck, seed)


KINDS = ("icp", "track", "gate", "down", "net")


def read_rest(log, points):
    """Figures of every point from a rest run's log.

    icp (A) and track_v (V) are the sink current and dummy minus vctrl at
    rest, gate_v the source gate, and mismatch_pct the held up/down mismatch,
    200 (Iup - Idn) / (Iup + Idn).
    """
    names = [f"{kind}_{point_name(code, vctrl)}" for code, vctrl in points for kind in KINDS]
    found = spice.measures(log, names)
    results = {}
    for code, vctrl in points:
        name = point_name(code, vctrl)
        icp, track, gate, down, net = (found[f"{kind}_{name}"] for kind in KINDS)
        if not all(math.isfinite(value) for value in (icp, track, gate, down, net)):
            raise MeasureError(f"{name}: a rest figure is not finite")
        up = down + net
        if icp <= 0 or down <= 0 or up <= 0:
            raise MeasureError(f"{name}: sink {icp:.3g} A, held up {up:.3g} A and down {down:.3g} A "
                               "are not all positive")
        results[code, vctrl] = {"icp": icp, "track_v": track, "gate_v": gate,
                                "mismatch_pct": 200 * (up - down) / (up + down)}
    return results


def rest_points(directory, points, seed=None, name="rest"):
    """Rest figures of every (code, vctrl) point in one run, with the mismatch of seed or none."""
    points = list(points)
    stem = f"{name}_nominal" if seed is None else f"{name}_s{seed}"
    log = spice.run(rest_deck(points, seed), Path(directory), stem)
    return read_rest(log, points)


def rest(directory, code, vctrl, seed=None):
    """Rest figures of one band code at a held vctrl, as read_rest gives them."""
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


def offsets(nominal, values):
    """Nominal, mean, one sigma and the value largest in size of a figure that centres on zero."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise MeasureError("an offset spread needs two finite values or more")
    return {"nominal": float(nominal), "mean": float(np.mean(values)),
            "sigma": float(np.std(values, ddof=1)),
            "worst": float(values[np.argmax(np.abs(values))])}


def spread(directory, seeds=SEEDS, codes=CODES, voltages=VCTRL):
    """Spread over seeds at every (code, vctrl), one run a seed and one without mismatch.

    Returns {(code, vctrl): {"icp": ..., "track_mv": ..., "mismatch_pct": ...}},
    Icp's figures as spread_figures gives them and the other two as offsets.
    """
    points = [(code, vctrl) for code in codes for vctrl in voltages]
    nominal = rest_points(directory, points)
    runs = [rest_points(directory, points, seed) for seed in seeds]
    table = {}
    for point in points:
        table[point] = {
            "icp": spread_figures(nominal[point]["icp"], [run[point]["icp"] for run in runs]),
            "track_mv": offsets(nominal[point]["track_v"] * 1e3,
                                [run[point]["track_v"] * 1e3 for run in runs]),
            "mismatch_pct": offsets(nominal[point]["mismatch_pct"],
                                    [run[point]["mismatch_pct"] for run in runs]),
        }
    return table


def worst(table, figure="icp", key="sigma_pct"):
    """The point of a spread table where a figure is largest in size, and that figure."""
    if not table:
        raise MeasureError("an empty spread table")
    point = max(table, key=lambda p: abs(table[p][figure][key]))
    return point, table[point][figure][key]




def main(argv=None):
    import argparse

    from cinchquad import corners

    parser = argparse.ArgumentParser(description="Pump current and tracking spread over seeds at rest.")
    parser.add_argument("--corner", nargs="+", default=["tt", "ss_hot", "ff_cold"])
    parser.add_argument("--seeds", type=int, default=len(SEEDS))
    parser.add_argument("--codes", type=int, nargs="+", default=list(CODES))
    args = parser.parse_args(argv)
    for corner in args.corner:
        with corners.at_corner(corner, spice.workdir("pump")) as directory:
            table = spread(directory, range(1, args.seeds + 1), args.codes)
        for (code, vctrl), entry in table.items():
            icp, track, updown = entry["icp"], entry["track_mv"], entry["mismatch_pct"]
            print(f"{corner} code {code} vctrl {vctrl:.3f}: Icp {icp['nominal'] * 1e6:.2f} uA, "
                  f"sigma {icp['sigma_pct']:.2f} %, worst {icp['worst_pct']:+.2f} %, "
                  f"track sigma {track['sigma']:.2f} mV, up/down sigma {updown['sigma']:.2f} % "
                  f"worst {updown['worst']:+.2f} %")
        point, sigma = worst(table)
        print(f"{corner} worst sigma {sigma:.2f} % at code {point[0]} vctrl {point[1]:.3f}")


if __name__ == "__main__":
    main()
