#!/usr/bin/env python3
"""Hold switch: settling onto the loop filter, held value, release step, leakage and currents."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from cinchquad import corners, spice  # noqa: E402
from cinchquad.blocks import WINDOW_HIGH, WINDOW_LOW, WINDOW_MID  # noqa: E402
from cinchquad.measure import MeasureError, window_mean  # noqa: E402

REF_PERIOD = 4e-9

# the sequencer's first count opens BIAS_CYCLES + SETTLE_CYCLES after hold rises
# and lasts SEARCH_WINDOW cycles
FIRST_COUNT = 36 * REF_PERIOD
COUNT_WINDOW = 32 * REF_PERIOD
SETTLE_LIMIT_MV = 2.0
CLEARED_LIMIT_PCT = 10

HOLD_EDGE = 1e-9
RELEASE = 5e-9
RELEASE_PEAK = 10e-9
RELEASE_SETTLED = (30e-9, 40e-9)
EDGE = 15e-12
STEP = "2p"

# the PFD, cleared by hold, and the pump at its largest code sit on vctrl in the settling deck, with
# fb 5 % fast of ref as in a band search, so any pump current would show in the settling figures
PUMP_CODE = 15
FB_PERIOD = 0.95 * REF_PERIOD
CLOCKS_START = 2e-9

LEAK_VCTRL = (0.20, 0.325, 0.45)
TEST_CURRENT = 20e-6

# released state of the cell's own nodes, for runs that start with uic
RELEASED_NODES = {"release": 1, "p_gate": 1, "n_gate": 0, "p_middle": 0, "n_middle": 1, "pd_b": 1,
                  "n_tie": 1}


def hold_driver(points):
    """hold from a PWL source through an inverter pair on the bench supply."""
    pairs = " ".join(f"{time:.6e} {{{level}*vdd}}" for time, level in points)
    return [f"Vsource hold_source 0 PWL({pairs})",
            "Ndriver1p hold_middle hold_source vbench vbench pmos_lvt L=20n nfin=4",
            "Ndriver1n hold_middle hold_source 0 0 nmos_lvt L=20n nfin=4",
            "Ndriver2p hold hold_middle vbench vbench pmos_lvt L=20n nfin=4",
            "Ndriver2n hold hold_middle 0 0 nmos_lvt L=20n nfin=4"]


def head(title, cells=("hold_switch", "lpf")):
    return [f"* {title}", spice.corner_header(), spice.leaf_cells(*cells),
            "Vsupply vdd 0 {vdd}", "Vbench vbench 0 {vdd}"]


def clocks():
    """ref and fb through inverter pairs on the bench supply, both starting after hold has risen.

    Each source is a tanh of a sine, switched on in its low phase, because the breakpoints of a
    PULSE source stop the run with a time step too small.
    """
    lines = []
    for name, period in (("ref", REF_PERIOD), ("fb", FB_PERIOD)):
        sharpness = 1.386 * period / (2 * np.pi * 20e-12)
        lines += [f"B{name} {name}_source 0 v={{vdd/2}}*(1+tanh({sharpness:.4g}*sin(6.283185307*"
                  f"(time-{CLOCKS_START:.6e})/{period:.6e})))*0.5*(1+tanh((time-"
                  f"{CLOCKS_START - period / 4:.6e})/{EDGE:g}))",
                  f"N{name}1p {name}_middle {name}_source vbench vbench pmos_lvt L=20n nfin=2",
                  f"N{name}1n {name}_middle {name}_source 0 0 nmos_lvt L=20n nfin=2",
                  f"N{name}2p {name} {name}_middle vbench vbench pmos_lvt L=20n nfin=2",
                  f"N{name}2n {name} {name}_middle 0 0 nmos_lvt L=20n nfin=2"]
    return lines


def op_deck():
    """Held into the filter, held with a test current, released onto forced control voltages."""
    lines = head("hold switch operating points") + [
        "Vhigh high 0 {vdd}",
        "Vmeter_held vdd vdd_held 0",
        "Xheld high 0 held vdd_held 0 hold_switch",
        "Xfilter_held held 0 lpf",
        "Xloaded high 0 loaded vdd 0 hold_switch",
        "Xfilter_loaded loaded 0 lpf",
        f"Itest 0 loaded {TEST_CURRENT:g}",
    ]
    for index, vctrl in enumerate(LEAK_VCTRL):
        lines += [f"Vmeter{index} vdd vdd{index} 0",
                  f"Xreleased{index} 0 0 forced{index} vdd{index} 0 hold_switch",
                  f"Vforce{index} forced{index} 0 dc {vctrl:g} ac 1"]

    # input and released loads, from the charging current at 1 MHz
    lines += ["Vinput input 0 dc 0 ac 1", "Xinput input 0 forced_input vdd 0 hold_switch",
              f"Vforce_input forced_input 0 {WINDOW_MID:g}"]
    names = {"held_v": "v(held)", "loaded_v": "v(loaded)", "holding_a": "i(Vmeter_held)"}
    for index in range(len(LEAK_VCTRL)):
        names[f"leak{index}_a"] = f"i(Vforce{index})"
        names[f"static{index}_a"] = f"i(Vmeter{index})"
    loads = {f"load{index}_f": f"-imag(i(Vforce{index}))/(2*pi*1e6)" for index in range(len(LEAK_VCTRL))}
    loads["input_f"] = "-imag(i(Vinput))/(2*pi*1e6)"
    lines += [".control", "op"] + [f"let {name} = {vector}" for name, vector in names.items()]
    lines += ["print " + " ".join(names), "ac lin 1 1meg 1meg"]
    lines += [f"let {name} = {vector}" for name, vector in loads.items()]
    lines += ["print " + " ".join(loads), "quit", ".endc", ".end", ""]
    return "\n".join(lines), list(names) + list(loads)


def settle_deck(data_file):
    """Two copies held from t = HOLD_EDGE, one starting with vctrl and C1 at vss, one at vdd."""
    vdd = spice.corner_value("vdd", 0.7)
    stop = HOLD_EDGE + FIRST_COUNT + COUNT_WINDOW
    lines = head("hold switch settling onto the loop filter, pump cleared",
                 ("hold_switch", "lpf", "pfd", "cp"))
    lines += hold_driver([(0.0, 0), (HOLD_EDGE - EDGE / 2, 0), (HOLD_EDGE + EDGE / 2, 1)])
    lines += clocks()
    lines += [f"Vb{bit} b{bit} 0 {{{(PUMP_CODE >> bit) & 1}*vdd}}" for bit in range(4)]
    start = {"hold": 0.0, "hold_middle": vdd}
    for name, level in (("low", 0.0), ("high", vdd)):
        lines += [f"X{name} hold 0 {name} vdd 0 hold_switch", f"Xfilter_{name} {name} 0 lpf",
                  f"Xpfd_{name} ref fb hold up_{name} upb_{name} dn_{name} dnb_{name} vdd 0 pfd",
                  f"Iref_{name} vdd iref_{name} 20u",
                  f"Xpump_{name} up_{name} upb_{name} dn_{name} dnb_{name} b0 b1 b2 b3 iref_{name} 0 "
                  f"pump_{name} vdd 0 cp",
                  f"Vpump_{name} pump_{name} {name} 0"]
        start.update({name: level, f"xfilter_{name}.c1_top": level})
        start.update({f"x{name}.{node}": value * vdd for node, value in RELEASED_NODES.items()})
    vectors = ("v(low) v(xfilter_low.c1_top) v(high) v(xfilter_high.c1_top) "
               "i(Vpump_low) i(Vpump_high) v(up_low) v(dn_low)")
    lines += [".ic " + " ".join(f"v({node})={value:g}" for node, value in start.items()),
              ".option method=trap", f".tran {STEP} {stop:.6e} 0 {STEP} uic", f".save {vectors}",
              ".control", "run", f"wrdata {data_file} {vectors}", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def release_deck(data_file):
    """Held at its operating point, then released at RELEASE."""
    stop = RELEASE + RELEASE_SETTLED[1]
    lines = head("hold switch release")
    lines += hold_driver([(0.0, 1), (RELEASE - EDGE / 2, 1), (RELEASE + EDGE / 2, 0)])
    lines += ["Xswitch hold 0 vctrl vdd 0 hold_switch", "Xfilter vctrl 0 lpf",
              ".option method=trap", f".tran {STEP} {stop:.6e} 0 {STEP}", ".save v(vctrl)",
              ".control", "run", f"wrdata {data_file} v(vctrl)", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def settle_figures(time, vctrl, c1, held, edge=HOLD_EDGE):
    """vctrl and C1 against the held value when the first count opens, and vctrl's mean over that count."""
    opening = edge + FIRST_COUNT
    closing = opening + COUNT_WINDOW
    return {"settle_mv": 1e3 * (float(np.interp(opening, time, vctrl)) - held),
            "c1_mv": 1e3 * (float(np.interp(opening, time, c1)) - held),
            "count_mv": 1e3 * (window_mean(time, vctrl, opening, closing) - held)}


