"""Block measurements at the corner that the sign-off environment gives."""

import os
import re
from pathlib import Path

import numpy as np

from cinchquad import ipdeck, spice
from cinchquad.measure import (MeasureError, Unsettled, crossings, cycles_window, frequency,
                               ring_mode, rising_edges)

WINDOW_LOW, WINDOW_HIGH = 0.20, 0.45

# band and vctrl of the nominal part near 4.0 GHz at each sign-off corner, the ring check's and
# the detector bench's point; each bench checks the frequency it gets
NOMINAL_4GHZ = {"tt": (1, 0.3293), "ss_hot": (2, 0.2737), "ff_cold": (0, 0.3354)}
WINDOW_MID = 0.5 * (WINDOW_LOW + WINDOW_HIGH)
CODES = range(16)

# ring runs
RING_CELLS = ("ring_stage", "band_cell", "replica_bias")
RING_STEP = 2.5e-12
RING_SETTLE = 3.5e-9
RING_WINDOW = 2.5e-9
RING_CYCLES = 4
HALVES_LIMIT = 5e-4
# seed 6 at tt, band 3 at 0.20 V, was still 0.3 % slow 3.5 ns after its start, and
# band 0 at 0.428 V at ss_cold drifted 0.07 % across its window
LONG_SETTLE = 10e-9

# the first inverter of qbuf and tap_buffer (16 / 16 fins), so every ring bench
# loads the ring nodes as the IP does
RING_LOAD = """.subckt ring_load a vdd vss
Nlp y a vdd vdd pmos_lvt L=20n nfin=16
Nln y a vss vss nmos_lvt L=20n nfin=16
Cl y vss {8f*cscale}
.ends"""


def band_bits(code):
    if not 0 <= code <= 15 or int(code) != code:
        raise MeasureError(f"band code {code} is not 0 to 15")
    return [(code >> k) & 1 for k in range(4)]


def ring_deck(code, vctrl, stop, data_file, step=RING_STEP, ramp=False, phases=("ph0", "ph4"),
              vctrl_step=None, release=None):
    """Ring with its band code and a held vctrl, each phase into one inverter.

    vctrl_step, a pair (time, change), steps vctrl by change at that time, in 10 ps.
    phases names the nodes saved, which may include the ring's own (xring.vnb).

    Without ramp or release the run starts from an operating point solved with
    ph0 held high and ph4 low. A balanced ring would stay balanced in
    simulation, and at some points (band 6 at 0.322 V and ff_cold) the
    operating point without them is a balanced state that a 0.3 fC kick does
    not leave. With ramp, vdd rises from zero in 100 ps, the bias starts from
    nothing and a 0.3 fC kick into ph0 starts the ring. With release, the ring
    starts as the IP starts it: the supply comes up with pd high, and pd falls
    in 20 ps at that time.
    """
    bits = "\n".join(f"Vb{k} b{k} 0 {{{bit}*vdd}}" for k, bit in enumerate(band_bits(code)))
    power_down = "0"
    options = "method=trap"
    if release is not None:
        # The supply and pd rise together in 100 ps, because the powered-down
        # ring's operating point did not converge under mismatch (seed 1 at tt).
        # A noiseless nominal ring stays balanced after the release, so 0.3 fC
        # into ph0 just after it breaks the balance, as a real ring's noise would.
        power_down = "pd"
        options += " rshunt=1e12"
        supply = ("Vdd vdd 0 PWL(0 0 100p {vdd})\n"
                  f"Vpd pd 0 PWL(0 0 100p {{vdd}} {release:g} {{vdd}} {release + 20e-12:g} 0)\n"
                  f"Ikick 0 ph0 PULSE(0 20u {release + 50e-12:g} 5p 5p 10p)")
    elif ramp:
        supply = "Vdd vdd 0 PWL(0 0 100p {vdd})\nIkick 0 ph0 PULSE(0 20u 150p 5p 5p 10p)"
    else:
        high = spice.corner_value("vdd", 0.7)
        supply = f"Vdd vdd 0 {{vdd}}\n.ic v(ph0)={high:g} v(ph4)=0"
    if vctrl_step is None:
        control = f"Vctrl vctrl 0 {vctrl:g}"
    else:
        at, change = vctrl_step
        control = (f"Vctrl vctrl 0 PWL(0 {vctrl:g} {at:g} {vctrl:g} {at + 10e-12:g} "
                   f"{vctrl + change:g})")
    loads = "\n".join(f"Xload{k} ph{k} vdd 0 ring_load" for k in range(8))
    every = " ".join(f"ph{k}" for k in range(8))
    vectors = " ".join(f"v({name})" for name in phases)
    return f"""ring band {code} at vctrl {vctrl:g}
{spice.corner_header()}
{spice.leaf_cells(*RING_CELLS)}
{spice.levels('ring')}
{RING_LOAD}
.option {options}
{supply}
{control}
{bits}
Xring vctrl {power_down} b0 b1 b2 b3 {every} vdd 0 ring
{loads}
.save {vectors}
.tran {step:g} {stop:g} 0 {step:g}
.control
run
wrdata {data_file} {vectors}
.endc
.end
"""


class NotSettled(MeasureError):
    """A window whose halves run at different frequencies."""


