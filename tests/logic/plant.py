"""Plant of the logic bench: banded ring, divider, loop acquisition, lock sampler and quadrature detector."""

import bisect

import numpy as np

from cinchquad.model import LoopParameters, acquire

ACQUIRE_BLOCK = 512
RETRY_SHIFT_S = 0.1e-12

# Defaults of the plant, from the cell notes at tt and 4 GHz (quadrature buffer and detector) and from
# the design review (21 mV comparator offset sigma). Spacing and duty errors are one fixed draw of
# about one sigma of the planned spread, and the detector's own offsets about two sigma of the
# detector's before chopping.
QUADRATURE_DEFAULTS = {
    "spacing_error_ps": {"90": 1.2, "180": -0.9, "270": 0.7},
    "duty_error_pct": {"0": 0.6, "90": -0.4, "180": 0.3, "270": -0.7},
    "trim_step_ps": 0.085,
    "duty_step_ps": 10.0,
    "detector_gain_mv_per_deg": 3.9,
    "duty_gain_mv_per_pct": 14.0,
    "systematic_offset_deg": {"00": 1.1, "01": -0.8, "10": 1.4},
    "comparator_offset_mv": 10.0,
    "offset_step_mv": 5.2,
    "comparator_noise_mv": 0.3,
    "sampler_delay_s": 250e-12,
    "vctrl_preset": 0.325,
    "vctrl_limits": [0.0, 0.7],
    "seed": 1,
}

PHASES = ("0", "90", "180", "270")
TRIM_MID = 128
DUTY_MID = 4


def tt_figures():
    """Plant at tt from the project's summary figures: Icp (14 + band) x 5 uA, R 1.6 kOhm, C1 40 pF,
    C2 2 pF. Band middles follow a fit through band 0, band 2 (4.0 GHz at 0.329 V) and band 15, and each
    band is a straight line over 0.20 to 0.45 V, which spans 2.38 to 5.72 GHz in all.

    Kvco runs from 10.7 GHz/V at band 0 to 3.3 GHz/V at band 15, the ends of the local Kvco that the
    model bench measures over the three corners (ff_cold at band 0 and 70 uA, ss_hot at band 15 and
    139 uA), so the cases see the steepest and the flattest loop that the bench has found."""
    bands = {}
    for code in range(16):
        middle = 4.3775e9 / (1 + 0.05307 * code - 0.001208 * code**2)
        kvco = 10.7e9 - 7.4e9 * code / 15
        bands[str(code)] = [[v, middle + kvco * (v - 0.325)] for v in (0.20, 0.325, 0.45)]
    return {
        "fref": 250e6,
        "bands": bands,
        "icp": {str(code): (14 + code) * 5e-6 for code in range(16)},
        "r": 1.6e3,
        "c1": 40e-12,
        "c2": 2e-12,
        "treset": 40e-12,
        "tdiv": 0.0,
    }


def figure(figures, name):
    return figures.get(name, QUADRATURE_DEFAULTS[name])


class BandCurve:
    """Ring frequency of one band against vctrl, straight beyond its end points, clipped to vctrl_limits."""

    def __init__(self, points, limits):
        points = sorted((float(v), float(f)) for v, f in points)
        if len(points) < 2:
            raise ValueError("a band needs at least two points")
        self.v = [point[0] for point in points]
        self.f = [point[1] for point in points]
        self.limits = limits

    def __call__(self, vctrl):
        v = min(max(float(vctrl), self.limits[0]), self.limits[1])
        index = min(max(bisect.bisect_right(self.v, v), 1), len(self.v) - 1)
        v0, v1 = self.v[index - 1], self.v[index]
        f0, f1 = self.f[index - 1], self.f[index]
        return max(f0 + (f1 - f0) * (v - v0) / (v1 - v0), 1e8)

    def slope(self, vctrl, dv=1e-3):
        """Local gain, or the band's mean gain where vctrl_limits flatten the curve."""
        local = (self(vctrl + dv) - self(vctrl - dv)) / (2 * dv)
        return local if local > 0 else (self.f[-1] - self.f[0]) / (self.v[-1] - self.v[0])


def edge_times(inputs, figures, ring_hz):
    """Rising and falling edge times (s) of the four clocks within one ring period, clk0 rising at 0."""
    period = 1.0 / ring_hz
    spacing = figure(figures, "spacing_error_ps")
    duty = figure(figures, "duty_error_pct")
    step = figure(figures, "trim_step_ps") * 1e-12
    duty_step = figure(figures, "duty_step_ps") * 1e-12
    times = {}
    for index, name in enumerate(PHASES):
        trim = TRIM_MID if name == "0" else inputs["trim_" + name]
        rise = index * period / 4 + spacing.get(name, 0.0) * 1e-12 + (trim - TRIM_MID) * step
        fall = (rise + period / 2 + duty.get(name, 0.0) / 100 * period
                + (inputs["duty_" + name] - DUTY_MID) * duty_step)
        times[name] = (rise, fall)
    return times


