#!/usr/bin/env python3
"""Ring, replica bias, pump and hold switch supply currents with pd low and with pd high, by operating point."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from cinchquad import corners, spice  # noqa: E402
from cinchquad.blocks import RING_CELLS, WINDOW_HIGH, WINDOW_LOW, WINDOW_MID, band_bits  # noqa: E402
from cinchquad.measure import MeasureError  # noqa: E402

PUMP_CODE = 15
RING_CODE = 8
FORCED_VCTRL = (WINDOW_LOW, WINDOW_MID, WINDOW_HIGH)
IREF = 20e-6

# a block fails when power-down leaves more than this share of its running current
CUT_LIMIT = 0.01


def vctrl_label(vctrl):
    return f"v{round(vctrl * 1000)}"


def bench_iref(names):
    """iref for each pump from a PMOS mirror on the bench supply, so an opened input sees a real source."""
    lines = [f"Ibias bias_diode 0 {IREF:g}",
             "Nbias_diode bias_diode bias_diode vbench vbench pmos_lvt L=40n nfin=16"]
    for name in names:
        lines += [f"Nbias_{name} source_{name} bias_diode vbench vbench pmos_lvt L=40n nfin=16",
                  f"Viref_{name} source_{name} iref_{name} 0"]
    return lines


def pump_copy(name, pd, up, down, vctrl):
    """One pump at code PUMP_CODE on its own supply meter, with vctrl forced through a meter."""
    level = {0: "0", 1: "vdd"}
    bits = " ".join(level[(PUMP_CODE >> bit) & 1] for bit in range(4))
    return [f"Vsupply_{name} vdd vdd_{name} 0",
            f"Vctrl_{name} vctrl_{name} 0 {vctrl:g}",
            f"X{name} {level[up]} {level[1 - up]} {level[down]} {level[1 - down]} {bits} iref_{name} "
            f"{level[pd]} vctrl_{name} vdd_{name} 0 cp"]


def hold_copy(name, pd, hold, vctrl=None):
    """One hold switch on its own supply meter, into the filter or onto a forced vctrl."""
    level = {0: "0", 1: "vdd"}
    lines = [f"Vsupply_{name} vdd vdd_{name} 0",
             f"X{name} {level[hold]} {level[pd]} vctrl_{name} vdd_{name} 0 hold_switch"]
    if vctrl is None:
        return lines + [f"Xfilter_{name} vctrl_{name} 0 lpf"]
    return lines + [f"Vctrl_{name} vctrl_{name} 0 {vctrl:g}"]


# In power-down hold is low, so the PFD is not cleared, and with fb stopped up
# stays high after the next ref edge. The powered-down pumps run in that state.
PUMPS = [("pump_running", 0, 0, 0, WINDOW_MID)]
PUMPS += [(f"pump_off_{vctrl_label(v)}", 1, 1, 0, v) for v in FORCED_VCTRL]
HOLDS = [("hold_released", 0, 0, WINDOW_MID), ("hold_holding", 0, 1, None)]
HOLDS += [(f"hold_off_{vctrl_label(v)}", 1, 0, v) for v in FORCED_VCTRL]
HOLDS += [("hold_off_held", 1, 1, WINDOW_MID)]


# One deck a group, because the three small decks take 2.7 s at tt and one deck with
# every copy 11.6 s.
GROUPS = {"pump_running": (PUMPS[:1], []), "pump_off": (PUMPS[1:], []), "hold": ([], HOLDS)}


def readings(pumps=PUMPS, holds=HOLDS):
    """Names of the operating points' readings and the vectors they are read from."""
    names = {}
    for name, *_ in pumps:
        names.update({f"{name}_vdd_a": f"i(Vsupply_{name})", f"{name}_iref_a": f"i(Viref_{name})",
                      f"{name}_vctrl_a": f"i(Vctrl_{name})", f"{name}_pin_v": f"v(iref_{name})"})
    for name, _, _, vctrl in holds:
        names[f"{name}_vdd_a"] = f"i(Vsupply_{name})"
        if vctrl is not None:
            names[f"{name}_vctrl_a"] = f"i(Vctrl_{name})"
    return names


