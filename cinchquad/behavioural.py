"""Behavioural charge-pump PLL in ngspice, for the settling run and as a reference loop."""

from collections import namedtuple
from pathlib import Path

import numpy as np

from cinchquad import measure
from cinchquad.spice import read_wrdata, run, tran_stop

DEFAULTS = {
    "fref": 250e6,
    "ndiv": 14,
    "icp": 100e-6,
    "kvco": 1.5e9,
    "f0": 3.5e9,
    "v0": 0.325,
    "r": 6.2e3,
    "c1": 16e-12,
    "c2": 0.8e-12,
    "treset": 40e-12,
    "tdiv": 10e-12,
    "tdigital": 1e-12,
    "tedge": 1e-12,
}

SIGNALS = ("vctrl", "ref", "fb", "ring", "up", "dn", "excess")

DECK = """* behavioural charge-pump PLL
{parameters}
.param icp_up={{icp}} icp_dn={{icp}}
.option method=trap reltol=1e-5

* reference and VCO
vhold hold 0 dc 0
aref hold dref refosc
.model refosc d_osc(cntl_array=[-1 1] freq_array=[{{fref}} {{fref}}] duty_cycle=0.5
+ init_phase={ref_phase})
avco vctrl dring vco
.model vco d_osc(cntl_array=[{{v0-1}} {{v0+1}}] freq_array=[{{f0-kvco}} {{f0+kvco}}]
+ duty_cycle=0.5 init_phase={ring_phase})

* divider
adiv dring dfb divider
.model divider d_fdiv(div_factor={{ndiv}} high_cycles={{floor(ndiv/2)}} i_count={count}
+ rise_delay={{tdiv}} fall_delay={{tdiv}})

* tri-state PFD
* The AND carries the reset delay less the flip-flop's reset and fall delays, so that
* the shortest up and dn pulses last exactly treset. d_dff delays default to 1 ns.
aone one pullup
.model pullup d_pullup
aup one dref NULL reset dup NULL flop
adn one dfb NULL reset ddn NULL flop
.model flop d_dff(clk_delay={{tdigital}} set_delay={{tdigital}} reset_delay={{tdigital}}
+ rise_delay={{tdigital}} fall_delay={{tdigital}})
areset [dup ddn] reset gate
.model gate d_and(rise_delay={{treset-2*tdigital}} fall_delay={{tdigital}})

* digital to analog
abridge [dup ddn dref dfb dring] [up dn ref fb ring] bridge
.model bridge dac_bridge(out_low=0 out_high=1 t_rise={{tedge}} t_fall={{tedge}})

* charge pump and filter
bpump 0 vctrl i={{icp_up*v(up)-icp_dn*v(dn)}}
rfilter vctrl mid {{r}}
cfilter1 mid 0 {{c1}}
cfilter2 vctrl 0 {{c2}}

* Exact excess phase of the VCO in cycles, integrated on 1 nF. It only checks
* d_osc, which takes each half period from one sample of its control.
gexcess 0 excess vctrl 0 {{1e-9*kvco}}
bexcess 0 excess i={{-1e-9*kvco*v0}}
cexcess excess 0 1n

.ic v(vctrl)={vpreset} v(mid)={vpreset} v(excess)=0
.tran {step} {stop}
.save {saves}
.control
run
wrdata {name}.dat {saves}
.endc
.end
"""

Loop = namedtuple("Loop", "parameters ref fb ring trajectory_times errors excess time vctrl")


def preset_voltage(parameters):
    """Control voltage that puts the VCO on ndiv times fref."""
    p = parameters
    return p["v0"] + (p["ndiv"] * p["fref"] - p["f0"]) / p["kvco"]


def _start_phases(parameters, vpreset, phase_error):
    """d_osc phases and divider count that put the first fb edge phase_error after a ref edge.

    The ring's first rising edge is put a quarter period in, and the divider
    count is chosen so that the matching reference edge falls near three
    quarters of the first reference period, clear of the d_osc phase wrap.
    """
    p = parameters
    ring_period = 1.0 / (p["f0"] + p["kvco"] * (vpreset - p["v0"]))
    ref_period = 1.0 / p["fref"]
    first_ring = 0.25 * ring_period

    target = 0.75 * ref_period + phase_error - p["tdiv"] - first_ring
    edge = int(round(target / ring_period)) + 1
    if not 1 <= edge <= p["ndiv"]:
        raise ValueError(f"a phase error of {phase_error:g} s cannot be set up in the first cycle")
    first_fb = first_ring + (edge - 1) * ring_period + p["tdiv"]
    first_ref = first_fb - phase_error

    # d_osc starts low and rises after (0.5 - phase) periods, or starts high
    # and rises after (1.5 - phase) periods for phases of one half or more.
    fraction = first_ref / ref_period
    ref_phase = 0.5 - fraction if fraction <= 0.5 else 1.5 - fraction
    return {
        "ref_phase": 360.0 * ref_phase,
        "ring_phase": 360.0 * 0.25,
        "count": int(p["ndiv"]) + 1 - edge,
    }


def deck(parameters=None, phase_error=60e-12, frequency_offset=0.0, stop=300e-9, step=5e-12,
         name="loop"):
    """Deck text and the merged parameters.

    frequency_offset moves the preset control voltage by that many hertz of VCO
    frequency, for a start with a frequency error.
    """
    p = dict(DEFAULTS)
    p.update(parameters or {})
    vpreset = preset_voltage(p) + frequency_offset / p["kvco"]
    start = _start_phases(p, vpreset, phase_error)
    lines = " ".join(f"{key}={value:.12g}" for key, value in p.items())
    saves = " ".join(f"v({signal})" for signal in SIGNALS)
    text = DECK.format(parameters=f".param {lines}", ref_phase=f"{start['ref_phase']:.12g}",
                       ring_phase=f"{start['ring_phase']:.12g}", count=start["count"],
                       vpreset=f"{vpreset:.12g}", step=f"{step:.6g}", stop=f"{stop:.6g}",
                       saves=saves, name=name)
    p["vpreset"] = vpreset
    return text, p


def simulate(directory, name="loop", **options):
    """Run the loop and return its edges and phase-error trajectory."""
    directory = Path(directory)
    text, p = deck(name=name, **options)
    run(text, directory, name)
    time, values = read_wrdata(directory / f"{name}.dat", len(SIGNALS), tran_stop(text))
    wave = dict(zip(SIGNALS, values))

    # dac_bridge ramps start on the event, so the half-way crossings sit half
    # an edge late on every signal alike.
    ref = measure.rising_edges(time, wave["ref"], 0.5)
    fb = measure.rising_edges(time, wave["fb"], 0.5)
    ring = measure.rising_edges(time, wave["ring"], 0.5)
    trajectory_times, errors = measure.phase_error_trajectory(ref, fb)
    return Loop(p, ref, fb, ring, trajectory_times, errors, wave["excess"], time, wave["vctrl"])


def vco_integration_error(loop):
    """Largest distance, in seconds, of the d_osc ring edges from the exactly integrated phase."""
    p = loop.parameters
    offset = 0.5 * p["tedge"]
    first = loop.ring[0] - offset
    phase = p["f0"] * (loop.time - first) + loop.excess - np.interp(first, loop.time, loop.excess)
    exact = np.interp(np.arange(loop.ring.size), phase, loop.time) + offset
    return float(np.max(np.abs(loop.ring - exact)))