def quadrature_errors(inputs, figures, ring_hz):
    """Errors (deg) of the four adjacent rising-edge spacings, which the serializer uses and the
    detector's gates see, and the duty errors (% of the period)."""
    period = 1.0 / ring_hz
    times = edge_times(inputs, figures, ring_hz)
    spacings = {}
    for name, after in zip(PHASES, PHASES[1:] + PHASES[:1]):
        wrap = period if after == "0" else 0.0
        rise = times[after][0] + wrap - times[name][0]
        spacings[f"{name}_{after}"] = rise / period * 360 - 90
    duty = {name: ((times[name][1] - times[name][0]) / period - 0.5) * 100 for name in PHASES}
    return {"spacing_deg": spacings, "duty_pct": duty}


def worst(errors):
    """Largest spacing error (deg) and largest duty error (%) by magnitude, signs kept."""
    spacing = max(errors["spacing_deg"].values(), key=abs)
    duty = max(errors["duty_pct"].values(), key=abs)
    return spacing, duty


def detector_input_mv(inputs, figures, ring_hz):
    """First-minus-second averager difference (mV) that the comparator sees, before its own offset.

    Each phase mode reads how late its clock sits in degrees of rising-edge spacing: clk180 against
    half a period after clk0, clk90 and clk270 against the midpoint of their neighbours. det_swap
    chops at the gate inputs, so the signal changes sign and the gates' own offset does not."""
    if inputs["det_short"]:
        return 0.0
    errors = quadrature_errors(inputs, figures, ring_hz)
    spacing = errors["spacing_deg"]
    gain = figure(figures, "detector_gain_mv_per_deg")
    systematic = figure(figures, "systematic_offset_deg")
    sign = -1.0 if inputs["det_swap"] else 1.0
    mode = inputs["det_sel"]
    if mode == 0:
        return gain * (sign * (spacing["0_90"] - spacing["90_180"]) / 2 + systematic["00"])
    if mode == 1:
        return gain * (sign * (spacing["180_270"] - spacing["270_0"]) / 2 + systematic["01"])
    if mode == 2:
        return gain * (sign * (spacing["0_90"] + spacing["90_180"]) + systematic["10"])
    name = PHASES[inputs["duty_sel"]]
    return sign * figure(figures, "duty_gain_mv_per_pct") * errors["duty_pct"][name]


