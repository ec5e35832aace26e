# Closing the loop in two runs

The first landing's loop bench, which closed pll (the IP without its quadrature detector) on transistors for
400 ns after a 7-minute preset, took 37.1 minutes at tt on the ngspice that CI runs, and on cinch_quad, with
the quadrature detector in, the closed run would take longer still. The lock rows therefore come from
the two runs that the specification allows where a corner's whole run exceeds 30 minutes. Both start from the
same preset and the same reference phase step, so their trajectories can be laid over each other.

## The preset

The band search, the vctrl solve and the refinement on the whole IP are those of the whole-loop bench (see
loop-bench-start.md). The timing run now also gives the divider's delay, from each clk0 rising edge to the
next fb edge, and the preset keeps the band curve's slope and curvature at the preset vctrl.

## Settling run

The phase detector, lock sampler, charge pump and loop filter are the transistor cells. The pump's mirrors
repeat one device on the same four nodes up to 112 times, and the settling run, like every deck without
mismatch, carries each such group as one device with the group's fins (383 devices down to 35 in the pump).
BSIM-CMG scales a device's currents and charges with nfin, and the run's trajectory is the cell's within
0.2 fs (the time-step note, section on parallel devices). The ring is an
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

The figures below are from the clean-clone CI run of 4c1ef5e (`.ci/run`, `signoff run`), on the schematic.
That version had the replica bias at its first current and fb straight from the divider's last flop, and its
overshoot missed agreement_peak's 20 % at tt and ss_hot. The sections below find the cause and the fix. The
present design's figures are in the README's table of the loop bench's two runs.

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
- So the whole IP adds about 1 to 2.5 fC at the first edges after the release that neither the model nor the
  settling run has, and its error passes 3 ps further below zero. The ring's DC current from vctrl is 0.2 pA,
  and its frequency after a 5 mV vctrl step settles within 2 to 4 ns with no slower tail (ring with its IP
  loads, tt, band 2, by hand). The next section finds the source.

### Where the extra charge comes from

The extra charge comes from the divider's fb edge, not from the ring. All figures in this section are from the
schematic.

**Pump pulses on vctrl.** We first tested whether the replica bias rectifies the pump's pulses on vctrl into a
shift of the ring's mean frequency. `benches/vctrl_ripple.py --corner tt` (and `--corner ss_hot`) places the
ring with its IP loads, as the open-loop ring deck does, with the lpf cell on vctrl, at the loop bench's band
and preset (band 2 at 0.330 V at tt, band 7 at 0.325 V at ss_hot). The bench's 1 Ohm preset opens at 10 ns.
From 10.5 ns a bench current source puts a pulse of the loop's charge gain (83.5 uA at tt, 107.4 uA at ss_hot)
onto vctrl every 4 ns, 20, 40, 60 or 120 ps long, and a DC sink takes the same charge out, so the run differs
from a clean vctrl only by its ripple (2.4 mV peak on C2 for 60 ps at tt). Two more runs drive vctrl from the
real PFD, lock sampler and pump on clocks 0 and 60 ps apart, with a sink of the pump's charge at that error.
The 0 ps run carries the pump's static up and down overlap of about 40 ps. Each run's clk0 frequency over
reference cycles 4 to 10 after the release is compared with the frequency at a clean vctrl of the same mean,
from DC runs at the preset and 1 mV either side. The shift is also given as the charge per cycle whose step
through R would give the same mean frequency (shift times 4 ns over R Kvco).

| Figure | tt | ss_hot |
|---|---|---|
| local Kvco, DC runs 1 mV apart | 7.805 GHz/V | 4.865 GHz/V |
| 20 ps pulses: shift, as charge | +4.0 kHz, 0.001 fC | +6.5 kHz, 0.003 fC |
| 40 ps pulses | +11.3 kHz, 0.004 fC | +9.2 kHz, 0.004 fC |
| 60 ps pulses | +14.6 kHz, 0.005 fC | +14.8 kHz, 0.007 fC |
| 120 ps pulses | +36.3 kHz, 0.012 fC | +33.1 kHz, 0.015 fC |
| pump at 0 ps (overlap only) | -4.3 kHz, -0.001 fC | +4.7 kHz, 0.002 fC |
| pump at 60 ps | -0.9 kHz, 0.000 fC | +21.9 kHz, 0.010 fC |
| mean delay of clk0's frequency after a 5 mV step of vctrl, up and down | 0.77, 0.77 ns | 1.06, 1.06 ns |

The shift is at most 36 kHz, against the 1.2 to 2.6 MHz that the fits asked for, and the equivalent charge is
a hundredth of the 1 to 2.5 fC. The pulses on vctrl are therefore not the cause, at either corner, and no
extra pole between the filter and the bias is needed for them. The steps show that the ring follows vctrl with
a mean delay of about 0.8 ns at tt and 1.1 ns at ss_hot (as a single pole, about 200 and 150 MHz), which the
settling run's behavioural ring does not have.

