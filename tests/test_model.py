"""Known answers for the sampled loop model."""

import numpy as np
import pytest

from cinchquad.model import (LoopParameters, acquire, continuous_crossover, crossover,
                             phase_step_response)

KNOWN_ANSWER = dict(fref=10e6, ndiv=10, icp=10e-6, kvco=50e6, r=13.4e3, c1=472e-12, c2=31.8e-12)
TYPICAL = dict(fref=250e6, ndiv=14, icp=105e-6, kvco=4.4e9, r=1.6e3, c1=40e-12, c2=2e-12,
               treset=40e-12)


def test_known_answer_loop():
    p = LoopParameters(**KNOWN_ANSWER)
    bandwidth, margin = crossover(p)
    bandwidth_ct, margin_ct = continuous_crossover(p)
    assert bandwidth_ct == pytest.approx(100e3, rel=0.02)
    assert margin_ct == pytest.approx(62.0, abs=1.0)
    assert bandwidth == pytest.approx(bandwidth_ct, rel=0.05)
    assert margin == pytest.approx(margin_ct, abs=3.0)


def test_acquire_follows_the_linear_loop_for_a_small_step():
    p = LoopParameters(**TYPICAL)
    linear = phase_step_response(p, 60e-12, 0.0, 80)
    run = acquire(p, lambda v: 3.5e9 + p.kvco * (v - 0.3), 0.3, 60e-12, 80)
    assert np.max(np.abs(run["error_s"] - linear)) < 0.5e-12
