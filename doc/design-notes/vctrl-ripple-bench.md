# vctrl ripple bench

`benches/vctrl_ripple.py --corner tt` (or ss_hot, ff_cold) runs the ring with its IP loads and the lpf cell on
vctrl at the loop bench's band and preset vctrl, and compares its clk0 frequency with pump pulses on vctrl
against a clean vctrl of the same mean. It also steps the preset by 5 mV up and down and gives the mean delay
of the ring's frequency behind vctrl. The runs and the figures at tt and ss_hot are described in the note on
closing the loop in two runs, under "Agreement with the model". It has not been run at ff_cold. A corner
takes about 25 minutes, one ngspice run at a time.

| Printed figure | Meaning |
|---|---|
| kvco_ghz_per_v, curvature_ghz_per_v2 | slope and half the second derivative from DC runs at the preset and 1 mV either side |
| pulseNps_mean_mv | mean vctrl over the window minus the preset, with pulses of N ps and their sink |
| pulseNps_shift_khz, pulseNps_charge_fc | clk0 frequency above the DC curve at that mean, and the same as a charge per cycle through R |
| pump0ps_..., pump60ps_... | the same with the PFD, lock sampler and pump on clocks 0 and 60 ps apart |
| step_up_lag_ps, step_down_lag_ps | mean delay of clk0's frequency after the step |
| step_up_kvco_ghz_per_v, step_down_kvco_ghz_per_v | settled frequency change over the step |

The pulses and the sink carry the same charge, so C1 returns to the same voltage every cycle and the mean of
vctrl equals the mean of C1's node. The frequency is read over six whole reference cycles, from the fourth
after the release, so the ripple's own modulation cancels and the bias has settled.

## Failures on the way

**Window end.** The runs first stopped 0.2 ns after the window. At ss_hot the DC run 1 mV above the preset
had its last clk0 edge 2 ps before the window's end and the next one after the stop, so the bench stopped
with "clk0 has no edge before the window or none after it". The runs now go on 0.5 ns past the window, two
periods at 4 GHz.

**Settling run with the real ring.** A deck by hand put the ring with its IP loads in place of the settling
run's d_osc, with the divider still behavioural behind an adc_bridge. At 2 ps ngspice stopped with "timestep
too small" at 6.1 ns on the reference source, and at 1 ps it ran, but the bridge places every fb edge on a
time point, so its errors came out in steps of about 1 ps. It showed the ring's delay in the first cycles and
no steady extra charge, and the whole IP's own charge, above, then settled the question.

**Charge run with the divider's fb.** The inverter pair on ref starts from zero with uic, and its output rose
once at the start. That edge was paired with the first fb edge, so every charge was read against the error
of the cycle before and the fit came out falling. Reference edges before 1 ns are now dropped.