class Plant:
    """Analog side of the IP advanced one reference cycle at a time."""

    def __init__(self, figures):
        self.figures = figures
        self.period = 1.0 / figures["fref"]
        limits = figure(figures, "vctrl_limits")
        self.curves = {int(code): BandCurve(points, limits) for code, points in figures["bands"].items()}
        self.icp = {int(code): float(value) for code, value in figures["icp"].items()}
        self.preset = figure(figures, "vctrl_preset")
        self.rng = np.random.default_rng(figure(figures, "seed"))
        self.disturb = figures.get("disturb")
        self.model_retries = 0

        self.cycle = 0
        self.next_fb = 0.0
        self.fb_high = 0.5 * self.period
        self.loop = None
        self.ring_hz = self.curves[8](self.preset)
        self.vctrl = self.preset
        self.error = 0.0

    def parameters(self, inputs, vctrl):
        band = inputs["band"]
        curve = self.curves[band]
        return LoopParameters(fref=self.figures["fref"], ndiv=inputs["ndiv"] + 12, icp=self.icp[band],
                              kvco=curve.slope(vctrl), r=self.figures["r"], c1=self.figures["c1"],
                              c2=self.figures["c2"], treset=self.figures.get("treset", 0.0),
                              tdiv=self.figures.get("tdiv", 0.0))

    def _release(self, inputs, first_edge, phase0, vctrl0):
        """Runs the loop from a reference edge index with the given phase error and vctrl."""
        curve = self.curves[inputs["band"]]

        # The model's edge search can miss its bracket on some starts (seen once the loop had settled).
        # We retry such a block with the phase moved by 0.1 ps and count every retry.
        for attempt in range(3):
            try:
                result = acquire(self.parameters(inputs, vctrl0), curve, vctrl0,
                                 phase0 + attempt * RETRY_SHIFT_S, ACQUIRE_BLOCK)
                break
            except ValueError as error:
                self.model_retries += 1
                failure = error
        else:
            raise RuntimeError(f"acquire failed at band {inputs['band']}, N = {inputs['ndiv'] + 12}, "
                               f"vctrl0 = {vctrl0!r}, phase0_s = {phase0!r}: {failure}")
        errors = np.asarray(result["error_s"], dtype=float)
        vctrl = np.asarray(result["vctrl"], dtype=float)
        frequency = np.asarray(result["frequency_hz"], dtype=float)
        if len(errors) != ACQUIRE_BLOCK or not np.all(np.isfinite(errors)):
            raise RuntimeError("acquire returned a short or non-finite run")

        # fb edge j pairs with reference edge first_edge + j, so unwrap the detector's error
        steps = np.diff(errors)
        steps = steps - self.period * np.round(steps / self.period)
        unwrapped = errors[0] + np.concatenate(([0.0], np.cumsum(steps)))
        self.loop = {
            "first": first_edge,
            "errors": errors,
            "vctrl": vctrl,
            "frequency": frequency,
            "edges": (first_edge + np.arange(ACQUIRE_BLOCK)) * self.period + unwrapped,
            "inputs": dict(inputs),
        }

    def step(self, inputs):
        """Advances one reference cycle. Returns the fb rising-edge times inside it (s) and phase_ok."""
        start = self.cycle * self.period
        stop = start + self.period
        ndiv = inputs["ndiv"] + 12
        rises = []

        # powered down, the ring stands still and starts again at an arbitrary phase
        if inputs["power_down"]:
            self.loop = None
            self.next_fb = stop
        elif inputs["hold"]:
            if self.loop is not None:
                self.next_fb = self._next_loop_edge(start)
                self.loop = None
            self.vctrl = self.preset
            self.ring_hz = self.curves[inputs["band"]](self.preset)
            fb_period = ndiv / self.ring_hz
            while self.next_fb < stop:
                if self.next_fb >= start:
                    rises.append(self.next_fb)
                self.next_fb += fb_period
            self.fb_high = fb_period / 2
            nearest = self.next_fb - fb_period if self.next_fb - start > fb_period / 2 else self.next_fb
            self.error = nearest - start
        else:
            if self.loop is None:
                offset = self.next_fb - start
                if offset > self.period / 2:
                    self._release(inputs, self.cycle + 1, offset - self.period, self.preset)
                else:
                    self._release(inputs, self.cycle, offset, self.preset)
            index = self.cycle - self.loop["first"]

            # vctrl hit for the loss-of-lock case
            if self.disturb and self.cycle == self.disturb["cycle"] and index >= 0:
                limits = figure(self.figures, "vctrl_limits")
                vctrl = float(self.loop["vctrl"][index]) + self.disturb["vctrl_step"]
                self._release(inputs, self.cycle, float(self.loop["errors"][index]),
                              min(max(vctrl, limits[0]), limits[1]))
                index = 0
            if index >= ACQUIRE_BLOCK - 2:
                last = ACQUIRE_BLOCK - 1
                # an ideal pump takes vctrl past the rails when the loop cannot lock
                limits = figure(self.figures, "vctrl_limits")
                vctrl = min(max(float(self.loop["vctrl"][last]), limits[0]), limits[1])
                self._release(self.loop["inputs"], self.loop["first"] + last, float(self.loop["errors"][last]), vctrl)
                index = self.cycle - self.loop["first"]

            edges = self.loop["edges"]
            low = bisect.bisect_left(edges, start)
            high = bisect.bisect_left(edges, stop)
            rises = [float(t) for t in edges[low:high]]
            if index >= 0:
                self.error = float(self.loop["errors"][index])
                self.vctrl = float(self.loop["vctrl"][index])
                self.ring_hz = float(self.loop["frequency"][index])
            self.fb_high = ndiv / self.ring_hz / 2

        self.cycle += 1
        pulse = abs(self.error) + self.figures.get("treset", 0.0)
        return rises, pulse <= figure(self.figures, "sampler_delay_s")

    def _next_loop_edge(self, start):
        edges = self.loop["edges"]
        index = bisect.bisect_left(edges, start)
        if index < len(edges):
            return float(edges[index])
        return start

    def decide(self, inputs):
        """Comparator decision on a rising edge of det_clk."""
        difference = detector_input_mv(inputs, self.figures, self.ring_hz)
        trip = (inputs["det_offset"] - 15.5) * figure(self.figures, "offset_step_mv")
        noise = self.rng.normal(0.0, figure(self.figures, "comparator_noise_mv"))
        return difference + figure(self.figures, "comparator_offset_mv") + noise > trip

    def locked_frequency_error(self, ndiv):
        """Ring frequency against the channel, as a fraction."""
        return self.ring_hz / (ndiv * self.figures["fref"]) - 1