def settled_frequency(time, plus, minus, start, stop, limit=HALVES_LIMIT):
    """Mean frequency of plus - minus over [start, stop], which must have settled.

    The window is cut at its middle edge, and the mean periods of the two halves
    must agree within limit (a fraction), else the run has not settled.
    """
    time = np.asarray(time, dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"no samples between {start:g} and {stop:g} s")
    edges = crossings(time[inside], np.asarray(plus)[inside] - np.asarray(minus)[inside], 0.0)
    if edges.size < 5:
        raise MeasureError(f"only {edges.size} rising edges between {start:g} and {stop:g} s")
    middle = edges.size // 2
    first, second = frequency(edges[:middle + 1]), frequency(edges[middle:])
    if abs(first / second - 1.0) > limit:
        raise NotSettled(f"not settled: the window's halves run at {first / 1e9:.5f} and "
                         f"{second / 1e9:.5f} GHz")
    return frequency(edges)


def ring_frequency(code, vctrl, directory, step=RING_STEP, settle=RING_SETTLE,
                   window=RING_WINDOW, cycles=RING_CYCLES, seed=None):
    """Settled ring frequency (ph0 - ph4) of one band at one held vctrl.

    The bias can still be drifting at the window, most on a mismatched part or
    at a cold crossing, so a point that has not settled is run again with
    LONG_SETTLE before its window, and fails if it still drifts.
    """
    try:
        return ring_frequency_after(code, vctrl, directory, settle, step, window, cycles, seed)
    except NotSettled:
        if settle >= LONG_SETTLE:
            raise
    return ring_frequency_after(code, vctrl, directory, LONG_SETTLE, step, window, cycles, seed)


def ring_frequency_after(code, vctrl, directory, settle, step=RING_STEP, window=RING_WINDOW,
                         cycles=RING_CYCLES, seed=None):
    """Ring frequency over a window that starts settle after the run's start.

    A band too slow to give `cycles` periods in the window is run again with
    the window stretched to hold them, at the period of the first run. With a
    seed every device of the deck carries that seed's threshold shifts.
    """
    def simulate(stop):
        return ring_run("ring", code, vctrl, directory, stop, step, seed)

    time, plus, minus = simulate(settle + window)
    stretched = cycles_window(crossings(time, plus - minus, 0.0), settle, window, cycles)
    if stretched > window:
        window = stretched
        time, plus, minus = simulate(settle + window)
    return settled_frequency(time, plus, minus, settle, settle + window)


def ring_run(kind, code, vctrl, directory, stop, step=RING_STEP, seed=None, **deck_options):
    """One ring_deck run, with the seed's mismatch if one is given: time, ph0 and ph4."""
    name = f"{kind}_b{code}_v{round(vctrl * 1e4):04d}" + ("" if seed is None else f"_s{seed}")
    deck = ring_deck(code, vctrl, stop, f"{name}.txt", step, **deck_options)
    spice.run(deck if seed is None else spice.with_mismatch(deck, seed), directory, name)
    time, (plus, minus) = spice.read_wrdata(Path(directory) / f"{name}.txt", 2, stop)
    return time, plus, minus


# The ring released from power-down, as the IP starts it. The bias, averaged
# over each cycle of ph0, must settle to MODE_TOLERANCE of its final level
# within MODE_SETTLE of the release, and 32 cycles of ph0 are then read. At 1 mV the bias still drifts enough to
# spread the nominal ring's period by 0.5 to 0.7 % over the window at tt,
# most of the 1 % that a beating part is judged by; at 0.1 mV the drift
# leaves 0.05 %.
MODE_RELEASE = 1e-9
MODE_SETTLE = 20e-9
MODE_TOLERANCE = 1e-4
MODE_CYCLES = 32
MODE_SWING = 0.1
MODE_NODES = tuple(f"ph{k}" for k in range(8)) + ("xring.vnb", "xring.vpb")


def ring_mode_run(code, vctrl, directory, settle, floor, step=RING_STEP, seed=None):
    """How the ring runs after the release at one band and held vctrl (measure.ring_mode).

    The first run stops once the bias has had settle and ph0 MODE_CYCLES + 2
    periods at the floor frequency. A ring slower than that whose bias settled
    within MODE_SETTLE is run once more, long enough for its window.
    """
    name = f"mode_b{code}_v{round(vctrl * 1e4):04d}" + ("" if seed is None else f"_s{seed}")

    def simulate(stop):
        deck = ring_deck(code, vctrl, stop, f"{name}.txt", step, phases=MODE_NODES,
                         release=MODE_RELEASE)
        spice.run(deck if seed is None else spice.with_mismatch(deck, seed), directory, name)
        time, waves = spice.read_wrdata(Path(directory) / f"{name}.txt", len(MODE_NODES), stop)
        return ring_mode(time, waves[:8], waves[8:], MODE_RELEASE, MODE_CYCLES, MODE_TOLERANCE,
                         MODE_SWING)

    try:
        return simulate(MODE_RELEASE + settle + (MODE_CYCLES + 2) / floor)
    except Unsettled as error:
        if error.period is None or error.settled > MODE_RELEASE + MODE_SETTLE:
            raise
        return simulate(error.settled + (MODE_CYCLES + 3) * error.period)


