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

## Runs by hand at the sign-off corners

These runs used `cinchquad.corners.at_corner` outside sign-off, with the schematic netlists in build/netlist,
on this machine while other runs shared it.

| | tt | ss_hot | ff_cold |
|---|---|---|---|
| band, preset vctrl | 2, 0.330 V | 7, 0.326 V | 0, 0.362 V |
| settling run: locked, spread over the last 32 cycles | 1, 0.21 ps | 1, 0.46 ps | 1, 0.30 ps |
| settling run: settling to 1 ps | 188 ns | 232 ns | 128 ns |
| settling run: mean fb minus ref, last 32 cycles | -1.4 ps | -1.7 ps | -1.4 ps |
| ten cycles: count, correction | 1, 1 | 1, 1 | 1, 1 |
| ten cycles: error at cycle 0 and cycle 10 | 61.3, -14.7 ps | 59.4, -18.8 ps | 60.7, -7.8 ps |
| largest difference from the settling run, cycles 0 to 10 | 5.1 ps | 7.0 ps | 4.3 ps |

The bench's minutes at each corner are in the README, from the clean-clone CI run.

The transistor loop corrects faster than the settling run (at tt it crosses zero half a cycle sooner), which
the settling run's missing replica bias and vctrl load may explain. The whole loop on transistors settled to
1 ps in 176 ns at tt and 224 ns at ss_hot in an earlier sign-off run, against 188 and 232 ns here.

## Time step

The settling deck runs at 2 ps. At 5 ps ngspice stopped with "timestep too small" at 4.5 ns, during the
pump's bias start-up, and again after the release, so 2 ps stays.
