#!/usr/bin/env python3
"""Supply bench: added clk0 TIE from 5 mV at 100 MHz on the ring and buffer supply."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cinchquad import blocks  # noqa: E402
from cinchquad.measure import (MeasureError, cycles_window, mean_power, rising_edges,  # noqa: E402
                               tie_pp)
from cinchquad.spice import (SimulationError, corner_header, corner_value,  # noqa: E402
                             corner_value_text, leaf_cells, levels, read_wrdata, run, workdir)

TARGET = 4.0e9
WINDOW_LOW, WINDOW_HIGH = 0.20, 0.45
RIPPLE = 5e-3
RIPPLE_FREQUENCY = 100e6
START = 20e-9
PERIODS = 10
SEARCH_SETTLE = 12.0e-9
SEARCH_STOP = 13.5e-9
# 2 ps keeps TIE within 0.2 ps of a 1 ps run; ff decks stop above 1.5 ps
STEP = 2e-12
FF_STEP = 1.5e-12


def band_bits(code):
    return [(code >> k) & 1 for k in range(4)]


def default_step():
    return FF_STEP if corner_value_text("process", "tt") == "ff" else STEP


def supply_deck(name, code, vctrl, stop, ripple=0.0, save=("clk0",), step=None):
    """Ring, four quadrature buffers and four tap buffers on one supply."""
    vectors = " ".join(node if node.startswith("i(") else f"v({node})" for node in save)
    bits = "\n".join(f"Vb{k} b{k} 0 {{{bit}*vdd}}" for k, bit in enumerate(band_bits(code)))
    # vdd ramps up from zero, since a cold operating point of the whole deck
    # can fail to converge; the ring has its own source to measure its power
    ramp = "PWL(0 0 100p {vdd})"
    supply = f"Vdd vdd 0 {ramp}\nVring vring 0 {ramp}"
    if ripple:
        sine = f"SIN(0 {ripple:g} {RIPPLE_FREQUENCY:g} {START:g})"
        supply = f"Vdd vdd rampdd {sine}\nVramp rampdd 0 {ramp}\nVring vring rampring {sine}\nVringramp rampring 0 {ramp}"
    phases = " ".join(f"ph{k}" for k in range(8))
    buffers = []
    for k, clock in zip((0, 2, 4, 6), ("clk0", "clk90", "clk180", "clk270")):
        buffers.append(f"Xbuf{k} ph{k} {clock} 0 0 0 0 0 0 0 vdd 0 0 vdd vdd 0 qbuf")
        buffers.append(f"Cout{k} {clock} 0 {{20f*cscale}}")
    for k in (1, 3, 5, 7):
        buffers.append(f"Xtap{k} ph{k} tap{k} vdd 0 tap_buffer")
        buffers.append(f"Ctap{k} tap{k} 0 {{1f*cscale}}")
    buffers = "\n".join(buffers)
    return f"""supply rejection, band {code}
{corner_header()}
{leaf_cells('ring_stage', 'band_cell', 'replica_bias', 'qbuf', 'tap_buffer')}
{levels('ring')}
.option method=trap
{supply}
Vctrl vctrl 0 {vctrl:.6f}
{bits}
Ikick 0 ph0 PULSE(0 20u 150p 5p 5p 10p)
Xring vctrl 0 b0 b1 b2 b3 {phases} vring 0 ring
{buffers}
.save {vectors}
.tran {step or default_step():g} {stop:g}
.control
run
wrdata {name}.txt {vectors}
.endc
.end
"""


def clock_edges(directory, name, stop, count=1):
    """Rising clk0 edges, and with count=4 also the ring's own ph0 - ph4 edges and current."""
    time, waves = read_wrdata(directory / f"{name}.txt", count, stop)
    clock = rising_edges(time, waves[0], 0.5 * corner_value("vdd", 0.7))
    if count == 1:
        return clock
    return clock, rising_edges(time, waves[1] - waves[2], 0.0), (time, -waves[3])