def op_deck(pumps, holds):
    """One deck of operating points of the given copies."""
    lines = ["* pump and hold switch, pd low and high", spice.corner_header(),
             spice.leaf_cells("cp", "hold_switch", "lpf"), ".option rshunt=1e12",
             "Vdd vdd 0 {vdd}", "Vbench vbench 0 {vdd}"]
    if pumps:
        lines += bench_iref([name for name, *_ in pumps])
    for name, pd, up, down, vctrl in pumps:
        lines += pump_copy(name, pd, up, down, vctrl)
    for name, pd, hold, vctrl in holds:
        lines += hold_copy(name, pd, hold, vctrl)

    # nodesets keep the running pump clear of a singular matrix at a thermal node
    vdd = spice.corner_value("vdd", 0.7)
    sets = []
    for name, pd, *_ in pumps:
        if pd:
            sets += [f"v(x{name}.iref_gate)=0", f"v(x{name}.source_gate)={vdd:g}"]
        else:
            sets += [f"v(x{name}.{node})={value:g}" for node, value in
                     (("iref_gate", 0.35), ("dummy", WINDOW_MID), ("source_gate", 0.38), ("tail", 0.1))]
    if sets:
        lines.append(".nodeset " + " ".join(sets))

    names = readings(pumps, holds)
    lines += [".control", "op"] + [f"let {name} = {vector}" for name, vector in names.items()]
    lines += ["print " + " ".join(names), "quit", ".endc", ".end", ""]
    return "\n".join(lines), list(names)


def largest(values):
    """The value largest in size, with its sign."""
    values = list(values)
    if not values:
        raise MeasureError("no values to choose from")
    return max(values, key=abs)


def check_readings(point, names):
    """Every reading the figures need is there, and every one is finite."""
    missing = [name for name in names if name not in point]
    if missing:
        raise MeasureError(f"readings missing: {', '.join(missing)}")
    for name, value in point.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")


def figures_from(point):
    """Currents of both blocks from the operating point's readings (A and V).

    Supply currents are positive drawn from vdd, iref positive into the pin and
    the vctrl figures positive from the block into vctrl. Powered-down figures
    are the worst over the forced vctrl (and, for the hold switch, hold high).
    """
    check_readings(point, readings())
    off = [f"pump_off_{vctrl_label(v)}" for v in FORCED_VCTRL]
    hold_off = [f"hold_off_{vctrl_label(v)}" for v in FORCED_VCTRL]
    running = point["pump_running_vdd_a"] + point["pump_running_iref_a"]
    if running <= 0 or point["hold_holding_vdd_a"] <= 0:
        raise MeasureError("a running block draws no current")
    figures = {
        "pump_running_vdd_ua": 1e6 * point["pump_running_vdd_a"],
        "pump_running_iref_ua": 1e6 * point["pump_running_iref_a"],
        "pump_running_pin_v": point["pump_running_pin_v"],
        "pump_off_vdd_na": 1e9 * largest(point[f"{name}_vdd_a"] for name in off),
        "pump_off_iref_na": 1e9 * largest(point[f"{name}_iref_a"] for name in off),
        "pump_off_vctrl_na": 1e9 * largest(point[f"{name}_vctrl_a"] for name in off),
        "pump_off_total_na": 1e9 * largest(point[f"{name}_vdd_a"] + point[f"{name}_iref_a"]
                                           for name in off),
        "hold_released_ua": 1e6 * point["hold_released_vdd_a"],
        "hold_holding_ma": 1e3 * point["hold_holding_vdd_a"],
        "hold_off_vdd_na": 1e9 * largest(point[f"{name}_vdd_a"] for name in hold_off),
        "hold_off_vctrl_na": 1e9 * largest(point[f"{name}_vctrl_a"] for name in hold_off),
        "hold_off_held_na": 1e9 * point["hold_off_held_vdd_a"],
    }
    figures["pump_running_ua"] = 1e6 * running
    figures["off_total_na"] = (figures["pump_off_total_na"]
                               + max(figures["hold_off_vdd_na"], figures["hold_off_held_na"], key=abs))
    return figures


def failures(figures):
    found = []
    if abs(figures["pump_off_total_na"]) * 1e-3 > CUT_LIMIT * figures["pump_running_ua"]:
        found.append(f"power-down leaves the pump more than {100 * CUT_LIMIT:g} % of its running current")
    worst_hold = max(abs(figures["hold_off_vdd_na"]), abs(figures["hold_off_held_na"]))
    if worst_hold * 1e-6 > CUT_LIMIT * figures["hold_holding_ma"]:
        found.append(f"power-down leaves the hold switch more than {100 * CUT_LIMIT:g} % of its "
                     "holding current")
    return found


# ring and replica bias

def ring_copy(name, pd, vctrl):
    """One ring at band RING_CODE on its own supply meter, vctrl forced through a meter."""
    level = {0: "0", 1: "vdd"}
    bits = " ".join(level[bit] for bit in band_bits(RING_CODE))
    phases = " ".join(f"ph{k}_{name}" for k in range(8))
    return [f"Vsupply_{name} vdd vdd_{name} 0",
            f"Vctrl_{name} vctrl_{name} 0 {vctrl:g}",
            f"X{name} vctrl_{name} {level[pd]} {bits} {phases} vdd_{name} 0 ring"]