def pump_figures(time, currents, up, down, vdd, edge=HOLD_EDGE):
    """Pump current into vctrl over the first count, and the highest up and dn while held.

    currents are the meters' readings, positive from the pump into vctrl.
    """
    opening = edge + FIRST_COUNT
    closing = opening + COUNT_WINDOW
    held = (time >= CLOCKS_START) & (time <= closing)
    if not np.any(held):
        raise MeasureError("no samples while the clocks run")
    means = [window_mean(time, current, opening, closing) for current in currents]
    return {"pump_mean_na": 1e9 * max(means, key=abs),
            "pump_peak_ua": 1e6 * max(float(np.max(np.abs(current[held]))) for current in currents),
            "cleared_up_dn_max_pct": 100 * max(float(np.max(up[held])), float(np.max(down[held]))) / vdd}


def release_figures(time, vctrl, release=RELEASE):
    """Settled step of vctrl after release and its largest excursion within RELEASE_PEAK."""
    before = window_mean(time, vctrl, release - 1e-9, release)
    after = window_mean(time, vctrl, release + RELEASE_SETTLED[0], release + RELEASE_SETTLED[1])
    near = (time >= release) & (time <= release + RELEASE_PEAK)
    if not np.any(near):
        raise MeasureError("no samples after the release")
    excursion = vctrl[near] - before
    return {"release_step_mv": 1e3 * (after - before),
            "release_peak_mv": 1e3 * float(excursion[np.argmax(np.abs(excursion))])}


