"""Decks around the whole analog IP for the loop and power benches."""

import re

from cinchquad import spice

REF_FREQUENCY = 250e6
REF_PERIOD = 1 / REF_FREQUENCY
REF_EDGE = 15e-12
LEAVES = ("pfd", "lock_sampler", "cp", "lpf", "hold_switch", "ring_stage", "band_cell",
          "replica_bias", "tspc_dff", "tspc_23", "aoi21", "swallow_decode", "qbuf", "tap_buffer",
          "qdet")
LEVELS = ("ring", "divider", "pll", "cinch_quad")

# The loop runs on pll, the IP without its quadrature detector, which stays
# idle in lock; the power bench runs the whole IP.
PATHS = {"pll": "xdut.", "cinch_quad": "xdut.xpll."}

# 2 ps holds a 4 GHz ring's frequency within 25 ppm of a 1 ps run at 1.7 times
# the speed; at 3 ps the ring did not start. On ff models the replica bias's
# start-up collapses ngspice's step at 2 ps, and 1.5 ps is the coarsest that runs.
STEP = "2p"
FF_STEP = "1.5p"


def default_step():
    return FF_STEP if spice.corner_value_text("process", "tt") == "ff" else STEP


TRIM_MID = ["0"] * 7 + ["vdd"]
DUTY_MID = ["0", "0", "vdd"]

# Delay of the bench's reference inverter pair, used only to place reference
# edges; every run measures its own phase error at the IP's pins.
REF_DRIVER_DELAY = 8e-12

# Preset resistance from the bench's vctrl source, and its value once released
PRESET_OHMS = 1.0
RELEASED_OHMS = 1e12


def bits(value, width):
    """Tie nodes for an unsigned code, LSB first."""
    if not 0 <= value < 2 ** width:
        raise ValueError(f"code {value} does not fit in {width} bits")
    return ["vdd" if (value >> i) & 1 else "0" for i in range(width)]


def dut_line(band, ndiv, top="cinch_quad", det_clk="0"):
    """Instance line of the IP running (pd low) with hold tied low, since every deck presets vctrl itself."""
    ports = ["ref", "iref", "0", "0", "vctrl", "clk0", "clk90", "clk180", "clk270", "fb", "phase_ok"]
    if top == "cinch_quad":
        ports.append("det_out")
    ports += bits(band, 4) + bits(ndiv, 3)
    ports += TRIM_MID * 3 + DUTY_MID * 4
    if top == "cinch_quad":
        # detector idle, as in lock: sel0, sel1, duty0, duty1, short and swap
        # low, det_en low
        ports += ["0"] * 6 + bits(16, 5) + [det_clk, "0"]
    elif top != "pll":
        raise ValueError(f"no deck for top {top}")
    ports += ["vdd", "0"]
    return "xdut " + " ".join(ports) + " " + top


def reference_pwl(edges, vdd):
    """PWL points of a clock with 15 ps edges rising at the given times, high half a period."""
    if len(edges) == 0:
        raise ValueError("the reference needs at least one edge")
    points = [(0.0, 0.0)]
    for index, edge in enumerate(edges):
        fall = edge + REF_PERIOD / 2
        following = edges[index + 1] if index + 1 < len(edges) else None
        if edge - REF_EDGE / 2 <= points[-1][0]:
            raise ValueError(f"reference edge at {edge:.4e} s leaves no room after the one before")
        if following is not None and following - REF_EDGE <= fall + REF_EDGE / 2:
            raise ValueError(f"reference edges at {edge:.4e} and {following:.4e} s are too close")
        points += [(edge - REF_EDGE / 2, 0.0), (edge + REF_EDGE / 2, vdd),
                   (fall - REF_EDGE / 2, vdd), (fall + REF_EDGE / 2, 0.0)]
    return points


def reference_driver(ref_edges, vdd):
    """Reference through a real inverter pair from 15 ps source edges, held low without edges."""
    if len(ref_edges):
        points = reference_pwl([edge - REF_DRIVER_DELAY for edge in ref_edges], vdd)
        text = " ".join(f"{time:.6e} {value:g}" for time, value in points)
        lines = [f"Vrefsrc refsrc 0 PWL({text})"]
    else:
        lines = ["Vrefsrc refsrc 0 0"]
    return lines + [
        "Nrefp1 refb refsrc vbench vbench pmos_lvt L=20n nfin=4",
        "Nrefn1 refb refsrc 0 0 nmos_lvt L=20n nfin=4",
        "Nrefp2 ref refb vbench vbench pmos_lvt L=20n nfin=4",
        "Nrefn2 ref refb 0 0 nmos_lvt L=20n nfin=4",
    ]


