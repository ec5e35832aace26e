"""Small cycle-by-cycle charge-pump loop, used by the logic bench only while cinchquad.model lacks acquire."""

import math
from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class LoopParameters:
    fref: float
    ndiv: int
    icp: float
    kvco: float
    r: float
    c1: float
    c2: float
    treset: float = 0.0
    tdiv: float = 0.0
    temperature: float = 300.15


def _filter(v, vc1, current, width, period, p):
    """Node voltages after a pump pulse of `width` and the rest of the reference period."""
    tau = p.r * p.c1 * p.c2 / (p.c1 + p.c2)
    steps = max(1, math.ceil(width / (tau / 20)))
    dt = width / steps
    for _ in range(steps):
        i_r = (v - vc1) / p.r
        v += (current - i_r) * dt / p.c2
        vc1 += i_r * dt / p.c1

    # charge sharing through R for the rest of the period
    total = p.c1 + p.c2
    mean = (p.c2 * v + p.c1 * vc1) / total
    difference = (v - vc1) * math.exp(-(period - width) / tau)
    return mean + p.c1 / total * difference, mean - p.c2 / total * difference


def acquire(p, curve, vctrl0, phase0_s, cycles):
    period = 1.0 / p.fref
    v = vc1 = float(vctrl0)
    error = float(phase0_s)
    vctrl = np.empty(cycles)
    errors = np.empty(cycles)
    frequency = np.empty(cycles)

    for k in range(cycles):
        vctrl[k] = v
        errors[k] = error
        frequency[k] = curve(v)

        # fb late (error > 0) pumps up
        width = min(abs(error), period)
        v, vc1 = _filter(v, vc1, math.copysign(p.icp, error), width, period, p)

        error += p.ndiv / curve(v) - period
        if error > period:
            error -= period
        elif error < -period:
            error += period

    return {"vctrl": vctrl, "error_s": errors, "frequency_hz": frequency}