# The ring's control lag: vctrl steps by LAG_STEP after LONG_SETTLE, and the
# frequency is read over LAG_WINDOW before the step and over LAG_WINDOW after
# LAG_SETTLE from it. The bias settles within about 2.7 ns of a step at
# ss_cold. Where the loops lock (Kvco 3 to 11 GHz/V) 20 mV moves the ring by
# 1.5 to 5 %; at 0.20 V and the ss_cold crossing Kvco falls to 0.54 GHz/V, where
# 10 mV moved it by only 0.19 %.
LAG_STEP = 0.02
LAG_SETTLE = 10e-9
LAG_WINDOW = 5e-9
LAG_CYCLES = 8


def lag_from_edges(edges, at, before, after):
    """Lag (s) of a frequency step at `at`: the cycles it falls behind an instant step, over the step.

    before and after are the (start, stop) windows where the ring runs settled
    at its old and new frequency. A line through the edge count in each gives
    the two frequencies; the count an instant step would reach, less the count
    reached, divided by the change of frequency, is the step response's first
    moment, which acts on the loop as a delay.
    """
    edges = np.asarray(edges, dtype=float)
    count = np.arange(edges.size)
    fits = []
    for start, stop in (before, after):
        inside = (edges >= start) & (edges <= stop)
        if np.count_nonzero(inside) < LAG_CYCLES + 1:
            raise MeasureError(f"only {np.count_nonzero(inside)} rising edges between {start:g} and "
                               f"{stop:g} s, not {LAG_CYCLES + 1}")
        fits.append(np.polyfit(edges[inside], count[inside], 1))
    (f0, b0), (f1, b1) = fits
    if not abs(f1 / f0 - 1.0) > 4 * HALVES_LIMIT:
        raise MeasureError(f"the step moved the ring only from {f0 / 1e9:.5f} to {f1 / 1e9:.5f} GHz")
    return ((f0 - f1) * at + b0 - b1) / (f1 - f0), f0, f1


def ring_lag(code, vctrl, directory, step=RING_STEP, seed=None):
    """The ring's control lag at one band and vctrl: its frequency against a LAG_STEP step of vctrl.

    The step goes down in the window's upper half. Both windows must have
    settled (their halves within HALVES_LIMIT), and the lag must lie between
    zero and LAG_SETTLE. Returns the lag (s), the Kvco of the step (Hz/V) and
    the frequencies before and after it.
    """
    change = -LAG_STEP if vctrl > WINDOW_MID else LAG_STEP
    at = LONG_SETTLE + LAG_WINDOW
    before = (LONG_SETTLE, at)
    after = (at + LAG_SETTLE, at + LAG_SETTLE + LAG_WINDOW)
    time, plus, minus = ring_run("lag", code, vctrl, directory, after[1], step, seed,
                                 vctrl_step=(at, change))
    for window in (before, after):
        settled_frequency(time, plus, minus, *window)
    lag, f0, f1 = lag_from_edges(crossings(time, plus - minus, 0.0), at, before, after)
    if not 0.0 <= lag < LAG_SETTLE:
        raise MeasureError(f"the ring's lag of {lag * 1e9:.3f} ns at band {code} and {vctrl:g} V "
                           f"lies outside 0 to {LAG_SETTLE * 1e9:g} ns")
    return {"lag": float(lag), "kvco": float((f1 - f0) / change), "before": float(f0),
            "after": float(f1)}


def lag_curve(code, voltages, directory, **options):
    """[[vctrl, lag in s], ...] of one band, one ring_lag run a point."""
    return [[float(v), ring_lag(code, v, directory, **options)["lag"]] for v in voltages]


def band_curve(code, voltages, directory, **options):
    """Settled points [[vctrl, ring Hz], ...] of one band, one run a point."""
    return [[float(v), ring_frequency(code, v, directory, **options)] for v in voltages]


# charge pump runs
PUMP_EDGE = 10e-12
PUMP_STEP = 1e-12
BOTH_ON = (2e-9, 4e-9)
DOWN_ON = (10e-9, 12e-9)
HELD_STOP = 12e-9
HELD_WINDOW = (0.1e-9, 0.5e-9)


class Wave:
    """Piecewise-linear logic waveform built from edges at their 50 % times."""

    def __init__(self, level=0):
        self.points = [(0.0, level)]

    def set(self, time, level):
        if level == self.points[-1][1]:
            return
        self.points.append((time - PUMP_EDGE / 2, self.points[-1][1]))
        self.points.append((time + PUMP_EDGE / 2, level))

    def source(self, name, node, invert=False):
        pairs = " ".join(f"{t:.6g} {{{1 - v if invert else v}*vdd}}" for t, v in self.points)
        return f"V{name} {node} 0 PWL({pairs})"


def pump_deck(title, code, vctrl, up, down, stop, body, step=PUMP_STEP):
    """The pump alone, driven by ideal switch signals into a held vctrl.

    The nodesets and rshunt keep the operating point clear of a singular matrix
    at a BSIM-CMG thermal node, which spice.run would report as a failure.
    """
    bits = "\n".join(f"Vb{k} b{k} 0 {{{bit}*vdd}}" for k, bit in enumerate(band_bits(code)))
    switches = "\n".join([up.source("up", "up"), up.source("upb", "upb", invert=True),
                          down.source("dn", "dn"), down.source("dnb", "dnb", invert=True)])
    return f"""{title}
{spice.corner_header()}
{spice.leaf_cells('cp')}
.option method=trap rshunt=1e12
.nodeset v(iref)=0.3 v(xcp.dummy)={vctrl} v(xcp.source_gate)=0.38 v(xcp.tail)=0.1
Vdd vdd 0 {{vdd}}
Iref vdd iref 20u
Vctrl vctrl 0 {vctrl}
{bits}
{switches}
Xcp up upb dn dnb b0 b1 b2 b3 iref 0 vctrl vdd 0 cp
.save i(Vctrl) v(xcp.dummy)
.tran {step:g} {stop:g} 0 {step * 20:g}
{body}
.end
"""