def search_frequency(directory, code, vctrl, step=None):
    name = "search"
    window = SEARCH_STOP - SEARCH_SETTLE
    run(supply_deck(name, code, vctrl, SEARCH_STOP, step=step), directory, name)
    edges = clock_edges(directory, name, SEARCH_STOP)

    # a slow band is run again for enough cycles
    stretched = cycles_window(edges, SEARCH_SETTLE, window, 2)
    if stretched > window:
        stop = SEARCH_SETTLE + stretched
        run(supply_deck(name, code, vctrl, stop, step=step), directory, name)
        edges = clock_edges(directory, name, stop)
    edges = edges[edges >= SEARCH_SETTLE]
    if edges.size < 3:
        raise MeasureError(f"band {code} at {vctrl:.3f} V gives fewer than three clk0 edges")
    return (edges.size - 1) / (edges[-1] - edges[0])


def choose_band(measure):
    """Binary search of the band code at the window's middle, then the nearer neighbour.

    measure(code) returns the frequency of a code at the middle of the window.
    More capacitance lowers the frequency, so a bit stays set while the band
    is still above the target.
    """
    code = 0
    seen = {}
    for bit in (3, 2, 1, 0):
        trial = code | (1 << bit)
        seen[trial] = measure(trial)
        if seen[trial] > TARGET:
            code = trial
    if code not in seen:
        seen[code] = measure(code)
    neighbour = code + 1 if seen[code] > TARGET else code - 1
    if 0 <= neighbour <= 15:
        if neighbour not in seen:
            seen[neighbour] = measure(neighbour)
        if abs(seen[neighbour] - TARGET) < abs(seen[code] - TARGET):
            code = neighbour
    return code, seen[code]


def solve_vctrl(measure, first, f_first, iterations=8, tolerance=2e6):
    """Secant search for the vctrl that gives the target frequency in one band."""
    low, f_low = first, f_first
    high = first + (0.05 if f_first < TARGET else -0.05)
    f_high = measure(high)
    for _ in range(iterations):
        if abs(f_high - TARGET) <= tolerance:
            break
        if f_high == f_low:
            raise MeasureError("frequency does not move with vctrl")
        guess = high + (TARGET - f_high) * (high - low) / (f_high - f_low)
        guess = min(max(guess, WINDOW_LOW), WINDOW_HIGH)
        low, f_low = high, f_high
        high, f_high = guess, measure(guess)
    if abs(f_high - TARGET) > 0.01 * TARGET:
        raise MeasureError(f"no band reaches {TARGET / 1e9:g} GHz at "
                           f"{corner_value_text('corner', 'tt')}: no vctrl in the window gives it")
    return high, f_high


def supply_sensitivity(edges_quiet, edges_ripple, start, window, amplitude, vdd, ripple_frequency,
                       ripple_start):
    """Normalised sensitivity (df/f)/(dV/V) and delay shift from two runs' edge times.

    A ripple amplitude*sin(w t) with sensitivity S moves the edges by
    S*(amplitude/vdd)*cos(w t)/w against the quiet run, and a delay that
    follows vdd moves them in phase with the ripple. A fit of cos, sin and a
    line gives S with its sign, and the edge shift in seconds at the ripple's
    peak (negative when a higher vdd makes the edges earlier). Both phases are
    measured from ripple_start, where the sine begins.
    """
    quiet = np.asarray(edges_quiet, dtype=float)
    noisy = np.asarray(edges_ripple, dtype=float)
    keep_quiet = (quiet >= start) & (quiet < start + window)
    keep_noisy = (noisy >= start) & (noisy < start + window)
    if np.count_nonzero(keep_quiet) != np.count_nonzero(keep_noisy):
        raise MeasureError("runs have different edge counts in the window")
    times = quiet[keep_quiet]
    if times.size < 8:
        raise MeasureError("sensitivity needs eight edges or more in the window")
    if amplitude <= 0 or vdd <= 0 or ripple_frequency <= 0:
        raise MeasureError("amplitude, vdd and ripple frequency must be positive")
    difference = noisy[keep_noisy] - times
    omega = 2 * np.pi * ripple_frequency
    phase = omega * (times - ripple_start)
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones_like(times), times - start])
    cosine, sine = np.linalg.lstsq(basis, difference, rcond=None)[0][:2]
    return cosine * omega / (amplitude / vdd), sine


