#!/usr/bin/env python3
"""Ring oscillator bench: tuning curve of every band and start-up phase order."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cinchquad.measure import (MeasureError, crossings, frequency, overlap_min_pct,  # noqa: E402
                               phase_order_ok, rising_edges)
from cinchquad.spice import (SimulationError, corner_header, leaf_cells, levels,  # noqa: E402
                             read_wrdata, run, workdir)

CODES = range(16)
POINTS = (("0p20", 0.20), ("0p325", 0.325), ("0p45", 0.45))
START = 0.8e-9
RAMP_START = 6e-9
SETTLE = 0.5e-9
WINDOW = 2.0e-9
STEP = 1e-12

LOAD = """.subckt ring_load a vdd vss
Nlp y a vdd vdd pmos_lvt L=20n nfin=2
Nln y a vss vss nmos_lvt L=20n nfin=2
Cl y vss {1f*cscale}
.ends"""


def windows():
    """Measurement windows (start, stop) of each control point in a band deck."""
    spans = []
    begin = START
    for _ in POINTS:
        spans.append((begin, begin + WINDOW))
        begin += WINDOW + SETTLE
    return spans


def band_bits(code):
    return [(code >> k) & 1 for k in range(4)]


def ring_deck(code, name, vctrl_steps, stop, ramp=False, save_all=False):
    """Deck that holds the band code and steps vctrl from vss.

    A perfectly symmetric ring would sit at its balanced point for ever in
    simulation, so a 0.3 fC kick into ph0 breaks the symmetry just after the
    start. With ramp set, vdd rises from zero in 100 ps and the bias starts
    from nothing, otherwise the run starts from the operating point.
    """
    bits = "\n".join(f"Vb{k} b{k} 0 {{{bit}*vdd}}" for k, bit in enumerate(band_bits(code)))
    pwl = ["0 {}".format(vctrl_steps[0][1])]
    for time, value in vctrl_steps[1:]:
        pwl.append(f"{time - 20e-12:.4g} {pwl[-1].split()[1]}")
        pwl.append(f"{time:.4g} {value}")
    supply = "Vdd vdd 0 PWL(0 0 100p {vdd})" if ramp else "Vdd vdd 0 {vdd}"
    kick = 150e-12 if ramp else 10e-12
    loads = "\n".join(f"Xload{k} ph{k} vdd 0 ring_load" for k in range(8))
    phases = " ".join(f"ph{k}" for k in range(8))
    saved = phases if save_all else "ph0 ph4"
    vectors = " ".join(f"v({n})" for n in saved.split())
    return f"""ring band {code}
{corner_header()}
{leaf_cells('ring_stage', 'band_cell', 'replica_bias')}
{levels('ring')}
{LOAD}
.option method=trap
{supply}
Ikick 0 ph0 PULSE(0 20u {kick:g} 5p 5p 10p)
Vctrl vctrl 0 PWL({' '.join(pwl)})
{bits}
Xring vctrl b0 b1 b2 b3 {phases} vdd 0 ring
{loads}
.save {vectors}
.tran {STEP:g} {stop:g}
.control
run
wrdata {name}.txt {vectors}
.endc
.end
"""


def window_frequency(time, plus, minus, start, stop):
    """Mean frequency of the differential pair plus - minus inside a window."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("window holds no samples")
    edges = crossings(time[inside], plus[inside] - minus[inside], 0.0)
    if edges.size < 3:
        raise MeasureError(f"only {edges.size} rising edges between {start:g} and {stop:g} s")
    return frequency(edges)


def start_order_ok(time, phases, start):
    """True when the eight nodes rise in order, 45 degrees apart, after start.

    Every node is cut at the middle of its own swing, so the check does not
    depend on supply.
    """
    if len(phases) != 8:
        raise MeasureError("phase order needs eight nodes")
    inside = time >= start
    edges = []
    for wave in phases:
        level = 0.5 * (wave[inside].max() + wave[inside].min())
        edges.append(rising_edges(time[inside], wave[inside], level))
    return phase_order_ok(edges, 1.0 / frequency(edges[0]))


def band_summary(curves):
    """Range and least overlap from {code: [frequency at each control point]}."""
    if not curves:
        raise MeasureError("no band measured")
    codes = sorted(curves)
    bands = [(min(curves[c]), max(curves[c])) for c in codes]
    return {
        "f_low": min(low for low, _ in bands),
        "f_high": max(high for _, high in bands),
        "overlap_min_pct": overlap_min_pct(bands),
    }


def kvco(frequencies, voltages):
    """Slope of frequency against vctrl over the window, by least squares."""
    frequencies = np.asarray(frequencies, dtype=float)
    voltages = np.asarray(voltages, dtype=float)
    if frequencies.shape != voltages.shape or frequencies.size < 2:
        raise MeasureError("kvco needs matching frequencies and voltages, two or more")
    if not np.all(np.isfinite(frequencies)) or np.ptp(voltages) <= 0:
        raise MeasureError("kvco needs finite frequencies at distinct voltages")
    slope, _ = np.polyfit(voltages, frequencies, 1)
    return slope


def measure_band(code, directory):
    name = f"band{code}"
    spans = windows()
    steps = [(0.0, POINTS[0][1])]
    for (start, _), (_, value) in zip(spans[1:], POINTS[1:]):
        steps.append((start - SETTLE, value))
    run(ring_deck(code, name, steps, spans[-1][1]), directory, name)
    time, (plus, minus) = read_wrdata(directory / f"{name}.txt", 2)
    return [window_frequency(time, plus, minus, start, stop) for start, stop in spans]


def measure_start(directory, code=7):
    name = "start"
    stop = RAMP_START + 1e-9
    run(ring_deck(code, name, [(0.0, POINTS[1][1])], stop, ramp=True, save_all=True), directory, name)
    time, phases = read_wrdata(directory / f"{name}.txt", 8)
    return start_order_ok(time, phases, stop - 1e-9)


def main():
    directory = workdir("ring")
    try:
        started = measure_start(directory)
        curves = {code: measure_band(code, directory) for code in CODES}
        summary = band_summary(curves)
    except (SimulationError, MeasureError) as error:
        print(f"ring: {error}", file=sys.stderr)
        return 1

    for code in CODES:
        for (label, _), frequency in zip(POINTS, curves[code]):
            print(f"f_band{code}_{label}_ghz = {frequency / 1e9:.4f}")
        slope = kvco(curves[code], [v for _, v in POINTS])
        print(f"kvco_band{code}_ghz_per_v = {slope / 1e9:.3f}")
    print(f"f_low_ghz = {summary['f_low'] / 1e9:.4f}")
    print(f"f_high_ghz = {summary['f_high'] / 1e9:.4f}")
    print(f"overlap_min_pct = {summary['overlap_min_pct']:.2f}")
    print(f"start_order_ok = {int(started)}")
    return 0 if started else 1


if __name__ == "__main__":
    sys.exit(main())
