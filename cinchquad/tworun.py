"""Settling run of the two-run method: pump, detector and filter on transistors, ring and divider behavioural."""

import math
import sys

import numpy as np

from cinchquad import ipdeck, measure, openloop, spice

# VCO table over the window of the band's fit; d_osc extrapolates beyond its ends
TABLE_POINTS = 11

# fb leaves the behavioural divider through an inverter pair like the reference's
FB_SOURCE_EDGE = 15e-12
MIN_DIGITAL_DELAY = 1e-12
DRIVER_DELAY = ipdeck.REF_DRIVER_DELAY + 0.5 * FB_SOURCE_EDGE
DELAY_TOLERANCE = 1e-12

STEP = "2p"

# hold leaves the sequencer's flop a clock-to-q after the reference edge, and
# reaches the hold switch and the PFD's clear through an inverter pair
HOLD_DELAY = 50e-12
HOLD_EDGE = 15e-12


def vco_table(point):
    """Control voltages and frequencies of the fitted band, through the preset exactly.

    A quadratic with the preset's local slope and the band fit's curvature
    passes through the frequency the whole IP ran at in the timing run, at the
    preset vctrl.
    """
    vctrl = point["vctrl"]
    window = np.linspace(openloop.WINDOW_LOW, openloop.WINDOW_HIGH, TABLE_POINTS)
    voltages = np.union1d(window, [vctrl])
    offset = voltages - vctrl
    frequencies = (point["free_frequency_hz"] + point["kvco_hz_per_v"] * offset
                   + point["curvature_hz_per_v2"] * offset ** 2)
    if np.any(np.diff(frequencies) <= 0) or frequencies[0] <= 0:
        raise spice.SimulationError("the fitted band does not rise over the VCO table")
    return voltages, frequencies


def settling_deck(point, title, stop, ref_edges=(), release=None, data_file=None,
                  saves=(), tstep=STEP, driver_delay=DRIVER_DELAY, hold=None):
    """Deck of the settling run, from the same preset and reference as the transistor loop.

    With hold given, the transistor hold switch holds vctrl from point["vctrl"]
    in place of the bench's preset, and hold clears the PFD as in pll. hold is
    then the time at which hold's source falls, or math.inf to hold throughout.
    """
    vdd = spice.corner_value("vdd", 0.7)
    voltages, frequencies = vco_table(point)
    ndiv = int(point["ndiv"])
    delay = point["fb_delay_s"] - driver_delay
    if delay < MIN_DIGITAL_DELAY:
        raise spice.SimulationError(f"fb delay {point['fb_delay_s']:.3e} s is shorter than its driver")
    if hold is not None and release is not None:
        raise ValueError("a deck is released either by the preset or by hold, not both")
    band = " ".join(ipdeck.bits(int(point["band"]), 4))
    cells = ("pfd", "lock_sampler", "cp", "lpf") + (() if hold is None else ("hold_switch",))

    lines = [f"* {title}", spice.corner_header(), spice.leaf_cells(*cells)]
    lines += ["Vdd vdd 0 {vdd}", "Vbench vbench 0 {vdd}", "Iref vdd iref 20u"]
    lines += ipdeck.reference_driver(ref_edges, vdd)

    # detector, lock sampler, pump and filter on transistors
    clear = "0" if hold is None else "hold"
    lines += [f"xpfd ref fb {clear} up upb dn dnb vdd 0 pfd",
              "xsampler ref fb up dn phase_ok vdd 0 lock_sampler",
              f"xpump up upb dn dnb {band} iref 0 vctrl vdd 0 cp",
              "xfilter vctrl 0 lpf"]

    # behavioural ring and divider, fitted to this corner's runs
    cntl = " ".join(f"{v:.6f}" for v in voltages)
    freq = " ".join(f"{f:.6e}" for f in frequencies)
    lines += [
        "aring vctrl dring vco",
        f".model vco d_osc(cntl_array=[{cntl}] freq_array=[{freq}] duty_cycle=0.5 init_phase=90)",
        "adivider dring dfb divider",
        f".model divider d_fdiv(div_factor={ndiv} high_cycles={ndiv // 2} i_count=0",
        f"+ rise_delay={delay:.4e} fall_delay={delay:.4e})",
        "abridge [dfb dring] [fbsrc ring] bridge",
        f".model bridge dac_bridge(out_low=0 out_high={vdd:g} t_rise={FB_SOURCE_EDGE:g}"
        f" t_fall={FB_SOURCE_EDGE:g})",
        "Nfbp1 fbb fbsrc vbench vbench pmos_lvt L=20n nfin=4",
        "Nfbn1 fbb fbsrc 0 0 nmos_lvt L=20n nfin=4",
        "Nfbp2 fb fbb vbench vbench pmos_lvt L=20n nfin=4",
        "Nfbn2 fb fbb 0 0 nmos_lvt L=20n nfin=4",
    ]

    # the lock sampler's output drives nothing here, and is loaded as in the whole IP's deck
    lines += ipdeck.net_loads(inputs=("phase_ok",))

    state = ipdeck.supply_state(vdd)
    state.update({"vctrl": point["vctrl"], "xfilter.c1_top": point["vctrl"]})
    if hold is None:
        # preset through 1 Ohm, as in the transistor loop
        lines += [f"Vpreset preset 0 {point['vctrl']:.6f}",
                  f"Rpreset preset vctrl {ipdeck.PRESET_OHMS:g}"]
    else:
        lines += hold_driver(hold, vdd) + ["xhold hold 0 vctrl vdd 0 hold_switch"]
        state.update(held_state(vdd))
    lines += [".ic " + " ".join(f"v({node})={value:.6g}" for node, value in state.items()),
              ".option method=trap", f".tran {tstep} {stop:.6e} uic"]
    return "\n".join(lines + ipdeck.run_control(saves, release, data_file))