def failures(figures):
    found = []
    for start in ("low", "high"):
        if abs(figures[f"settle_from_{start}_mv"]) > SETTLE_LIMIT_MV:
            found.append(f"vctrl from the {start} start is more than {SETTLE_LIMIT_MV:g} mV off "
                         f"when the first count opens")
    if figures["cleared_up_dn_max_pct"] > CLEARED_LIMIT_PCT:
        found.append("up or dn rises while hold clears the PFD")
    if not WINDOW_LOW < figures["held_v"] < WINDOW_HIGH:
        found.append("the held value lies outside the control window")
    return found


def characterise(corner):
    with corners.at_corner(corner, spice.workdir("hold_char")) as directory:
        text, names = op_deck()
        point = spice.measures(spice.run(text, directory, "operating_points"), names)
        held = point["held_v"]
        figures = {"held_v": held, "held_offset_mv": 1e3 * (held - WINDOW_MID),
                   "holding_ma": 1e3 * point["holding_a"],
                   "source_ohm": (point["loaded_v"] - held) / TEST_CURRENT}

        spice.run(settle_deck("settle.txt"), directory, "settle")
        time, (low, low_c1, high, high_c1, pump_low, pump_high, up, down) = spice.read_wrdata(
            directory / "settle.txt", 8, HOLD_EDGE + FIRST_COUNT + COUNT_WINDOW)
        for start, vctrl, c1 in (("low", low, low_c1), ("high", high, high_c1)):
            for name, value in settle_figures(time, vctrl, c1, held).items():
                figures[name.replace("_mv", f"_from_{start}_mv")] = value
        figures.update(pump_figures(time, [pump_low, pump_high], up, down, spice.corner_value("vdd", 0.7)))

        spice.run(release_deck("release.txt"), directory, "release")
        time, (vctrl,) = spice.read_wrdata(directory / "release.txt", 1,
                                             RELEASE + RELEASE_SETTLED[1])
        figures.update(release_figures(time, vctrl))

    for index, vctrl in enumerate(LEAK_VCTRL):
        figures[f"leak_v{round(vctrl * 1000)}_na"] = 1e9 * point[f"leak{index}_a"]
    figures["leak_max_na"] = max(abs(1e9 * point[f"leak{index}_a"]) for index in range(len(LEAK_VCTRL)))
    figures["static_ua"] = 1e6 * max(point[f"static{index}_a"] for index in range(len(LEAK_VCTRL)))
    figures["released_load_ff"] = 1e15 * max(point[f"load{index}_f"] for index in range(len(LEAK_VCTRL)))
    figures["hold_input_ff"] = 1e15 * point["input_f"]
    return figures


def main(argv=None):
    return corners.run_each(__doc__, characterise, argv, lambda corner, figures: failures(figures))

if __name__ == "__main__":
    sys.exit(main())