def net_loads(wires=(), inputs=()):
    """Capacitance on the deck's own nets that drive nothing, which the netlists' wire loads do not reach.

    A wire is 0.15 fF, as tools/wireload.py gives every net inside a cell; an
    input is the 0.5 fF of the next gate's pin (the logic's, or the stage after
    a serializer load). At ff, -40 C an inverter output with nothing on it stops
    ngspice's trap step ("timestep too small") at 2 ps and above.
    """
    lines = [f"Cwire_{net} {net} 0 {{0.15f*cscale}}" for net in wires]
    return lines + [f"Cpin_{net} {net} 0 {{0.5f*cscale}}" for net in inputs]


CLOCKS = ("clk0", "clk90", "clk180", "clk270")


def ip_deck(title, band, ndiv, tstop, ref_edges=(), vctrl=None, release=None, ic=None,
            saves=(), data_file=None, tstep=None, top="pll"):
    """Whole IP with the bench around it: supply, reference driver, iref and loads.

    With vctrl given, the bench presets the control node through PRESET_OHMS
    from an ideal source, as the hold switch would, and opens that path at
    `release`. The bench circuitry runs from its own supply vbench, so the IP's
    power is the current of vdd alone.
    """
    vdd = spice.corner_value("vdd", 0.7)
    lines = [f"* {title}", spice.corner_header(), spice.leaf_cells(*LEAVES), spice.levels(*LEVELS)]
    lines += ["Vdd vdd 0 {vdd}", "Vbench vbench 0 {vdd}", "Iref vdd iref 20u"]

    lines += reference_driver(ref_edges, vdd)

    # serializer loads, 20 fF and a next-stage inverter each
    for clk in ("clk0", "clk90", "clk180", "clk270"):
        lines += [
            f"Cload_{clk} {clk} 0 {{20f*cscale}}",
            f"Nload_{clk}_p {clk}_next {clk} vbench vbench pmos_lvt L=20n nfin=2",
            f"Nload_{clk}_n {clk}_next {clk} 0 0 nmos_lvt L=20n nfin=2",
        ]

    lines.append(dut_line(band, ndiv, top))
    # fb, ref and iref drive gates in the IP already, and fb's edge sets the
    # detector's offset, so they are left as they were
    outputs = ["phase_ok"] + (["det_out"] if top == "cinch_quad" else [])
    lines += net_loads(inputs=outputs + [f"{clk}_next" for clk in CLOCKS])
    if vctrl is not None:
        lines += [f"Vpreset preset 0 {vctrl:.6f}", f"Rpreset preset vctrl {PRESET_OHMS:g}"]
    if ic:
        lines.append(".ic " + " ".join(f"v({node})={value:.6g}" for node, value in ic.items()))

    # The operating point of the whole IP does not converge (at ff, -40 C it
    # gives NaN), so every run starts with uic from the given node voltages,
    # supply and bias included (start_state), and every other node at zero.
    step = tstep or default_step()
    lines += [".option method=trap", f".tran {step} {tstop:.6e} uic"]
    return "\n".join(lines + run_control(saves, release, data_file))


def run_control(saves, release, data_file):
    """Save, run (opening the preset at release) and write the saved vectors."""
    lines = [".save " + " ".join(saves)] if saves else []
    lines.append(".control")
    if release is not None:
        lines += [f"stop when time > {release:.6e}", "run",
                  f"alter rpreset = {RELEASED_OHMS:g}", "delete all", "resume"]
    else:
        lines.append("run")
    if data_file and saves:
        lines.append(f"wrdata {data_file} " + " ".join(saves))
    return lines + ["quit", ".endc", ".end", ""]


def ring_start(vdd):
    """Ring node voltages just after ph0 rises, from which it starts in its wanted mode."""
    return {f"ph{k}": (vdd if k in (0, 5, 6, 7) else 0.0) for k in range(8)}


def divider_levels(q0, q1, q2, u, v):
    """Logic level of every state node of the divider for counter state (q0 q1 q2) and prescaler (u v)."""
    return {"q0": q0, "q0b": 1 - q0, "q1": q1, "q1b": 1 - q1, "q2": q2, "xfb.inner": 1 - q2,
            "q2b": 1 - q2, "xpre.u": u, "xpre.v": v}