def bias_copy(name, pd, vctrl):
    """The replica bias alone, vnb and vpb unloaded, on its own supply meter."""
    level = {0: "0", 1: "vdd"}
    return [f"Vsupply_{name} vdd vdd_{name} 0",
            f"Vctrl_{name} vctrl_{name} 0 {vctrl:g}",
            f"X{name} vctrl_{name} {level[pd]} vnb_{name} vpb_{name} vdd_{name} 0 replica_bias"]


# The running ring's operating point is its balanced state, where every stage
# sits at mid-supply and draws what its starve devices allow.
RINGS = [("ring_running", 0, WINDOW_MID), ("bias_running", 0, WINDOW_MID)]
RINGS += [(f"ring_off_{vctrl_label(v)}", 1, v) for v in FORCED_VCTRL]
RINGS += [(f"bias_off_{vctrl_label(v)}", 1, v) for v in FORCED_VCTRL]
RING_GROUPS = {"ring_running": RINGS[:2], "ring_off": RINGS[2:]}


def ring_readings(rings=RINGS):
    names = {}
    for name, *_ in rings:
        names.update({f"{name}_vdd_a": f"i(Vsupply_{name})", f"{name}_vctrl_a": f"i(Vctrl_{name})"})
    return names


def ring_deck(rings):
    """One deck of operating points of the given ring and bias copies."""
    lines = ["* ring and replica bias, pd low and high", spice.corner_header(),
             spice.leaf_cells(*RING_CELLS), spice.levels("ring"),
             ".option rshunt=1e12", "Vdd vdd 0 {vdd}"]
    for name, pd, vctrl in rings:
        lines += (ring_copy if name.startswith("ring") else bias_copy)(name, pd, vctrl)
    names = ring_readings(rings)
    lines += [".control", "op"] + [f"let {name} = {vector}" for name, vector in names.items()]
    lines += ["print " + " ".join(names), "quit", ".endc", ".end", ""]
    return "\n".join(lines), list(names)


def ring_figures_from(point):
    """Supply currents of the ring and of the bias alone, positive drawn from vdd.

    The vctrl figures are positive from the ring into vctrl, and powered-down
    figures are the worst over the forced vctrl.
    """
    check_readings(point, ring_readings())
    if point["ring_running_vdd_a"] <= 0 or point["bias_running_vdd_a"] <= 0:
        raise MeasureError("a running block draws no current")
    figures = {"ring_running_ma": 1e3 * point["ring_running_vdd_a"],
               "bias_running_ma": 1e3 * point["bias_running_vdd_a"]}
    for block in ("ring", "bias"):
        off = [f"{block}_off_{vctrl_label(v)}" for v in FORCED_VCTRL]
        figures[f"{block}_off_vdd_na"] = 1e9 * largest(point[f"{name}_vdd_a"] for name in off)
        figures[f"{block}_off_vctrl_na"] = 1e9 * largest(point[f"{name}_vctrl_a"] for name in off)
    return figures


def ring_failures(figures):
    found = []
    for block, label in (("ring", "ring"), ("bias", "replica bias")):
        if abs(figures[f"{block}_off_vdd_na"]) * 1e-6 > CUT_LIMIT * figures[f"{block}_running_ma"]:
            found.append(f"power-down leaves the {label} more than {100 * CUT_LIMIT:g} % of its "
                         "running current")
    return found


# a corner's error in one part, kept so that the other part's figures still print
PART_ERRORS = {}


def characterise(corner):
    """Figures of the ring part and of the pump part. A part that fails to run
    leaves its error in PART_ERRORS and the other part's figures are returned."""
    figures, errors = {}, []
    with corners.at_corner(corner, spice.workdir("powerdown_char")) as directory:
        try:
            point = {}
            for group, rings in RING_GROUPS.items():
                text, names = ring_deck(rings)
                point.update(spice.measures(spice.run(text, directory, group), names))
            figures.update(ring_figures_from(point))
        except (spice.SimulationError, MeasureError) as error:
            errors.append(f"ring and bias: {error}")
        try:
            point = {}
            for group, (pumps, holds) in GROUPS.items():
                text, names = op_deck(pumps, holds)
                point.update(spice.measures(spice.run(text, directory, group), names))
            figures.update(figures_from(point))
        except (spice.SimulationError, MeasureError) as error:
            errors.append(f"pump and hold switch: {error}")
    if not figures:
        raise MeasureError("; ".join(errors))
    PART_ERRORS[corner] = errors
    return figures


def checks(corner, figures):
    found = list(PART_ERRORS.get(corner, []))
    if "ring_running_ma" in figures:
        found += ring_failures(figures)
    if "pump_running_ua" in figures:
        found += failures(figures)
    return found


def main(argv=None):
    return corners.run_each(__doc__, characterise, argv, checks)


if __name__ == "__main__":
    sys.exit(main())