**The whole IP's own charge.** A 60-cycle run of the whole IP at tt (by hand, the loop bench's preset and 60
ps step, with vctrl and C1's node saved) gives the charge that went into the filter in each reference cycle:
C1 times the change of C1's node plus C2 times the change of vctrl, between points 0.2 ns before successive
reference edges. Against the model's charge for that cycle's error (83.5 uA times the error plus 0.136 fC),
the whole IP puts in 0.24, 0.25, 0.19 and 0.17 fC more in cycles 0 to 3, and 0.140 to 0.150 fC more in every
cycle from 4 to 29. The settling run, treated the same way with C1's node integrated from vctrl, stays within
0.02 fC of the model from cycle 4 on (0.14, 0.13, 0.06 and 0.03 fC in cycles 0 to 3). The whole IP's clk0
frequency in each cycle lies within 0.05 MHz of the ring's curve at the mean vctrl of the cycle taken 0.77 ns
earlier, from cycle 1 on, so the ring turns vctrl into frequency as the model assumes. A settling run by hand
with the ring and its IP loads in place of d_osc (divider still behavioural) put in within 0.03 fC of the
model's charge in every cycle from 2 on. The difference is a steady second offset charge of 0.15 fC per cycle
(36 nA), about as large as the pump's own, which moves the whole IP's static offset from -1.5 to about -3.5
ps. The 60-cycle run is at -3.52 ps after cycle 60 and still settling.

**The fb edge.** In the whole IP fb comes from the divider's last TSPC flop, while the settling run and the
charge bench drive it from an inverter pair. All of them cross vdd/2 quickly, but the divider's fb then slows
down near the rail. It reaches 0.55 V 2.9 ps and 0.60 V 4.2 ps after its 0.35 V crossing, where the reference
takes 1.1 and 1.4 ps (whole IP at tt). The PFD's dn side therefore starts later than the error read at vdd/2
suggests. A charge run by hand, with the PFD, lock sampler and pump into a held vctrl at the preset, ref from
the loop bench's reference driver and fb from the divider clocked at 4 GHz through an inverter pair, then with
fb from an inverter pair like the settling run's, fits the charge of ten cycles at errors of about -60 to +70
ps:

| fb from | charge gain | offset charge | static offset |
|---|---|---|---|
| divider, tt | 83.8 uA | 0.301 fC | -3.59 ps |
| inverter pair, tt | 83.5 uA | 0.145 fC | -1.73 ps |
| divider, ss_hot | 107.9 uA | 0.528 fC | -4.90 ps |
| inverter pair, ss_hot | 107.3 uA | 0.203 fC | -1.89 ps |

At tt the divider adds 0.156 fC per cycle, which is the whole IP's extra charge. At ss_hot it adds 0.325 fC,
which moves the static offset by 3.0 ps. The offset also depends on the reference's edge. With the charge
bench's reference (an nfin=2 inverter pair with 1.5 fF of routing) the same divider fb gave -0.155 fC, so the
charge bench's 0.136 fC matches the settling run only because both of its inputs come through the same kind of
pair.

With the divider's offset charge in the model, and the static offset it gives taken as the transistor run's
final value, the model meets the whole IP closely. The tt trajectory is the 60-cycle run's, and the ss_hot one
is the 20 cycles of the loop bench's own run at ss_hot (benches/loop.py with the ss_hot corner, by hand). The
model was run by hand from the loop bench's other figures at each corner.

| Model | tt: final value, rise error, peak error | ss_hot: final value, rise error, peak error | rms difference, tt (60 cycles), ss_hot (21 cycles) |
|---|---|---|---|
| as in the loop bench (charge bench's offset, settling run's final) | -1.50 ps, 11.0 %, 22.4 % | -1.65 ps, 17.7 %, 32.3 % | 2.12, 4.29 ps |
| offset charge with the divider's fb | -3.59 ps, 4.9 %, 5.5 % | -4.90 ps, 8.3 %, 11.1 % | 0.50, 1.54 ps |
| the same, and the ring's delay (0.77 and 1.06 ns) added to the loop delay | -3.59 ps, 3.0 %, 1.6 % | -4.90 ps, 4.8 %, 6.0 % | 0.34, 1.11 ps |

### The fix: an fb buffer

We changed the design rather than the bench. The divider now drives fb through a tap_buffer (inverter pair, nfin 2 and 3) from its last flop, whose own output q2 stays on the counter's feedback. fb then has an edge like the reference's and like the charge bench's, so the charge bench's offset charge is again the one the whole IP has, and the settling run's static offset is again the whole IP's. The buffer adds about 5 ps to the divider's delay (see the divider's note), which the loop bench's timing run and the model bench measure.

`signoff sim signoff/cinch_quad.toml loop --corner tt` on the schematic with the buffer and the first replica bias gave agreement_rise 6.96 % and agreement_peak 10.48 % (the whole IP overshoots 11.72 ps against the model's 10.49 ps, and rises in 17.78 ns against 19.02 ns), against 11.04 and 22.37 % without it. The whole IP now leaves the settling run by at most 2.11 ps over cycles 0 to 10, against 3.1 ps. The figures at every corner, with the replica bias as it is now, are those of the clean-clone CI run in the README. The ring's 0.8 to 1.1 ns delay is not in the model's loop delay.

## Time step

The settling deck runs at 2 ps. At 5 ps ngspice stopped with "timestep too small" at 4.5 ns, during the
pump's bias start-up, and again after the release, so 2 ps stays.