def pump_currents(net, sink, dummy, vctrl):
    """Up and down currents, mismatch and the servo's tracking error from the held measures.

    net is i(Vctrl) with up and dn on together, sink with dn alone, both
    positive for current that the pump pushes into vctrl.
    """
    for name, value in (("net", net), ("sink", sink), ("dummy", dummy), ("vctrl", vctrl)):
        if not np.isfinite(value):
            raise MeasureError(f"held measure {name} is not finite")
    down = -sink
    up = down + net
    if not (up > 0 and down > 0):
        raise MeasureError(f"pump currents up {up:.3g} A and down {down:.3g} A are not both positive")
    return {"up": up, "down": down, "icp": 0.5 * (up + down),
            "mismatch_pct": 200 * (up - down) / (up + down), "track_v": dummy - vctrl}


def held_pump(code, vctrl, directory):
    """Up and down currents of one band code into a held vctrl.

    The servo sets the up source only while both sources steer into the dummy
    node, so Iup - Idn is read with up and dn on together right after rest. The
    dummy node floats while they are on and the servo slowly drifts, so the
    window is short.
    """
    up, down = Wave(), Wave()
    up.set(BOTH_ON[0], 1)
    down.set(BOTH_ON[0], 1)
    up.set(BOTH_ON[1], 0)
    down.set(BOTH_ON[1], 0)
    down.set(DOWN_ON[0], 1)
    down.set(DOWN_ON[1], 0)
    first, last = HELD_WINDOW
    body = "\n".join([
        f".meas tran net avg i(Vctrl) from={BOTH_ON[0] + first:g} to={BOTH_ON[0] + last:g}",
        f".meas tran sink avg i(Vctrl) from={DOWN_ON[0] + first:g} to={DOWN_ON[0] + last:g}",
        f".meas tran dummy avg v(xcp.dummy) from={BOTH_ON[0] - 1e-9:g} to={BOTH_ON[0] - 0.1e-9:g}",
    ])
    name = f"held_c{code}_v{round(vctrl * 1000)}"
    deck = pump_deck(f"cp held currents, code {code}, vctrl {vctrl}", code, vctrl, up, down,
                     HELD_STOP, body)
    found = spice.measures(spice.run(deck, directory, name), ["net", "sink", "dummy"])
    return pump_currents(found["net"], found["sink"], found["dummy"], vctrl)


def pump_icp(codes, directory, vctrl=WINDOW_MID):
    """Icp, the mean of up and down, of each band code at mid-window."""
    return {code: held_pump(code, vctrl, directory)["icp"] for code in codes}


# phase detector runs
REF_PERIOD = 4e-9
PFD_FIRST_EDGE = 1.5e-9
PFD_EDGE_TAU = 20e-12 / 1.386
PFD_LOAD_FF = 1.0
PFD_ROUTE_FF = 1.5
PFD_SAVED = ("ref", "fb", "up", "upb", "dn", "dnb", "phase_ok", "xs.ref_late", "xs.fb_late")
RESET_CYCLES = 4


def clock_source(delays):
    """Clock built of tanh edges, so the source sets no breakpoints."""
    terms = []
    for cycle, delay in enumerate(delays):
        rise = PFD_FIRST_EDGE + cycle * REF_PERIOD + delay
        fall = rise + REF_PERIOD / 2
        terms.append(f"tanh((time-{rise:.6e})/{PFD_EDGE_TAU:.3e})"
                     f"-tanh((time-{fall:.6e})/{PFD_EDGE_TAU:.3e})")
    return "{vdd/2}*(\n+ " + "\n+ +".join(terms) + ")"


def detector_inputs(ref_delays, fb_delays):
    """ref and fb from tanh clocks through inverter pairs on vbench, with their routing."""
    return f"""bref ref_source 0 v={clock_source(ref_delays)}
bfb fb_source 0 v={clock_source(fb_delays)}

* reference and feedback through a real inverter pair
Nref1p ref_mid ref_source vbench vbench pmos_lvt L=20n nfin=2
Nref1n ref_mid ref_source 0 0 nmos_lvt L=20n nfin=2
Nref2p ref ref_mid vbench vbench pmos_lvt L=20n nfin=2
Nref2n ref ref_mid 0 0 nmos_lvt L=20n nfin=2
Nfb1p fb_mid fb_source vbench vbench pmos_lvt L=20n nfin=2
Nfb1n fb_mid fb_source 0 0 nmos_lvt L=20n nfin=2
Nfb2p fb fb_mid vbench vbench pmos_lvt L=20n nfin=2
Nfb2n fb fb_mid 0 0 nmos_lvt L=20n nfin=2

* routing from the reference buffer and the divider
cref ref 0 {{{PFD_ROUTE_FF}f*cscale}}
cfb fb 0 {{{PFD_ROUTE_FF}f*cscale}}"""


