"""Open-loop runs of the whole IP with vctrl forced: band choice and vctrl preset."""

import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from cinchquad import blocks, ipdeck, measure, spice

# Every run starts with the replica bias at its operating point (ipdeck.bias_state)
# and the ring is within 0.01 % of its final frequency about 6 ns after the start
# at ss_hot; the settled check on the window fails the run where it has not.
LEAD = 6e-9
WINDOW = 2e-9
# a window holds at least this many periods, stretched from WINDOW on a slow band
WINDOW_CYCLES = 4
TIMING_STOP = LEAD + 14e-9
BEHIND = 100e-12
# 2 ps at every corner: with the supply and the bias in the start state and every
# net of the deck loaded (ipdeck.net_loads), ff decks no longer stop at 2 ps
STEP = ipdeck.STEP
WINDOW_LOW, WINDOW_HIGH = 0.20, 0.45
PAIR_HALF_SPAN = 0.0125


def free_frequency(directory, band, vctrl, name, window=WINDOW):
    """clk0 frequency with vctrl forced, on the ring with its IP loads.

    Every run starts (uic) from the bias's operating point at this vctrl, and
    the replica bias would need as long as from zero to settle after a step of
    vctrl, so each run holds one vctrl and measures for window after LEAD.
    """
    title = f"open loop band {band}"
    bias = ipdeck.bias_state(directory, vctrl, f"{name}_bias")

    def simulate(stop, step=STEP):
        spice.run(ipdeck.ring_deck(title, band, vctrl, stop, f"{name}.dat", tstep=step, bias=bias),
                  directory, name)
        t, (clk0,) = spice.read_wrdata(directory / f"{name}.dat", 1, stop)
        return t, clk0

    try:
        return settled_run(simulate, window)
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"note: {name} at {STEP} failed ({error}), rerun at 1 ps", file=sys.stderr)
    return settled_run(lambda stop: simulate(stop, "1p"), window)


def settled_run(simulate, window):
    """Settled clk0 frequency from simulate(stop), which returns the run's time and clk0.

    A band too slow to give WINDOW_CYCLES periods in the window is run again
    with the window stretched to hold them, at the period of the first run.
    """
    t, clk0 = simulate(LEAD + window)
    edges = measure.crossings(t, clk0, 0.5 * spice.corner_value("vdd", 0.7))
    stretched = measure.cycles_window(edges, LEAD, window, WINDOW_CYCLES)
    if stretched > window:
        window = stretched
        t, clk0 = simulate(LEAD + window)
    return settled(t, clk0, LEAD + window)


def settled(t, clk0, stop=LEAD + WINDOW):
    """clk0 frequency from LEAD to stop, which fails unless the bias has settled."""
    level = np.full_like(clk0, 0.5 * spice.corner_value("vdd", 0.7))
    return blocks.settled_frequency(t, clk0, level, LEAD, stop)


def run_ip(directory, name, fallback=True, **deck):
    """Run an IP deck at its corner's step, and again at 1 ps if ngspice's step collapses.

    A long closed-loop run takes no fallback, because at 1 ps it needs more than
    its bench's time on the ngspice that CI runs; it fails instead.
    """
    try:
        spice.run(ipdeck.ip_deck(tstep=STEP, **deck), directory, name)
    except spice.SimulationError as error:
        if not fallback or "Timestep too small" not in str(error):
            raise
        print(f"note: {name} stopped on a collapsed time step at {STEP}, "
              "rerun at 1 ps", file=sys.stderr)
        spice.run(ipdeck.ip_deck(tstep="1p", **deck), directory, name)


def free_frequency_ip(directory, band, ndiv, vctrl, name):
    """clk0 frequency with vctrl forced, on the loop with all its loads."""
    start = ipdeck.start_state(vctrl, bias=ipdeck.bias_state(directory, vctrl, f"{name}_bias"))

    def simulate(stop):
        run_ip(directory, name, title=f"open loop band {band}", band=band, ndiv=ndiv, tstop=stop,
               vctrl=vctrl, ic=start, saves=("v(clk0)",), data_file=f"{name}.dat")
        t, (clk0,) = spice.read_wrdata(directory / f"{name}.dat", 1, stop)
        return t, clk0

    return settled_run(simulate, WINDOW)


