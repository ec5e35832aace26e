"""Open-loop runs of the whole IP with vctrl forced: band choice and vctrl preset."""

import numpy as np

from cinchquad import ipdeck, measure, spice

LEAD = 8e-9
WINDOW = 2e-9
WINDOW_LOW, WINDOW_HIGH = 0.20, 0.45


def forced(vctrl):
    return f"Vforce vctrl 0 {vctrl:.6f}"


def free_frequency(directory, band, ndiv, vctrl, name):
    """clk0 frequency with vctrl forced, on the ring with its IP loads.

    Every run starts from zero (uic), and the replica bias needs about 7 ns to
    settle and as long again after a step of vctrl, so each run holds one vctrl
    and measures after LEAD.
    """
    deck = ipdeck.ring_deck(f"open loop band {band}", band, vctrl, LEAD + WINDOW, f"{name}.dat")
    spice.run(deck, directory, name)
    t, (clk0,) = spice.read_wrdata(directory / f"{name}.dat", 1)
    edges = measure.rising_edges(t, clk0, 0.5 * spice.corner_value("vdd", 0.7))
    return measure.frequency(edges[edges > LEAD])


def free_frequency_ip(directory, band, ndiv, vctrl, name):
    """clk0 frequency with vctrl forced, on the whole IP."""
    deck = ipdeck.ip_deck(f"open loop band {band}", band, ndiv, 0.0, LEAD + WINDOW,
                          ic=ipdeck.start_state(vctrl), ref_enabled=False,
                          saves=("v(clk0)",), data_file=f"{name}.dat", extra=forced(vctrl))
    spice.run(deck, directory, name)
    t, (clk0,) = spice.read_wrdata(directory / f"{name}.dat", 1)
    edges = measure.rising_edges(t, clk0, 0.5 * spice.corner_value("vdd", 0.7))
    return measure.frequency(edges[edges > LEAD])


def free_frequencies(directory, band, ndiv, voltages, name):
    return [free_frequency(directory, band, ndiv, value, f"{name}{index}")
            for index, value in enumerate(voltages)]


def preset(directory, target, ndiv):
    """Band and vctrl that put clk0 on target, as the band search would choose.

    A binary search at mid-window picks the band, the nearer of it and its
    neighbour is kept, and vctrl is solved on that band's curve.
    """
    middle = 0.5 * (WINDOW_LOW + WINDOW_HIGH)
    code = 0
    found = {}
    for bit in (8, 4, 2, 1):
        trial = code | bit
        found[trial] = free_frequencies(directory, trial, ndiv - 12, [middle], f"search{trial}")[0]
        # a higher code adds capacitance and lowers the frequency
        if found[trial] > target:
            code = trial
    if code not in found:
        found[code] = free_frequencies(directory, code, ndiv - 12, [middle], f"search{code}")[0]
    neighbour = code + 1 if found[code] > target else code - 1
    if 0 <= neighbour <= 15:
        if neighbour not in found:
            found[neighbour] = free_frequencies(directory, neighbour, ndiv - 12, [middle],
                                                f"search{neighbour}")[0]
        if abs(found[neighbour] - target) < abs(found[code] - target):
            code = neighbour

    curve = [free_frequency(directory, code, ndiv - 12, WINDOW_LOW, "curve_low"), found[code],
             free_frequency(directory, code, ndiv - 12, WINDOW_HIGH, "curve_high")]
    if not curve[0] <= target <= curve[-1]:
        raise spice.SimulationError(
            f"band {code} spans {curve[0] / 1e9:.3f} to {curve[-1] / 1e9:.3f} GHz, "
            f"which misses {target / 1e9:.3f} GHz")
    fit = np.polyfit([WINDOW_LOW, middle, WINDOW_HIGH], curve, 2)
    roots = np.roots(fit - np.array([0, 0, target]))
    roots = [r.real for r in roots if abs(r.imag) < 1e-12 and WINDOW_LOW <= r.real <= WINDOW_HIGH]
    if not roots:
        raise spice.SimulationError("no vctrl in the window meets the target")
    vctrl = roots[0]
    slope = np.polyval(np.polyder(fit), vctrl)

    # one step on the whole IP with the local slope: the IP's ring runs about
    # 0.15 % away from the ring with its loads alone
    vctrl += (target - free_frequency_ip(directory, code, ndiv - 12, vctrl, "refine")) / slope
    final, fb_edges = timing_run(directory, code, ndiv - 12, vctrl)
    return {"band": code, "vctrl": vctrl, "kvco_hz_per_v": slope, "free_frequency_hz": final,
            "frequency_offset_hz": final - target, "fb_edges": fb_edges}