def pfd_deck(errors_ps, data_file):
    """PFD and lock sampler with fb - ref set to each error in turn, one per reference cycle."""
    stop = PFD_FIRST_EDGE + (len(errors_ps) - 0.5) * REF_PERIOD
    fb_delays = [e * 1e-12 for e in errors_ps]
    vectors = " ".join(f"v({n})" for n in PFD_SAVED)
    return f"""* pfd and lock sampler
{spice.corner_header()}
{spice.leaf_cells('pfd', 'lock_sampler')}
.option method=trap

* skip the operating point and ramp the supplies from zero, because its gmin
* stepping reports a singular matrix on the MOS capacitors
vdd vdd 0 pwl(0 0 100p {{vdd}})
vbench vbench 0 pwl(0 0 100p {{vdd}})
{detector_inputs([0.0] * len(errors_ps), fb_delays)}

xp ref fb 0 up upb dn dnb vdd 0 pfd
xs ref fb up dn phase_ok vdd 0 lock_sampler

* pump switch gates and the logic input
cup up 0 {{{PFD_LOAD_FF}f*cscale}}
cupb upb 0 {{{PFD_LOAD_FF}f*cscale}}
cdn dn 0 {{{PFD_LOAD_FF}f*cscale}}
cdnb dnb 0 {{{PFD_LOAD_FF}f*cscale}}
cok phase_ok 0 {{0.5f*cscale}}

.save {vectors} i(vdd)
* keep the maximum step at 2 ps, because ASAP7 runs stop with a time step too small at 5 ps
.tran 0.5p {stop:.6e} 0 2p uic
.meas tran supply_current avg i(vdd) from={PFD_FIRST_EDGE + REF_PERIOD - 1e-9:.6e} to={stop:.6e}
.control
run
wrdata {data_file} {vectors}
.endc
.end
"""


def only_edge(edges, start, stop, what):
    inside = edges[(edges >= start) & (edges < stop)]
    if inside.size != 1:
        raise MeasureError(f"{what}: expected one edge in {start:.4e}..{stop:.4e}, found {inside.size}")
    return inside[0]


def pulse(time, value, level, start, stop):
    """Rise and fall times of the one pulse that starts inside a window."""
    rise = only_edge(crossings(time, value, level), start, stop, "pulse start")
    falls = crossings(time, value, level, rising=False)
    falls = falls[falls > rise]
    if falls.size == 0 or falls[0] >= stop:
        raise MeasureError(f"pulse from {rise:.4e} does not end inside its cycle")
    return rise, falls[0]


def pfd_rows(time, waves, vdd, errors_ps):
    """One row a reference cycle (the first only settles the flip-flops) of the saved waves."""
    if len(waves) != len(PFD_SAVED):
        raise MeasureError(f"expected {len(PFD_SAVED)} waves, got {len(waves)}")
    level = vdd / 2
    wave = dict(zip(PFD_SAVED, waves))
    falling = {name: crossings(time, wave[name], level, rising=False) for name in PFD_SAVED}
    rising = {name: crossings(time, wave[name], level) for name in PFD_SAVED}
    rows = []
    for cycle, nominal in enumerate(errors_ps):
        if cycle == 0:
            continue
        centre = PFD_FIRST_EDGE + cycle * REF_PERIOD
        start, stop = centre - 1.2e-9, centre + 1.8e-9
        ref_edge = only_edge(rising["ref"], start, stop, "ref")
        fb_edge = only_edge(rising["fb"], start, stop, "fb")
        up_on, up_off = pulse(time, wave["up"], level, start, stop)
        dn_on, dn_off = pulse(time, wave["dn"], level, start, stop)
        upb_on = only_edge(falling["upb"], start, stop, "upb")
        dnb_on = only_edge(falling["dnb"], start, stop, "dnb")
        upb_off = only_edge(rising["upb"], up_on, stop, "upb")
        dnb_off = only_edge(rising["dnb"], dn_on, stop, "dnb")
        ref_late = only_edge(rising["xs.ref_late"], ref_edge, stop, "ref_late")
        fb_late = only_edge(rising["xs.fb_late"], fb_edge, stop, "fb_late")

        # phase_ok read just before the next reference edge, long after both samples;
        # the record stops 2 ns after the last reference edge, so that cycle is read at the end
        probe = min(ref_edge + REF_PERIOD - 0.3e-9, time[-1])
        if probe < max(ref_edge, fb_edge) + 1e-9:
            raise MeasureError(f"the record ends before phase_ok settles after {ref_edge:.4e}")
        window = (time >= centre - 1e-9) & (time < centre + REF_PERIOD - 1e-9)
        rows.append({
            "nominal": nominal * 1e-12,
            "error": fb_edge - ref_edge,
            "up": up_off - up_on,
            "dn": dn_off - dn_on,
            "skew": max(abs(upb_on - up_on), abs(upb_off - up_off),
                        abs(dnb_on - dn_on), abs(dnb_off - dn_off)),
            "delays": (ref_late - ref_edge, fb_late - fb_edge),
            "ok": float(np.interp(probe, time, wave["phase_ok"])) > level,
            "ok_min": float(np.min(wave["phase_ok"][window])),
        })
    return rows