def hold_driver(fall, vdd):
    """hold through an inverter pair on the bench supply, high from the start until its source falls."""
    if math.isinf(fall):
        source = "Vholdsrc holdsrc 0 {vdd}"
    else:
        if fall <= HOLD_EDGE:
            raise ValueError(f"hold cannot fall at {fall:.4e} s, before it has been high")
        source = (f"Vholdsrc holdsrc 0 PWL(0 {vdd:g} {fall - HOLD_EDGE / 2:.6e} {vdd:g} "
                  f"{fall + HOLD_EDGE / 2:.6e} 0)")
    return [source,
            "Nholdp1 holdb holdsrc vbench vbench pmos_lvt L=20n nfin=4",
            "Nholdn1 holdb holdsrc 0 0 nmos_lvt L=20n nfin=4",
            "Nholdp2 hold holdb vbench vbench pmos_lvt L=20n nfin=4",
            "Nholdn2 hold holdb 0 0 nmos_lvt L=20n nfin=4"]


def held_state(vdd):
    """hold, its driver and the hold switch's gate and leg nodes as they stand while holding."""
    levels = {"hold": 1, "holdb": 0, "xhold.release": 0, "xhold.p_gate": 0, "xhold.n_gate": 1,
              "xhold.p_middle": 1, "xhold.n_middle": 0}
    return {node: level * vdd for node, level in levels.items()}


def _run(directory, name, **deck):
    """Run at the settling step, and at 1 ps if ngspice's step collapses."""
    try:
        spice.run(settling_deck(**deck), directory, name)
    except spice.SimulationError as error:
        if "Timestep too small" not in str(error):
            raise
        print(f"note: {name} stopped on a collapsed time step at {STEP}, rerun at 1 ps",
              file=sys.stderr)
        spice.run(settling_deck(tstep="1p", **deck), directory, name)


def timing_edges(directory, name, vdd):
    """fb's rising edges and the ring-to-fb delay, read from a timing run's file."""
    t, (fb, ring) = spice.read_wrdata(directory / f"{name}_timing.dat", 2, openloop.TIMING_STOP)
    fb_edges = measure.rising_edges(t, fb, 0.5 * vdd)
    return fb_edges, openloop.fb_delay(measure.rising_edges(t, ring, 0.5 * vdd), fb_edges)


def timed_driver(directory, point, name, hold=None):
    """Timing run with the reference held low; returns fb's edges, the ring-to-fb delay and the driver delay.

    The timing run is repeated once with the fb driver's own delay where the
    divider's delay misses point["fb_delay_s"] by more than DELAY_TOLERANCE.
    """
    vdd = spice.corner_value("vdd", 0.7)
    driver_delay = DRIVER_DELAY
    title = "settling timing" if hold is None else "held timing"
    for attempt in range(2):
        _run(directory, f"{name}_timing", point=point, title=title,
             stop=openloop.TIMING_STOP, data_file=f"{name}_timing.dat",
             saves=("v(fb)", "v(ring)"), driver_delay=driver_delay, hold=hold)
        fb_edges, delay = timing_edges(directory, name, vdd)
        if abs(delay - point["fb_delay_s"]) <= DELAY_TOLERANCE:
            break
        driver_delay += delay - point["fb_delay_s"]
    return fb_edges, delay, driver_delay


