# Closing the loop in two runs

The whole IP closed on transistors for 400 ns takes about 37 minutes at tt on the ngspice that CI runs, and
on cinch_quad, with the quadrature detector in, it would take longer still. The lock rows therefore come from
the two runs that the specification allows where a corner's whole run exceeds 30 minutes. Both start from the
same preset and the same reference phase step, so their trajectories can be laid over each other.

## The preset

The band search, the vctrl solve and the refinement on the whole IP are those of the whole-loop bench (see
loop-bench-start.md). The timing run now also gives the divider's delay, from each clk0 rising edge to the
next fb edge, and the preset keeps the band curve's slope and curvature at the preset vctrl.

## Settling run

The phase detector, lock sampler, charge pump and loop filter are the transistor cells. The ring is an
XSPICE `d_osc` whose table is the band's quadratic over the control window, moved to pass exactly through the
frequency the whole IP ran at in its timing run, so the run starts with the transistor loop's own frequency
offset. A `d_fdiv` divides by N with the IP's divider delay, and fb reaches the detector through an inverter
pair like the reference's. The driver's delay is read from a first timing run and the divider's delay is
corrected once, so fb follows the ring by the IP's delay within 1 ps. The preset, the release and the
60 ps reference step are those of the transistor runs. The run lasts 400 ns after the preset, and
`measure.locked` judges its last 32 reference cycles (spread of fb minus ref at most 2 ps, exactly N ring
cycles in each).

What the settling run leaves out: the ring's replica bias and its response to vctrl (d_osc takes each half
period from one sample of its control), and the ring's small input capacitance on vctrl, which sits beside
the filter's C2.

## Ten cycles on transistors

The whole IP (cinch_quad, detector idle) runs from the preset into the same 60 ps step for ten reference
cycles. It must show exactly N clk0 rising edges between successive fb edges (`measure.cycle_counts_ok`)
and a correction of the right sign (`measure.corrects`): the first cycle moves the error towards zero, and
the mean error over cycles 8 to 10 lies within half the initial error on either side of zero. A check on
vctrl alone would be wrong here, because after a phase step vctrl returns to its locked value.

loop.locked is 1 only when the settling run is locked and the ten cycles pass both checks. The bench also
prints the largest difference between the two runs' errors over the first ten cycles.

## Figures

The figures below are from the clean-clone CI run of this version (`.ci/run`, `signoff run`), on the
schematic.

| | tt | ss_hot | ff_cold |
|---|---|---|---|
| band, preset vctrl | 2, 0.330 V | 7, 0.325 V | 0, 0.363 V |
| settling run: locked, spread over the last 32 cycles | 1, 0.13 ps | 1, 0.35 ps | 1, 0.14 ps |
| settling run: settling to 1 ps | 176 ns | 220 ns | 132 ns |
| settling run: mean fb minus ref, last 32 cycles | -1.50 ps | -1.65 ps | -1.41 ps |
| whole IP: count, correction | 1, 1 | 1, 1 | 1, 1 |
| whole IP: error at cycle 0 and cycle 10 | 61.2, -13.9 ps | 59.3, -15.7 ps | 61.8, -15.1 ps |
| largest difference from the settling run, cycles 0 to 10 | 3.1 ps | 5.3 ps | 2.7 ps |
| Icp held, and charge gain of the PFD and pump | 79.7, 83.5 uA | 102.8, 107.4 uA | 70.8, 75.0 uA |
| offset charge, and the model's static offset | 0.136 fC, -1.63 ps | 0.201 fC, -1.87 ps | 0.098 fC, -1.31 ps |
| 10-90 % rise, whole IP and model (rise_error_pct) | 17.1, 19.0 ns (11.0 %) | 17.2, 20.3 ns (17.7 %) | 16.3, 17.2 ns (5.5 %) |
| overshoot, whole IP and model (peak_error_pct) | 13.5, 10.5 ps (22.4 %) | 15.6, 10.6 ps (32.3 %) | 14.4, 12.1 ps (15.9 %) |
| loop bench, minutes | 22.6 | 22.2 | 28.1 |

The transistor loop corrects faster than the settling run in the first cycles and undershoots further, which
the next section takes up.

## Agreement with the model

The bench compares the transistor run's phase-step response with the z-domain model's, started from the
transistor run's first error and the preset's frequency offset. The model's pump is the PFD and pump's charge
against phase error on transistors (see the model bench's note), with its offset charge, so the model steps
to its own static offset. The transistor response is taken to step to the settling run's static offset,
because ten or twenty cycles do not show it. loop.rise_error_pct and loop.peak_error_pct compare the 10-90 %
rise and the overshoot past that final value.

With the held Icp in the model, the model rose 16 to 22 % slower than the transistors (the CI run before this
change). Fitting the linear loop to the runs' trajectories (a check by hand, not part of the bench) showed
where the difference lies:

- The settling run, with the pump on transistors and a behavioural ring, is matched to 0.1 ps rms by the model
  with the charge gain about 1.05 times the held Icp, the measured offset charge and a Kvco 5 % above the
  preset's. The charge gain is now measured and used, and that moved the rise error at tt from 16.1 to 11.1 %
  in a run by hand.
- The whole IP is not matched that way. It needs either a frequency offset of about 1.2 to 2.6 MHz from the
  release on, or a current of 60 to 170 nA into vctrl, which the preset runs do not show (its frequency in
  the 7 ns before the release is within 0.2 MHz of the timing run's). A zero-step run of the whole IP at tt
  (by hand, same preset) moved by +1.2, +0.3, -0.9, ..., -4.9 ps over 15 cycles, and vctrl, sampled at the
  reference edges, sat 0.03 mV above what the pump's charge explains in the first cycles. The same run with
  the reference on the fb edges before the release (no 100 ps lead) gave the same trajectory, so the pump's
  state before the release is not the cause. The PFD, pump and filter alone, released the same way with
  vctrl free, follow the measured charge per cycle.
- So the whole IP adds about 1 to 2.5 fC at the first edges after the release that neither the model nor
  the settling run has, and its error passes 3 ps further below zero. Its source is not found yet. The ring's
  DC current from vctrl is 0.2 pA, and its frequency after a 5 mV vctrl step settles within 2 to 4 ns with
  no slower tail (ring with its IP loads, tt, band 2, by hand).

agreement_peak therefore stays open where it misses, with these figures.

## Time step

The settling deck runs at 2 ps. At 5 ps ngspice stopped with "timestep too small" at 4.5 ns, during the
pump's bias start-up, and again after the release, so 2 ps stays.