def pfd_cycles(errors_ps, directory, name="pfd"):
    """Run the PFD through the given errors; returns (rows, saved waves, supply current)."""
    directory = Path(directory)
    deck = pfd_deck(errors_ps, f"{name}.dat")
    log = spice.run(deck, directory, name)
    current = spice.measures(log, ["supply_current"])["supply_current"]
    time, waves = spice.read_wrdata(directory / f"{name}.dat", len(PFD_SAVED), spice.tran_stop(deck))
    vdd = spice.corner_value("vdd", 0.7)
    return pfd_rows(time, waves, vdd, errors_ps), (time, waves), current


def reset_width(rows):
    """Mean width of the up and dn pulses over the cycles at zero error."""
    widths = [row[side] for row in rows if row["nominal"] == 0 for side in ("up", "dn")]
    if not widths:
        raise MeasureError("no cycle at zero error")
    widths = np.array(widths, dtype=float)
    if not np.all(np.isfinite(widths)) or np.any(widths <= 0):
        raise MeasureError("reset pulse widths must be finite and positive")
    return float(widths.mean())


def pfd_reset_width(directory):
    """Reset pulse width of the PFD at zero phase error."""
    rows, _, _ = pfd_cycles([0] * RESET_CYCLES, directory, "pfd_reset")
    return reset_width(rows)


# detector and pump together: charge against phase error
CHARGE_SETTLE_CYCLES = 6
CHARGE_ERRORS_PS = (0, 20, -20, 40, -40, 60, 0, -60, 30, -30)
CHARGE_FIT_LIMIT = 0.03
# the held source's series resistor and hold capacitor on vctrl (charge_deck)
CHARGE_SENSE_R = 10.0
CHARGE_HOLD_C = 10e-12


def charge_deck(code, vctrl, errors_ps):
    """PFD, lock sampler and pump into a held vctrl, fb - ref set to each error in turn.

    The first cycles run at zero error while the pump's servo settles from the
    ramped supplies. The charge of each cycle is the integral of the held
    source's current from 1 ns before the reference edge to 3 ns after it.

    The source holds vctrl through CHARGE_SENSE_R onto CHARGE_HOLD_C. Straight
    on the pump's output, trap leaves the source's current ringing from step to
    step without decay, and the ringing grew each cycle at ff_cold until the
    integral over a window drifted by 0.02 fC a cycle (design note on the pump).
    The pair settles in 100 ps and moves vctrl by under 1 mV for a 60 ps error.
    """
    delays = [0.0] * CHARGE_SETTLE_CYCLES + [e * 1e-12 for e in errors_ps]
    stop = PFD_FIRST_EDGE + (len(delays) - 0.25) * REF_PERIOD
    bits = "\n".join(f"Vb{k} b{k} 0 {{{bit}*vdd}}" for k, bit in enumerate(band_bits(code)))
    measures = []
    for index in range(len(errors_ps)):
        edge = PFD_FIRST_EDGE + (CHARGE_SETTLE_CYCLES + index) * REF_PERIOD
        measures.append(f".meas tran q{index} integ i(Vctrl) from={edge - 1e-9:.6e} to={edge + 3e-9:.6e}")
    return f"""* pfd and pump, charge against phase error, code {code}
{spice.corner_header()}
{spice.leaf_cells('pfd', 'lock_sampler', 'cp')}
.option method=trap rshunt=1e12

* supplies ramp from zero, as in the PFD's own bench
vdd vdd 0 pwl(0 0 100p {{vdd}})
vbench vbench 0 pwl(0 0 100p {{vdd}})
Iref vdd iref 20u
Vctrl vhold 0 {vctrl:.6f}
Rsense vhold vctrl {CHARGE_SENSE_R:g}
Chold vctrl 0 {CHARGE_HOLD_C:g}
{bits}
{detector_inputs([0.0] * len(delays), delays)}

xp ref fb 0 up upb dn dnb vdd 0 pfd
xs ref fb up dn phase_ok vdd 0 lock_sampler
xcp up upb dn dnb b0 b1 b2 b3 iref 0 vctrl vdd 0 cp
cok phase_ok 0 {{0.5f*cscale}}

.save i(Vctrl)
.ic v(vctrl)={vctrl:.6f}
.tran 0.5p {stop:.6e} 0 2p uic
{chr(10).join(measures)}
.end
"""