def timing_run(directory, band, ndiv, vctrl):
    """Frequency and fb edges at the preset, vctrl forced, reference held low."""
    vdd = spice.corner_value("vdd", 0.7)
    deck = ipdeck.ip_deck("timing", band, ndiv, 0.0, LEAD + 16e-9, ic=ipdeck.start_state(vctrl),
                          ref_enabled=False, saves=("v(clk0)", "v(fb)"), data_file="timing.dat",
                          extra=forced(vctrl))
    spice.run(deck, directory, "timing")
    t, (clk0, fb) = spice.read_wrdata(directory / "timing.dat", 2)
    edges = measure.rising_edges(t, clk0, 0.5 * vdd)
    return measure.frequency(edges[edges > LEAD]), measure.rising_edges(t, fb, 0.5 * vdd)


def read_ascii_raw(path):
    """Last point of every node voltage in an ngspice ASCII raw file."""
    lines = open(path).read().splitlines()
    try:
        count = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError) as error:
        raise spice.SimulationError(f"{path}: not an ngspice ASCII raw file") from error
    names = [lines[start + k].split()[1] for k in range(count)]
    numbers = []
    for line in lines[values_at:]:
        fields = line.split()
        if fields:
            numbers.append(float(fields[-1]))
    if len(numbers) < count or len(numbers) % count:
        raise spice.SimulationError(f"{path}: {len(numbers)} values for {count} variables")
    last = numbers[-count:]
    return {name: value for name, value in zip(names, last)}


def settled_state(directory, band, ndiv, vctrl, fb_edges):
    """Every node voltage of the IP running at vctrl with the reference cycling.

    The reference is driven 100 ps behind the fb edges of the timing run, so
    the detector and pump cycle as they do near lock while the forced vctrl
    keeps the ring where it is. The run stops 2.1 ns after a reference edge,
    when the detector is reset, ref is low and the next event is an fb edge.
    """
    late = fb_edges[fb_edges > LEAD + 6e-9]
    if late.size < 1:
        raise spice.SimulationError("timing run: no fb edge after start-up")
    fb_edge = late[0]

    ref_edge = fb_edge + 100e-12
    first = ref_edge - ipdeck.REF_DRIVER_DELAY
    while first - ipdeck.REF_PERIOD > 0.2e-9:
        first -= ipdeck.REF_PERIOD
    snapshot = ref_edge + 2.1e-9
    deck = ipdeck.ip_deck("snapshot", band, ndiv, first, snapshot, ic=ipdeck.start_state(vctrl),
                          extra=forced(vctrl), snapshot=True)
    spice.run(deck, directory, "snapshot")
    voltages = read_ascii_raw(directory / "snapshot.raw")
    state = {}
    for name, value in voltages.items():
        node = name[2:-1] if name.startswith("v(") else name
        if "#" in node or node in ("time", "refsrc", "vdd", "vbench", "0") or "(" in node:
            continue
        state[node] = value
    for node in ("vctrl", "ref", "fb"):
        if node not in state:
            raise spice.SimulationError(f"snapshot: node {node} missing from the raw file")
    return state


def first_fb_edge(directory, band, ndiv, state):
    """First fb rising edge from the settled state with the reference held low.

    The closed-loop run is the same circuit from the same state, so up to its
    first reference edge it follows this run exactly.
    """
    deck = ipdeck.ip_deck("pre-run", band, ndiv, 0.0, ipdeck.REF_PERIOD + 0.5e-9, ic=state,
                          ref_enabled=False, saves=("v(fb)",), data_file="prerun.dat")
    spice.run(deck, directory, "prerun")
    t, (fb,) = spice.read_wrdata(directory / "prerun.dat", 1)
    edges = measure.crossings(t, fb, 0.5 * spice.corner_value("vdd", 0.7))
    if edges.size == 0:
        raise spice.SimulationError("pre-run: the divider gave no fb edge")
    return float(edges[0])