def in_parallel(calls, workers):
    """Results of the given argument-free calls, run on up to workers threads, in order."""
    calls = list(calls)
    if workers <= 1 or len(calls) <= 1:
        return [call() for call in calls]
    with ThreadPoolExecutor(max_workers=min(workers, len(calls))) as pool:
        futures = [pool.submit(call) for call in calls]
        return [future.result() for future in futures]


def search_trials(code, bits):
    """Codes that the next len(bits) steps of the binary search from code can try, in order."""
    trials, reached = [], [code]
    for bit in bits:
        trials += [start | bit for start in reached]
        reached = [start | extra for start in reached for extra in (0, bit)]
    return trials


def ring_preset(directory, target, prefix="", window=WINDOW, workers=1):
    """Band and vctrl that put the ring with its IP loads on target, as the band search would.

    A binary search at the vctrl that the hold switch holds at this corner
    picks the band, the nearer of it and its neighbour is kept, and vctrl is
    solved on that band's curve through the held point and the window's ends.
    Returns the band, vctrl and the band's quadratic fit. A target that no
    band reaches is reported with the corner's name.

    With three workers or more, each round runs two steps of the search at
    once, the second step's trial on either side of the first, and the
    curve's ends run side by side. The band and the figures are those of the
    one-at-a-time search.
    """
    middle = blocks.held_vctrl(directory)
    found = {}

    def measure_bands(codes):
        codes = [code for code in dict.fromkeys(codes) if code not in found]
        runs = [lambda code=code: free_frequency(directory, code, middle, f"{prefix}search{code}",
                                                 window) for code in codes]
        found.update(zip(codes, in_parallel(runs, workers)))

    depth = 2 if workers >= 3 else 1
    code = 0
    bits = [8, 4, 2, 1]
    while bits:
        steps, bits = bits[:depth], bits[depth:]
        measure_bands(search_trials(code, steps))
        for bit in steps:
            # a higher code adds capacitance and lowers the frequency
            if found[code | bit] > target:
                code |= bit
    measure_bands([code])
    neighbour = code + 1 if found[code] > target else code - 1
    if 0 <= neighbour <= 15:
        measure_bands([neighbour])
        if abs(found[neighbour] - target) < abs(found[code] - target):
            code = neighbour

    low, high = in_parallel(
        [lambda: free_frequency(directory, code, WINDOW_LOW, f"{prefix}curve_low", window),
         lambda: free_frequency(directory, code, WINDOW_HIGH, f"{prefix}curve_high", window)],
        workers)
    curve = [low, found[code], high]
    missed = f"no band reaches {target / 1e9:.3f} GHz at {spice.corner_name()}"
    if not curve[0] <= target <= curve[-1]:
        raise spice.SimulationError(
            f"{missed}: the nearest, band {code}, spans {curve[0] / 1e9:.3f} to "
            f"{curve[-1] / 1e9:.3f} GHz")
    fit = np.polyfit([WINDOW_LOW, middle, WINDOW_HIGH], curve, 2)
    roots = np.roots(fit - np.array([0, 0, target]))
    roots = [r.real for r in roots if abs(r.imag) < 1e-12 and WINDOW_LOW <= r.real <= WINDOW_HIGH]
    if not roots:
        raise spice.SimulationError(f"{missed}: band {code}'s fit meets it at no vctrl "
                                    f"from {WINDOW_LOW} to {WINDOW_HIGH} V")
    return {"band": code, "vctrl": roots[0], "fit": fit}


def preset(directory, target, ndiv, workers=1):
    """Band and vctrl that put clk0 on target, as the band search would choose.

    The ring with its loads gives the band and a first vctrl (ring_preset),
    and one step on the whole IP refines vctrl. The whole IP's run at the
    first vctrl runs beside the two runs of the local slope when workers
    allow.
    """
    chosen = ring_preset(directory, target, workers=workers)
    code, vctrl, fit = chosen["band"], chosen["vctrl"], chosen["fit"]

    # local slope from two settled points 25 mV apart; the three-point
    # quadratic's slope was 12 % low at tt, band 2, 0.33 V
    low, high, refined = in_parallel(
        [lambda: free_frequency(directory, code, vctrl - PAIR_HALF_SPAN, "pair0"),
         lambda: free_frequency(directory, code, vctrl + PAIR_HALF_SPAN, "pair1"),
         lambda: free_frequency_ip(directory, code, ndiv - 12, vctrl, "refine")],
        workers)
    slope = (high - low) / (2 * PAIR_HALF_SPAN)

    # one step on the whole IP with the local slope: the IP's ring runs about
    # 0.15 % away from the ring with its loads alone
    vctrl += (target - refined) / slope
    final, fb_edges, clk0_edges = timing_run(directory, code, ndiv - 12, vctrl)
    return {"band": code, "ndiv": ndiv, "vctrl": vctrl, "kvco_hz_per_v": slope,
            "curvature_hz_per_v2": fit[0],
            "free_frequency_hz": final, "frequency_offset_hz": final - target,
            "fb_delay_s": fb_delay(clk0_edges, fb_edges), "fb_edges": fb_edges}