BIAS_NODE = re.compile(r"^\s*(?:v\()?(xbias\.\w+|vnb|vpb)\)?\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def bias_state(directory, vctrl, name="bias_op"):
    """Operating point of the replica bias alone at this corner and vctrl, by node.

    The bias's nodes only drive gates in the ring, so its operating point is the
    one it settles to in the IP. Names are relative to the ring instance
    (vnb, vpb, xbias.<node>). A uic start from these voltages, with the supply's,
    skips the bias's start-up from zero (10 ns and more on the scaled bias) and
    the kick that C1 (vpb to vdd) gives vpb when vdd starts at zero.
    """
    deck = "\n".join([f"* replica bias operating point at vctrl {vctrl:.6f}",
                      spice.corner_header(), spice.leaf_cells("replica_bias"),
                      "Vdd vdd 0 {vdd}", f"Vforce vctrl 0 {vctrl:.6f}",
                      "xbias vctrl 0 vnb vpb vdd 0 replica_bias",
                      ".control", "op", "print all", "quit", ".endc", ".end", ""])
    log = spice.run(deck, directory, name)
    state = {name: float(value) for name, value in BIAS_NODE.findall(log)}
    if "vnb" not in state or "vpb" not in state or len(state) < 3:
        raise spice.SimulationError(f"{name}: the bias's node voltages are not in its log")
    return state


def supply_state(vdd):
    """The supplies at their value from the first point, so no capacitor to vdd starts charged."""
    return {"vdd": vdd, "vbench": vdd}


def start_state(vctrl=None, top="pll", bias=None):
    """Start state: supply, bias at its operating point, ring nodes just after ph0 rises,
    divider in a legal state.

    The ring then starts in its wanted mode from a uic start, and the divider
    counts from its first cycle. bias is bias_state()'s result, or None to
    start the bias from zero.
    """
    vdd = spice.corner_value("vdd", 0.7)
    path = PATHS[top]
    state = supply_state(vdd)
    state.update({f"{path}{node}": value for node, value in ring_start(vdd).items()})
    if bias is not None:
        state.update({f"{path}xring.{node}": value for node, value in bias.items()})
    divider = divider_levels(0, 0, 0, 0, 1)
    state.update({f"{path}xdivider.{node}": level * vdd for node, level in divider.items()})
    if vctrl is not None:
        state["vctrl"] = vctrl
        state[f"{path}xfilter.c1_top"] = vctrl
    return state


def ring_deck(title, band, vctrl, tstop, data_file, tstep=STEP, bias=None, saves=("v(clk0)",), codes=None):
    """The ring with the IP's buffers and loads on its eight phases, vctrl forced.

    The ring sees the loads it has in the IP, so its frequency is within about
    0.2 % of the IP's, at under half the devices of the whole IP. bias is
    bias_state()'s result, or None to start the bias from zero. The saved
    vectors are written to data_file in the order given. codes maps a clock
    to its buffer's (delay, duty) codes; the others stay at mid code.
    """
    lines = [f"* {title}", spice.corner_header(),
             spice.leaf_cells("ring_stage", "band_cell", "replica_bias", "qbuf", "tap_buffer"),
             spice.levels("ring"), "Vdd vdd 0 {vdd}", "Vbench vbench 0 {vdd}",
             f"Vforce vctrl 0 {vctrl:.6f}"]
    band_bits = " ".join(bits(band, 4))
    lines.append(f"xring vctrl 0 {band_bits} ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 ring")
    lines += ring_loads(codes)
    # the spare taps' outputs carry their wire load in the IP
    lines += net_loads(wires=("tap3", "tap5", "tap7"), inputs=[f"{clk}_next" for clk in CLOCKS])
    vdd = spice.corner_value("vdd", 0.7)
    state = supply_state(vdd)
    state.update(ring_start(vdd))
    if bias is not None:
        state.update({f"xring.{node}": value for node, value in bias.items()})
    items = [f"v({node})={value:.6g}" for node, value in state.items()]
    vectors = " ".join(saves)
    lines += [".ic " + " ".join(items), ".option method=trap",
              f".tran {tstep} {tstop:.6e} uic", f".save {vectors}", ".control", "run",
              f"wrdata {data_file} {vectors}", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def buffer_codes(delay, duty):
    """Tie nodes of a qbuf's delay and duty codes."""
    return bits(delay, len(TRIM_MID)) + bits(duty, len(DUTY_MID))


def ring_loads(codes=None):
    """The ring's loads in the IP: a qbuf on every even phase, at mid trim unless codes says
    otherwise, and a tap buffer on every odd one."""
    codes = codes or {}
    unknown = set(codes) - set(CLOCKS)
    if unknown:
        raise ValueError(f"no buffer for {', '.join(sorted(unknown))}")
    lines = []
    for phase, clk in ((0, "clk0"), (2, "clk90"), (4, "clk180"), (6, "clk270")):
        ties = buffer_codes(*codes[clk]) if clk in codes else TRIM_MID + DUTY_MID
        lines += [
            f"xbuf{phase} ph{phase} {clk} " + " ".join(ties) + " vdd 0 qbuf",
            f"Cload_{clk} {clk} 0 {{20f*cscale}}",
            f"Nload_{clk}_p {clk}_next {clk} vbench vbench pmos_lvt L=20n nfin=2",
            f"Nload_{clk}_n {clk}_next {clk} 0 0 nmos_lvt L=20n nfin=2",
        ]
    for phase in (1, 3, 5, 7):
        lines.append(f"xtap{phase} ph{phase} tap{phase} vdd 0 tap_buffer")
    lines.append("Cdivider tap1 0 {1f*cscale}")
    return lines
