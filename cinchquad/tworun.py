"""Settling run of the two-run method: pump, detector and filter on transistors, ring and divider behavioural."""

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
                  saves=(), tstep=STEP, driver_delay=DRIVER_DELAY):
    """Deck of the settling run, from the same preset and reference as the transistor loop."""
    vdd = spice.corner_value("vdd", 0.7)
    voltages, frequencies = vco_table(point)
    ndiv = int(point["ndiv"])
    delay = point["fb_delay_s"] - driver_delay
    if delay < MIN_DIGITAL_DELAY:
        raise spice.SimulationError(f"fb delay {point['fb_delay_s']:.3e} s is shorter than its driver")
    band = " ".join(ipdeck.bits(int(point["band"]), 4))

    lines = [f"* {title}", spice.corner_header(),
             spice.leaf_cells("pfd", "lock_sampler", "cp", "lpf"),
             "Vdd vdd 0 {vdd}", "Vbench vbench 0 {vdd}", "Iref vdd iref 20u"]
    lines += ipdeck.reference_driver(ref_edges, vdd)

    # detector, lock sampler, pump and filter on transistors
    lines += ["xpfd ref fb 0 up upb dn dnb vdd 0 pfd",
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

    # preset through 1 Ohm, as in the transistor loop
    state = ipdeck.supply_state(vdd)
    state.update({"vctrl": point["vctrl"], "xfilter.c1_top": point["vctrl"]})
    lines += [f"Vpreset preset 0 {point['vctrl']:.6f}",
              f"Rpreset preset vctrl {ipdeck.PRESET_OHMS:g}",
              ".ic " + " ".join(f"v({node})={value:.6g}" for node, value in state.items()),
              ".option method=trap", f".tran {tstep} {stop:.6e} uic"]
    return "\n".join(lines + ipdeck.run_control(saves, release, data_file))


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


def settling_run(directory, point, phase_error, stop, name="settling"):
    """Timing run, then the loop released into the phase step; as closed_loop returns it.

    The timing run is repeated once with the fb driver's own delay where the
    divider's delay misses the whole IP's by more than DELAY_TOLERANCE.
    """
    vdd = spice.corner_value("vdd", 0.7)
    driver_delay = DRIVER_DELAY
    for attempt in range(2):
        _run(directory, f"{name}_timing", point=point, title="settling timing",
             stop=openloop.TIMING_STOP, data_file=f"{name}_timing.dat",
             saves=("v(fb)", "v(ring)"), driver_delay=driver_delay)
        t, (fb, ring) = spice.read_wrdata(directory / f"{name}_timing.dat", 2,
                                          openloop.TIMING_STOP)
        fb_edges = measure.rising_edges(t, fb, 0.5 * vdd)
        delay = openloop.fb_delay(measure.rising_edges(t, ring, 0.5 * vdd), fb_edges)
        if abs(delay - point["fb_delay_s"]) <= DELAY_TOLERANCE:
            break
        driver_delay += delay - point["fb_delay_s"]

    edges, release, step = openloop.reference_edges(fb_edges, phase_error, stop)
    saves = ("v(ref)", "v(fb)", "v(ring)", "v(vctrl)")
    _run(directory, name, point=point, title="settling", stop=stop, ref_edges=edges,
         release=release, data_file=f"{name}.dat", saves=saves, driver_delay=driver_delay)
    t, waves = spice.read_wrdata(directory / f"{name}.dat", len(saves), stop)
    return t, waves, release, step, delay