def fb_delay(clk0_edges, fb_edges):
    """Median time from each fb edge's last clk0 rising edge to that fb edge, after LEAD."""
    clk0 = np.asarray(clk0_edges, dtype=float)
    fb = np.asarray(fb_edges, dtype=float)
    fb = fb[(fb > LEAD) & (fb > clk0[0])] if clk0.size else fb[:0]
    if fb.size == 0:
        raise measure.MeasureError("no fb edge after LEAD follows a clk0 edge")
    before = clk0[np.searchsorted(clk0, fb) - 1]
    return float(np.median(fb - before))


def timing_run(directory, band, ndiv, vctrl):
    """Frequency, fb edges and clk0 edges at the preset, vctrl forced, reference held low."""
    vdd = spice.corner_value("vdd", 0.7)
    run_ip(directory, "timing", title="timing", band=band, ndiv=ndiv, tstop=TIMING_STOP,
           vctrl=vctrl,
           ic=ipdeck.start_state(vctrl, bias=ipdeck.bias_state(directory, vctrl, "timing_bias")),
           saves=("v(clk0)", "v(fb)"),
           data_file="timing.dat")
    t, (clk0, fb) = spice.read_wrdata(directory / "timing.dat", 2, TIMING_STOP)
    edges = measure.rising_edges(t, clk0, 0.5 * vdd)
    return settled(t, clk0, TIMING_STOP), measure.rising_edges(t, fb, 0.5 * vdd), edges


def reference_edges(fb_edges, phase_error, stop):
    """Reference edges for a closed-loop run, and the time the preset is released.

    Until the release the reference follows each fb edge of the timing run by
    BEHIND, so the detector and pump cycle as near lock while the preset holds
    vctrl. The preset opens after the detector has reset, and the next
    reference edge comes phase_error ahead of the next fb edge, a phase step of
    BEHIND plus phase_error. From there the reference runs at 250 MHz.
    """
    fb_edges = np.asarray(fb_edges, dtype=float)
    before = fb_edges[(fb_edges > 2e-9) & (fb_edges < TIMING_STOP - 5e-9)]
    if before.size < 3:
        raise spice.SimulationError("timing run: too few fb edges to place the reference")
    period = np.mean(np.diff(before[-3:]))
    if abs(period - ipdeck.REF_PERIOD) > 0.01 * ipdeck.REF_PERIOD:
        raise spice.SimulationError(
            f"timing run: fb period {period * 1e9:.4f} ns is more than 1 % from the reference's")
    edges = list(before + BEHIND)
    release = edges[-1] + 0.5e-9
    step = before[-1] + period - phase_error
    edges += list(np.arange(step, stop - 0.5e-9, ipdeck.REF_PERIOD))
    return edges, release, step


def closed_loop(directory, point, fb_edges, phase_error, stop, saves, name, top="pll",
                fallback=False):
    """Run the loop (or the whole IP) from its preset, released into a reference phase step.

    Returns the saved waveforms, the release time and the first edge after it.
    """
    edges, release, step = reference_edges(fb_edges, phase_error, stop)
    run_ip(directory, name, fallback=fallback, title=name, band=point["band"],
           ndiv=point["ndiv"] - 12, tstop=stop,
           ref_edges=edges, vctrl=point["vctrl"], release=release,
           ic=ipdeck.start_state(point["vctrl"], top,
                                 ipdeck.bias_state(directory, point["vctrl"], f"{name}_bias")),
           saves=saves, data_file=f"{name}.dat",
           top=top)
    t, waves = spice.read_wrdata(directory / f"{name}.dat", len(saves), stop)
    return t, waves, release, step