def sensitivity_magnitude(in_phase, delay, amplitude, vdd, ripple_frequency):
    """Size of S at the ripple frequency, counting the delay part as a frequency change."""
    if amplitude <= 0 or vdd <= 0 or ripple_frequency <= 0:
        raise MeasureError("amplitude, vdd and ripple frequency must be positive")
    quadrature = delay * 2 * np.pi * ripple_frequency / (amplitude / vdd)
    return float(np.hypot(in_phase, quadrature))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--band", type=int, help="band code, skipping the search (with --vctrl)")
    parser.add_argument("--vctrl", type=float, help="control voltage, skipping the search (with --band)")
    parser.add_argument("--step-ps", type=float, help="maximum time step, for a check against 1 ps")
    args = parser.parse_args(argv)
    step = args.step_ps * 1e-12 if args.step_ps else None
    if (args.band is None) != (args.vctrl is None):
        parser.error("--band and --vctrl go together")

    directory = workdir("supply")
    vdd = corner_value("vdd", 0.7)
    try:
        if args.band is None:
            held = blocks.held_vctrl(directory)
            print(f"held_vctrl_v = {held:.4f}")
            code, f_middle = choose_band(lambda c: search_frequency(directory, c, held, step))
            vctrl, _ = solve_vctrl(lambda v: search_frequency(directory, code, v, step), held,
                                   f_middle)
        else:
            code, vctrl = args.band, args.vctrl

        stop = START + PERIODS / RIPPLE_FREQUENCY + 0.5e-9
        edges = {}
        ring_edges = {}
        ring_current = {}
        for label, ripple in (("quiet", 0.0), ("ripple", RIPPLE)):
            deck = supply_deck(label, code, vctrl, stop, ripple, save=("clk0", "ph0", "ph4", "i(vring)"),
                               step=step)
            run(deck, directory, label)
            edges[label], ring_edges[label], ring_current[label] = clock_edges(directory, label, stop,
                                                                              count=4)

        # window ends half a period after an edge, so no edge sits on an end
        quiet = edges["quiet"]
        period = np.median(np.diff(quiet[quiet >= START]))
        begin = quiet[quiet >= START][0] - 0.5 * period
        window = PERIODS / RIPPLE_FREQUENCY
        tie = tie_pp(quiet, edges["ripple"], begin, window)
        sensitivity, delay = supply_sensitivity(quiet, edges["ripple"], begin, window, RIPPLE, vdd,
                                                RIPPLE_FREQUENCY, START)

        # the same on the ring node, to split ring from buffers
        ring_quiet = ring_edges["quiet"]
        ring_begin = ring_quiet[ring_quiet >= START][0] - 0.5 * period
        ring_tie = tie_pp(ring_quiet, ring_edges["ripple"], ring_begin, window)
        ring_sensitivity, ring_delay = supply_sensitivity(ring_quiet, ring_edges["ripple"], ring_begin,
                                                          window, RIPPLE, vdd, RIPPLE_FREQUENCY, START)
        magnitude = sensitivity_magnitude(sensitivity, delay, RIPPLE, vdd, RIPPLE_FREQUENCY)
        ring_magnitude = sensitivity_magnitude(ring_sensitivity, ring_delay, RIPPLE, vdd, RIPPLE_FREQUENCY)
        power = mean_power(*ring_current["quiet"], vdd, begin, begin + window)
        inside = quiet[(quiet >= begin) & (quiet < begin + window)]
        f_clock = (inside.size - 1) / (inside[-1] - inside[0])
    except (SimulationError, MeasureError) as error:
        print(f"supply: {error}", file=sys.stderr)
        return 1

    print(f"band_code = {code}")
    print(f"vctrl_v = {vctrl:.4f}")
    print(f"tie_added_pp_ps = {tie * 1e12:.3f}")
    print(f"supply_sensitivity = {magnitude:.4f}")
    print(f"supply_sensitivity_in_phase = {sensitivity:.4f}")
    print(f"delay_ps_per_mv = {delay * 1e12 / (RIPPLE * 1e3):.4f}")
    print(f"ring_tie_added_pp_ps = {ring_tie * 1e12:.3f}")
    print(f"ring_supply_sensitivity = {ring_magnitude:.4f}")
    print(f"ring_supply_sensitivity_in_phase = {ring_sensitivity:.4f}")
    print(f"ring_delay_ps_per_mv = {ring_delay * 1e12 / (RIPPLE * 1e3):.4f}")
    print(f"f_clk0_ghz = {f_clock / 1e9:.4f}")
    print(f"ring_power_mw = {power * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