def charge_fit(errors_s, charges):
    """Least-squares gain (A) and offset (C) of the charge of a cycle against its error.

    Fails when a point leaves the line by more than CHARGE_FIT_LIMIT of the
    largest charge, where the pump would no longer be linear over the errors
    that the loop's phase step covers.
    """
    errors_s = np.asarray(errors_s, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors_s.shape != charges.shape or errors_s.size < 3 or np.ptp(errors_s) <= 0:
        raise MeasureError("a charge fit needs three cycles or more at two errors or more")
    if not np.all(np.isfinite(charges)):
        raise MeasureError("a cycle's charge is not finite")
    gain, offset = np.polyfit(errors_s, charges, 1)
    if not gain > 0:
        raise MeasureError(f"the pump's charge falls with phase error (gain {gain:.3g} A)")
    worst = float(np.max(np.abs(charges - (gain * errors_s + offset))))
    scale = float(np.max(np.abs(charges)))
    if worst > CHARGE_FIT_LIMIT * scale:
        raise MeasureError(f"charge leaves its line by {worst * 1e15:.3f} fC, over "
                           f"{CHARGE_FIT_LIMIT:.0%} of {scale * 1e15:.3f} fC")
    return {"gain": float(gain), "offset": float(offset), "worst": worst}


def pump_charge_gain(code, vctrl, directory, errors_ps=CHARGE_ERRORS_PS):
    """Charge per reference cycle against phase error of the PFD and pump on transistors.

    The gain is the Icp that the loop sees. It comes out above the held
    currents, because the pump's current is not yet flat when the up pulse
    outlasts the down pulse. The offset is the net charge at zero error, which
    sets the loop's static phase offset.
    """
    name = f"charge_c{code}_v{round(vctrl * 1000)}"
    log = spice.run(charge_deck(code, vctrl, errors_ps), directory, name)
    found = spice.measures(log, [f"q{index}" for index in range(len(errors_ps))])
    charges = [found[f"q{index}"] for index in range(len(errors_ps))]
    return charge_fit([e * 1e-12 for e in errors_ps], charges)


# divider runs
DIVIDER_CELLS = ("tspc_dff", "tspc_23", "aoi21", "swallow_decode", "tap_buffer")
SETTLE_CYCLES = 2
DELAY_CYCLES = 2
DELAY_RATIO = 12
DELAY_CLOCK = 4e9

# counter states (q0 q1 q2) off the Johnson cycle, then the prescaler (u v)
# with both flops set, which no normal cycle reaches
START_STATES = [(0, 1, 0, 1, 1), (1, 0, 1, 1, 1)]


def divider_includes(netlists=None):
    if netlists is None:
        return "\n".join([spice.leaf_cells(*DIVIDER_CELLS), spice.levels("divider")])
    return "\n".join(f'.include "{Path(netlists).resolve() / name}.sp"'
                     for name in DIVIDER_CELLS + ("divider",))


def divider_deck(ratio, clock, start, cycles, data_file, clock_load=0.0, netlists=None):
    """Divider at N = ratio from a clock through an inverter pair, started in a given state."""
    vdd = spice.corner_value("vdd", 0.7)
    period = 1 / clock
    bits = [((ratio - 12) >> i) & 1 for i in range(3)]
    stop = (SETTLE_CYCLES + cycles + 1.5) * ratio * period
    q0, q1, q2, u, v = start
    initial = {f"xdiv.{node}": level for node, level in ipdeck.divider_levels(q0, q1, q2, u, v).items()}
    initial["fb"] = q2
    ic = " ".join(f"v({node})={value * vdd:g}" for node, value in initial.items())
    return f"""divider count at N = {ratio}, {clock / 1e9:g} GHz
{spice.corner_header()}
{divider_includes(netlists)}
.option method=trap

Vdd vdd 0 {vdd}
Vdiv vdiv 0 {vdd}
Vsrc src 0 pulse(0 {vdd} 0 10p 10p {period / 2 - 10e-12:.6g} {period:.6g})

* clock through a real inverter pair
Nsp1 mid src vdd vdd pmos_lvt L=20n nfin=2
Nsn1 mid src 0 0 nmos_lvt L=20n nfin=2
Nsp2 clk mid vdd vdd pmos_lvt L=20n nfin=4
Nsn2 clk mid 0 0 nmos_lvt L=20n nfin=4
Cclk clk 0 {{{clock_load:g}f*cscale+1a}}

Vs0 s0 0 {bits[0] * vdd}
Vs1 s1 0 {bits[1] * vdd}
Vs2 s2 0 {bits[2] * vdd}
Xdiv clk s0 s1 s2 fb vdiv 0 divider
Cfb fb 0 {{2f*cscale}}

* uic, because the operating point with an illegal state held by .ic can
* end gmin stepping on a singular matrix
.ic {ic}
.tran 1p {stop:.6g} 0 1p uic
.save v(clk) v(fb) v(xdiv.pclk) i(vdiv)
.control
run
wrdata {data_file} v(clk) v(fb) v(xdiv.pclk) i(vdiv)
.endc
.end
"""


def divider_edges(time, clk, fb, pclk, vdd, period):
    """Counts of clk rising edges in each fb cycle, and the delay from clk to each later fb edge.

    fb rises from a pclk edge, and pclk from a clk edge, each less than its own
    period earlier. A fb edge with no clk edge before its pclk edge has a nan delay.
    """
    level = vdd / 2
    clk_edges = rising_edges(time, clk, level)
    fb_edges = rising_edges(time, fb, level)
    pclk_edges = rising_edges(time, pclk, level)
    if len(fb_edges) < 2:
        raise MeasureError("fb has fewer than two rising edges")
    counts = [int(np.count_nonzero((clk_edges > a) & (clk_edges <= b)))
              for a, b in zip(fb_edges[:-1], fb_edges[1:])]
    delays = []
    for edge in fb_edges[1:]:
        launch = pclk_edges[pclk_edges < edge]
        source = clk_edges[clk_edges < launch[-1]] if len(launch) else []
        if len(source) == 0:
            delays.append(np.nan)
            continue
        if launch[-1] - source[-1] > 0.95 * period:
            raise MeasureError("clk-to-pclk delay is not below one clock period")
        delays.append(edge - source[-1])
    return counts, np.array(delays), fb_edges


def counted_delay(counts, delays, ratio, cycles):
    """Mean clk-to-fb delay over the counted cycles, which must each hold ratio clocks."""
    counted = counts[SETTLE_CYCLES:SETTLE_CYCLES + cycles]
    if len(counted) != cycles or any(c != ratio for c in counted):
        raise MeasureError(f"divider counted {counted} where {cycles} cycles of {ratio} were due")
    steady = np.asarray(delays[SETTLE_CYCLES:SETTLE_CYCLES + cycles], dtype=float)
    if steady.size != cycles or not np.all(np.isfinite(steady)) or np.any(steady <= 0):
        raise MeasureError("some counted fb edge has no launching clk edge")
    return float(steady.mean())


def divider_run(ratio, clock, start, cycles, directory, name, clock_load=0.0, netlists=None):
    """Run the divider; returns (time, clk, fb, pclk, supply current)."""
    directory = Path(directory)
    deck = divider_deck(ratio, clock, start, cycles, f"{name}.txt", clock_load, netlists)
    spice.run(deck, directory, name)
    time, waves = spice.read_wrdata(directory / f"{name}.txt", 4, spice.tran_stop(deck))
    return (time, *waves)


def divider_delay(directory, ratio=DELAY_RATIO, clock=DELAY_CLOCK, cycles=DELAY_CYCLES):
    """Delay from the divider's clock edge to fb, in a run that counts right."""
    time, clk, fb, pclk, _ = divider_run(ratio, clock, START_STATES[0], cycles, directory,
                                         f"divider_n{ratio}")
    counts, delays, _ = divider_edges(time, clk, fb, pclk, spice.corner_value("vdd", 0.7), 1 / clock)
    return counted_delay(counts, delays, ratio, cycles)


# loop filter
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$")
VALUE = re.compile(r"^\{\s*([^*}\s]+)\s*\*\s*(rscale|cscale)\s*\}$")


def spice_number(text):
    """A SPICE number with its scale suffix (1.6k, 40p, 2e-12)."""
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise MeasureError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def scaled_value(text, scales):
    """Value of an element written as {number*rscale}, {number*cscale} or a bare number."""
    match = VALUE.match(text.strip().lower())
    if match:
        return spice_number(match.group(1)) * scales[match.group(2)]
    return spice_number(text)


def subckt_lines(text, name, base=Path("."), seen=None):
    """Element lines of one subcircuit in netlist text, following .include lines from base."""
    seen = set() if seen is None else seen
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        key = words[0].lower()
        if key == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = True
        elif inside and key == ".ends":
            return lines
        elif inside and not key.startswith(("*", "+")):
            lines.append(words)
        elif not inside and key == ".include" and len(words) > 1:
            path = Path(base) / words[1].strip("'\"")
            if path not in seen and path.exists():
                seen.add(path)
                found = subckt_lines(path.read_text(), name, path.parent, seen)
                if found is not None:
                    return found
    if inside:
        raise MeasureError(f"subcircuit {name} has no .ends")
    return None


def filter_values(text, scales, base=Path(".")):
    """R, C1 and C2 of the lpf cell, scaled by the corner's rscale and cscale."""
    lines = subckt_lines(text, "lpf", base)
    if lines is None:
        raise MeasureError("the netlist holds no lpf subcircuit")
    values = {}
    for words in lines:
        if words[0].lower() in ("r1", "c1", "c2"):
            if len(words) != 4:
                raise MeasureError(f"unparsed lpf line: {' '.join(words)}")
            values[words[0].lower()] = scaled_value(words[3], scales)
    missing = {"r1", "c1", "c2"} - set(values)
    if missing:
        raise MeasureError(f"lpf lacks {', '.join(sorted(missing))}")
    if any(value <= 0 for value in values.values()):
        raise MeasureError("lpf values must be positive")
    return {"r": values["r1"], "c1": values["c1"], "c2": values["c2"]}


def loop_filter():
    """R, C1 and C2 of the filter at the corner, read from the cell's netlist."""
    netlist = os.environ.get("SIGNOFF_NETLIST")
    path = Path(netlist) if netlist else spice.ROOT / "build" / "netlist" / "lpf.sp"
    if not path.exists():
        raise MeasureError(f"{path} does not exist")
    scales = {"rscale": spice.corner_value("rscale", 1.0),
              "cscale": spice.corner_value("cscale", 1.0)}
    return filter_values(path.read_text(), scales, path.parent)


# vctrl held by the hold switch
def held_deck():
    """The hold switch held high into the filter, one operating point.

    Nothing else draws DC current from vctrl while the switch holds it (the PFD
    is cleared and the pump's currents meet at its dummy node), so the divider
    alone sets the held value.
    """
    return f"""hold switch, held vctrl
{spice.corner_header()}
{spice.leaf_cells('hold_switch', 'lpf')}
Vdd vdd 0 {{vdd}}
Vhold hold 0 {{vdd}}
Xhold hold 0 vctrl vdd 0 hold_switch
Xfilter vctrl 0 lpf
.control
op
let held = v(vctrl)
print held
.endc
.end
"""


def held_vctrl(directory):
    """vctrl as the hold switch holds it at this corner, where the band search counts."""
    held = spice.measures(spice.run(held_deck(), directory, "held_vctrl"), ["held"])["held"]
    if not WINDOW_LOW < held < WINDOW_HIGH:
        raise MeasureError(f"the hold switch holds vctrl at {held:.4f} V, outside the window")
    return held