def settling_run(directory, point, phase_error, stop, name="settling"):
    """Timing run, then the loop released into the phase step; as closed_loop returns it."""
    fb_edges, delay, driver_delay = timed_driver(directory, point, name)
    edges, release, step = openloop.reference_edges(fb_edges, phase_error, stop)
    saves = ("v(ref)", "v(fb)", "v(ring)", "v(vctrl)")
    _run(directory, name, point=point, title="settling", stop=stop, ref_edges=edges,
         release=release, data_file=f"{name}.dat", saves=saves, driver_delay=driver_delay)
    t, waves = spice.read_wrdata(directory / f"{name}.dat", len(saves), stop)
    return t, waves, release, step, delay


# the reference runs from here while hold clears the PFD
HELD_REFERENCE_START = 2e-9
# the held run settles (the pump's bias start-up) before the fb edge that the release is placed on
RELEASE_AFTER = 10e-9


def release_edges(fb_edges, phase, cycles, period=ipdeck.REF_PERIOD):
    """Reference edges around a hold release, the time hold's source falls, and the first edge after it.

    fb_edges are those of the held timing run. The last of them before
    TIMING_STOP - 1 ns becomes the first fb edge after the release, and the
    reference edge that follows the release is placed phase (fb minus ref)
    from it. hold falls HOLD_DELAY after the reference edge before, as the
    sequencer's flop drops it. The reference runs at 250 MHz throughout, and
    `cycles` edges follow the release.
    """
    fb_edges = np.asarray(fb_edges, dtype=float)
    if not -period + HOLD_DELAY + 0.25e-9 <= phase <= -0.25e-9:
        raise ValueError(f"phase {phase:.4e} s does not put the first fb edge between the release "
                         "and the next reference edge")
    if int(cycles) != cycles or cycles < 1:
        raise ValueError(f"cycles must be a positive integer, got {cycles!r}")
    held = fb_edges[(fb_edges > RELEASE_AFTER) & (fb_edges < openloop.TIMING_STOP - 1e-9)]
    if held.size < 2:
        raise spice.SimulationError("held timing run: too few fb edges to place the release")
    first = held[-1] - phase
    before = first - period
    if held[-2] >= before + HOLD_DELAY:
        raise spice.SimulationError("held timing run: fb runs so fast that two of its edges follow "
                                    "the release before the first reference edge")
    earliest = first - period * np.floor((first - HELD_REFERENCE_START) / period)
    edges = np.arange(earliest, first + (cycles - 0.5) * period, period)
    fall = before + HOLD_DELAY - ipdeck.REF_DRIVER_DELAY
    return edges, fall, first


def release_stop(first, cycles):
    """Stop time of a release run: a quarter period after its last reference edge."""
    return first + (cycles - 0.75) * ipdeck.REF_PERIOD


HELD_SAVES = ("v(ref)", "v(fb)", "v(ring)", "v(vctrl)", "v(hold)", "v(phase_ok)")


def hold_release_run(directory, point, phase, cycles, name="hold_release"):
    """Held timing run, then hold released at a reference edge into the loop.

    point["vctrl"] is the held value, where the run starts. Returns the time,
    the saved waves (HELD_SAVES), the first reference edge after the release
    as placed and the ring-to-fb delay.
    """
    fb_edges, delay, driver_delay = timed_driver(directory, point, name, hold=math.inf)
    edges, fall, first = release_edges(fb_edges, phase, cycles)
    stop = release_stop(first, cycles)
    _run(directory, name, point=point, title="hold release", stop=stop, ref_edges=edges,
         data_file=f"{name}.dat", saves=HELD_SAVES, driver_delay=driver_delay, hold=fall)
    t, waves = spice.read_wrdata(directory / f"{name}.dat", len(HELD_SAVES), stop)
    return t, waves, first, delay


def hold_release_read(directory, phase, cycles, name="hold_release"):
    """What hold_release_run returned, read again from the files of its last run."""
    fb_edges, delay = timing_edges(directory, name, spice.corner_value("vdd", 0.7))
    _, _, first = release_edges(fb_edges, phase, cycles)
    stop = release_stop(first, cycles)
    t, waves = spice.read_wrdata(directory / f"{name}.dat", len(HELD_SAVES), stop)
    return t, waves, first, delay
