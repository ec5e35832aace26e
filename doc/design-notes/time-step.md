# Time steps of the supply and loop benches

The ring bench's step is in the design note on the ring bench's step. This note covers the supply bench and the loop bench's
decks. Every figure is from the schematic, in runs made by hand outside sign-off with
`cinchquad.corners.at_corner` and the netlists in build/netlist, on this machine while other runs shared it.

## Supply bench

The supply bench moved from a 1 ps to a 2 ps maximum step, and to 1.5 ps on ff models, where the IP and
ring decks stop with "timestep too small" at 2 ps. Each corner ran the whole bench at its new step, and then
its quiet and ripple decks again at 1 ps with the band and vctrl that the search had chosen
(`benches/supply.py --band B --vctrl V --step-ps 1`).

| Corner | Band, vctrl | Step | TIE added | Ring TIE added | S | clk0 |
|---|---|---|---|---|---|---|
| tt | 2, 0.3292 V | 1 ps | 1.098 ps | 0.290 ps | 0.0448 | 3.9984 GHz |
| tt | 2, 0.3292 V | 2 ps | 1.106 ps | 0.308 ps | 0.0448 | 3.9983 GHz |
| ss_hot | 7, 0.3244 V | 1 ps | 4.905 ps | 5.197 ps | 0.1768 | 4.0005 GHz |
| ss_hot | 7, 0.3244 V | 2 ps | 4.914 ps | 5.203 ps | 0.1771 | 3.9999 GHz |
| ff_cold | 0, 0.3622 V | 1 ps | 2.994 ps | 2.538 ps | 0.1314 | 3.9997 GHz |
| ff_cold | 0, 0.3622 V | 1.5 ps | 2.987 ps | 2.534 ps | 0.1314 | 4.0000 GHz |

TIE added moves by at most 0.01 ps and clk0 by at most 0.015 %, inside the 0.2 ps and 0.1 % allowed.

## Loop bench

Every deck of the loop and power benches on transistors now runs at 2 ps at every corner (see "Why the ff
decks stopped at 2 ps" below). Until then they ran at 2 ps, and at 1.5 ps on ff models; before that, ff decks
were tried at 2 ps, stopped about 5 ns in during the replica bias's start-up, and were run again at 1 ps. A
ring deck of the preset that stops or does not oscillate at its step is run again at 1 ps, with a note.

The preset's open-loop ring decks moved from 1 ps to the earlier steps. The whole preset ran once each way at
every corner, on the resized replica OTA:

| Corner | Step | Band | vctrl | Local Kvco | IP frequency at the preset |
|---|---|---|---|---|---|
| tt | 1 ps | 2 | 0.330115 V | 7.7945 GHz/V | 4.00010 GHz |
| tt | 2 ps | 2 | 0.330112 V | 7.7954 GHz/V | 4.00008 GHz |
| ss_hot | 1 ps | 7 | 0.325331 V | 4.8616 GHz/V | 4.00053 GHz |
| ss_hot | 2 ps | 7 | 0.325331 V | 4.8612 GHz/V | 4.00053 GHz |
| ff_cold | 1 ps | 0 | 0.362648 V | 10.6809 GHz/V | 3.99997 GHz |
| ff_cold | 1.5 ps | 0 | 0.362653 V | 10.6800 GHz/V | 4.00003 GHz |

The transistor run's count, correction and step response were not compared with a 1 ps run.

The settling deck at tt ran at 2 ps and at 1 ps from the same preset. Over the 100 reference cycles after
the step the fb-minus-ref errors of the two runs differ by at most 0.37 ps, both runs lock, and the mean
error over the last 32 cycles is -1.43 ps at 2 ps and -1.46 ps at 1 ps. The 2 ps run took about 4.5 minutes
and the 1 ps run about 9 minutes. At 5 ps ngspice stopped with "timestep too small" 4.5 ns in, during the
pump's bias start-up from zero, and again after the release, so the settling deck stays at 2 ps.

## Settling deck at ff_cold after the bias was scaled

In the clean-clone CI run of 160486d (schematic, replica bias at 32 times its first current, fb buffer in the
divider), the loop bench's settling deck at ff_cold stopped with "timestep too small" at 2 ps and the bench
reran it at 1 ps, as its fallback does. The run locked and every loop row was met, but the rerun cost about 10
minutes and the loop bench took 41.8 minutes there. The cause was not looked into. The deck had run at 2 ps
at ff_cold before the change. The bias's slower start from zero, or the larger capacitors on vnb and vpb, are
the first suspects. Until a start that holds at 2 ps is found, the bench keeps the 1 ps fallback and its
time-out allows for it (signoff/pending, ci_time).

## Why the ff decks stopped at 2 ps

The node that ngspice names in "timestep too small ... trouble with node" is the first free node of its list
that fails the convergence test, not the cause. In the ring deck it was the bias's nbias, and with the bias
replaced by two fixed sources (a trial deck, not a bench) the same stop came at the first ring node. Cutting
the deck down found the cause, in runs by hand at ff_cold on the schematic (band 0, vctrl 0.3626 V):

- The ring deck stopped at 2 ps. Without the serializer load's next-stage inverters it ran; with them and
  1 fF on each of their outputs, which carried nothing, it ran too.
- At 3 ps it stopped again; without the spare tap buffers, whose outputs carried nothing in the ring deck
  (the IP gives them their 0.15 fF wire load), it ran at 3 and 4 ps.
- One tap buffer alone, driven at 4 GHz with 15 ps edges, stopped at 3 ps with nothing on its output (at 2 and
  5 ps it ran) and ran with 0.15 fF there, and ran with nothing there under gear or under trap with xmu = 0.3. It ran at tt.

So an inverter output with no capacitance of its own, at ff and -40 C under trap, is what stops the step.
Every net of the benches' own decks that drives nothing now carries a load (ipdeck.net_loads): 0.15 fF of
wire on the ring deck's spare taps, as in the IP, and 0.5 fF of input pin on phase_ok and det_out (read by the
logic) and on each serializer load's output (the next gate). A first version also put the pin on fb and wire
on the reference driver's nets and iref, which drive gates already. The pin on fb moved the settling run's
static offset from -1.63 to -2.68 ps at ss_hot (`signoff sim ... loop --corner ss_hot`), because fb's edge
sets the detector's offset, and agreement_peak went to 20.9 %, over its 20 %, so those nets are left as they
were. With these and the supply and bias in the start state (loop-bench-start design note) the
whole IP's deck ran at 2 ps at ff_cold, within 0.002 % of a 1 ps run over 2 to 11 ns (3.99898 against
3.99892 GHz), where it had stopped before. It still stopped at 3, 4 and 5 ps at ff_cold (also with xmu 0.4
and 0.45, and under gear), at a cause not found; at tt the same deck ran at 4 ps, 0.035 % from a 1 ps run,
which the benches do not use yet.

The preset at ff_cold then ran once at 2 ps and once at 1 ps on the new start, by hand on the schematic
(openloop.preset with its step set, 36ad9f6): band 0 both times, vctrl 0.362742 and 0.362741 V, local Kvco
10.6896 and 10.6881 GHz/V, and the whole IP at the preset 4.000449 and 4.000400 GHz, 0.0012 % apart. From the 2 ps preset, the whole IP's
twenty cycles (cinch_quad) and the settling deck each ran at 2 ps and at 1 ps. Over the 21 cycles of the whole
IP the fb-minus-ref errors differ by at most 0.32 ps (61.98 and 61.84 ps at the first edge). Over the 101
cycles of the settling run they differ by at most 0.44 ps, both runs lock, and the mean error over the last
32 cycles is -1.42 ps at 2 ps and -1.06 ps at 1 ps, which is the -1.06 ps that the clean-clone run of 160486d
gave when its settling deck had fallen back to 1 ps. Both stay inside the 0.5 ps allowed; the static offset
at ff_cold moves with the step by about 0.36 ps.

## Settling deck at a coarser step, for CI time

The settling deck is the largest single cost of CI after the whole IP's twenty cycles: 1418 s at tt in the
clean-clone run of ce42b08, because `.tran 2p` also caps the step at 2 ps for all 420 ns. Its fastest
signal is the behavioural ring at 4 GHz, so 5 ps would be 50 points a cycle, and 20 ps would do for the
250 MHz reference and fb. We ran that run's own decks (tt, ss_hot, ff_cold, the pump with pd as at HEAD) by
hand with a maximum step of 3 to 5 ps, against its 2 ps output:

| Corner | Maximum step | Run | Result |
|---|---|---|---|
| tt | 2 ps | 1418 s (in CI) | locked, offset -0.498 ps, spread 0.122 ps, 1 ps reached after 172 ns |
| tt | 3 ps | 762 s | locked, offset -0.711 ps, spread 0.185 ps, 1 ps after 164 ns; errors within 0.56 ps of 2 ps |
| tt | 5 ps | 132 s | stopped at 112 ns with "timestep too small" |
| tt | 10 ps | 8 s | stopped at 0.41 ns |
| ff_cold | 3 ps | 217 s | stopped at 100 ns |

Over the first five cycles after the step a 1 ps run agreed with 2 ps within 0.07 ps, with 5 ps within
0.34 ps. The stops come at or just after a reference edge, and ngspice's debug output names node iref as NaN
first. The same stop at 5 ps came with the pump of 9331803, before pd and its transmission gate on iref, and
with 20 fF on iref, with ring not bridged to an analog node, and under gear (at 2.3 ns). So the deck keeps 2 ps, which
has run at every corner, and the CI time stays over its aim (signoff/pending, ci_time).

## Loop bench run time: merged pump devices and three runs at once

The settling deck still runs at 2 ps. What made it slow was the number of devices, not the step: in every
deck of the loop bench ngspice spends over 90 % of its time evaluating BSIM-CMG devices (3.1 Newton
iterations a time point, ring deck at tt, `rusage`). KLU in place of Sparse did not shorten a ring deck,
and a looser reltol, abstol or chgtol cut its iterations by at most 2 %. The pump is 383 of the settling deck's
about 460 devices, and most of them are one device repeated on the same four nodes (112 in the base
mirror, 64, 32, 16 and 8 in the code mirrors). The settling run then carried the pump as `cp_merged`
(tworun.merged_pump, since replaced by the merging of every deck without mismatch, below), in which every group of devices with the same nodes, model and parameters is one
device with the group's fins: 35 devices. The cell is read from the sign-off netlist, so a changed pump
is merged as it is drawn. This is only for the nominal deck, because a merged group takes one threshold
draw. The hold-release bench still runs the cell.

The bench also runs its block runs side by side, on at most three ngspice processes of one thread each:

| Part | Before | Now |
|---|---|---|
| band search | one trial a run | two steps of the search a round (the trial and both trials after it), same band |
| curve ends, local slope, first IP run | one after another | curve ends together, then both slope points and the first IP run together |
| model's block runs (held Icp, charge, lag, reset, divider) | after the settling run | beside the settling run and the whole IP's twenty cycles |

The timing run and the whole IP's twenty cycles are unchanged and still run on the cell.

### Figures

Both runs are `signoff sim signoff/cinch_quad.toml loop --corner tt` on the schematic, before on 57a67b3
and after on 3475273, on this machine while five other simulations shared its eight cores. The settling
run and the twenty cycles took about twice as long as in an earlier `make loop` on an idle machine (1012 and
1081 s), so the minutes compare with each other and not with CI. Every figure that the bench prints is the
same to its last digit in both runs. Of the 162 trajectory lines, two (settling cycles 83 and 84) moved by
0.001 ps.

| Figure | 57a67b3 (before) | after |
|---|---|---|
| band, preset vctrl | 1, 0.329695 V | the same |
| local Kvco, free-running offset | 7.86405 GHz/V, -78705.2 Hz | the same |
| settling run: locked, static offset, spread | 1, -0.487 ps, 0.067 ps | the same |
| settling run: settling to 1 ps, final frequency | 172.00 ns, 3.999999 GHz | the same |
| reference spur | -89.58 dBc | the same |
| whole IP: count, correction, error at the first edge and at cycle 10 | 1, 1, 60.882 ps, -8.927 ps | the same |
| largest difference from the settling run, cycles 0 to 10 | 2.252 ps | the same |
| rise, whole IP and model (agreement_rise) | 21.612, 19.935 ns (7.76 %) | the same |
| overshoot, whole IP and model (agreement_peak) | 11.703, 10.490 ps (10.36 %) | the same |
| loop.locked | 1 | 1 |
| settling run (with its timing runs) | 2349 s | 531 s |
| preset | 12.03 min | 9.90 min |
| loop bench | 58.85 min | 44.89 min |

The settling deck of the before run (schematic, tt), run again by hand with only the pump replaced by
`cp_merged`, gave
fb-minus-ref errors within 0.16 fs of the cell's over all 101 cycles and vctrl within 0.03 uV, and every
printed figure the same. At ff_cold a settling run by hand on 3475273 (schematic) with the merged pump (band 0,
vctrl 0.337 V and Kvco from the README's ff_cold column, not a preset of its own) ran at 2 ps to its end without the 1 ps
fallback, in 464 s, and locked (offset -0.188 ps, spread 0.003 ps). A deck of the PFD driving the cell and
the merged pump side by side into their own filters (ideal clocks 60 ps apart, bias from zero) kept the two
vctrl within 11 nV over 40 ns at ss_hot. The same deck stopped on its own ideal clock sources at 7 ns at tt and
17 ns at ff_cold, with the two vctrl within 63 nV until then.

At ff_cold the bench on 3475273 (schematic) was stopped by hand during the whole IP's twenty cycles, for
want of time, so it printed no figures and has no minutes. Its preset (10.11 minutes) gave band 0, vctrl
0.337316 V, Kvco 10.0281 GHz/V and an offset of -1.4 kHz, and its settling run ran at 2 ps without the 1 ps
fallback, in 697 s with its timing runs. Read by hand with the bench's own settled_figures, that run locked
with a static offset of -0.183 ps, a spread of 0.003 ps, settling to 1 ps after 148.00 ns, a final 4.000001
GHz and a spur of -94.97 dBc. The README's ff_cold column gives -0.18 ps, 0.00 ps, 148 ns and -94.97 dBc
for the cell. The bench was not run at ss_hot.

The whole IP's twenty cycles (101 ns of the whole IP at 2 ps) now set the bench's time, after the preset:
2099 s here (2235 s before), and 1081 s on an idle machine. The bench therefore stays over 15 minutes a corner.
Merging the pump in the whole IP's deck too would take about a third of its devices out, but that run is the
IP's own netlist on trial, so we left it as drawn.

## Whole-IP decks at 4 and 5 ps

The loop and power benches still run every deck of the whole IP at 2 ps, because `.tran 2p` also caps
ngspice's step. At 4 GHz, 5 ps would give 50 points a cycle and cut the
cycles deck, the longest run in CI, to a fraction of its time. We tried it on the decks that the clean-clone
CI run of acaecef wrote (schematic; the netlists of b2ab277 are the same), run by hand with the `.tran` line changed and nothing else unless the table says so,
one thread each, while six other simulations shared the machine. ipdeck.FF_STEP (1.5 ps) reaches none of these
decks, since run_ip always passes openloop.STEP. It is used only by ip_deck without a step, the vctrl ripple
bench and the noise kicks.

| Deck | Corner | Step | Change | Result | Run |
|---|---|---|---|---|---|
| cycles | tt | 5 ps | none | stopped at 0.316 ns | 42 s |
| cycles | ff_cold | 5 ps | none | stopped at 0.198 ns | 32 s |
| timing | tt | 5 ps | none | stopped at 0.316 ns | 14 s |
| timing | ff_cold | 5 ps | none | stopped at 0.198 ns | 13 s |
| timing | tt, ff_cold | 5 ps | `.option itl4=100` | stopped at 0.316 and 0.198 ns | 8, 15 s |
| cycles, to 0.6 ns (two runs) | tt | 5 ps | every vector saved, ngspice debug output | stopped at 0.316 ns | |
| cycles, to 1.5 ns | tt | 5 ps | 0.15 fF on iref | stopped at 1.021 ns | 48 s |
| cycles, to 1.5 ns | tt | 5 ps | 0.15 fF on iref, fb, ref and refb | stopped at 1.021 ns | 41 s |
| timing | ff_cold | 4 ps | none | stopped at 0.524 ns | 16 s |
| cycles | ff_cold | 5 ps | reference source given a flat point every 10 ps up to 3 ns | stopped at 0.594 ns | 61 s |
| cycles | tt | 4 ps | none | ran through the release, stopped at 33.656 ns | 470 s |

So the step constants stay at 2 ps. Every stop was "timestep too small ... trouble with node iref".

### Why every retry fails

iref is the first free node of the deck (the current source is its third line), so ngspice names it whenever
the solution is NaN everywhere. It is not the cause. The last point that ngspice accepted before the stop is
clean: in the tt run that saved every vector, all 2707 node voltages (the devices' internal nodes included)
are finite and lie between -0.36 and 1.03 V. From that point ngspice cut the step by eight each time, down
to 6e-24 s, and every retry gave NaN. A step that short cannot go wrong from a clean start, so the retries do not start from
that point. ngspice's OSDI interface, which runs BSIM-CMG, evaluates every device at the previous Newton
iterate, and it does nothing of its own on the first iteration after a rejected step, where ngspice's built-in
models take their voltages from the accepted states. So a NaN, or a runaway iterate that later gives NaN, in
one failed Newton attempt is carried into every retry. ngspice-45's convergence test does flag a NaN node
(its debug output prints "node iref is nan" on each attempt), so the NaN is not accepted as converged, as we
had suspected. It is carried, not accepted. Allowing 100 Newton iterations a point in place of 10 did not move
the stop, so the first attempt does not fail for want of iterations.

### What gives the first NaN

This was not found. What the runs show:

- Every stop at tt and ff_cold came within the first nanosecond of the `uic` start at 4 and 5 ps, except the
  4 ps run at tt, which stopped 84 ps after the fifth reference edge past the release.
- The timing deck (pll, reference held low) and the cycles deck (cinch_quad) stopped at the same instant, so
  neither the quadrature detector nor the reference edges take part at the start.
- 0.15 fF on iref moved the stop at tt from 0.316 to 1.021 ns. The same wire on fb, ref and refb as well
  changed nothing more, so those three nets play no part at the start.
- With a flat point on the reference source every 10 ps over the first 3 ns, ngspice's breakpoints cut the
  step to 1 ps after each point and keep every step inside the 10 ps, and ff_cold still stopped, at
  0.594 ns. So it is not one long step over a fast edge. Together with the tap buffer that stopped at 3 ps but not at 2 or 5 ps (the section on the ff
  decks above), this suggests a Newton matrix that turns nearly singular at particular steps, on a node
  with little linear capacitance, followed by the carried NaN above. We have not shown this.
- A single nmos_lvt and pmos_lvt at ff_cold gave finite currents at DC with gate and drain anywhere from
  -100 to 100 V, so an ordinary overshoot of a few volts does not give the NaN.

Two things seen at the start are worth knowing for a later attempt. The replica bias's pd_b, which is in the
start state at 0.7 V, is at 1.03 V at the first point and still at 0.78 V at 0.32 ns (tt). The devices'
internal nodes start at zero because `.ic` cannot reach them, and pd_b drives the 1024 fins of NQS2 from a
two-fin inverter, so it recovers slowly. And at 5 ps the trapezoidal rule rings on every logic node after its
edge (spare5 gives 0.51, 0.74, 0.68, 0.72 and 0.69 V on successive points).

Two later runs by hand on the same tt timing deck, with the cells merged as in the section on parallel devices
below (commit 2f7c3b6): at 5 ps it still stopped at 0.316 ns, so the merged devices do not move the stop. Without
`uic`, so that ngspice solves the start state with the `.ic` values held and every internal node consistent,
the operating point failed at 5 ps on a singular matrix at an internal node of the lock sampler
(n.xdut.xsampler.n1#t) and the run gave no point. A consistent start would need that node given a DC path or a
nodeset first, which was not tried.

### Accuracy at 4 ps

The 4 ps run at tt also shows that a coarser step moves the figures. Over 6 to 14 ns, before the release,
clk0 ran at 3.999543 GHz against 4.000499 GHz in the CI run's 2 ps deck, 0.024 % apart, which is over the
0.01 % allowed for the preset (the earlier 4 ps run gave 0.035 %, section on the ff decks above). The
fb-minus-ref errors at the five edges before the stop are 4.6 to 5.4 ps later than at 2 ps (65.86 against
60.88 ps at the first edge). Part of that comes from placing the reference from the 2 ps timing run. In the
bench both runs would use one step, but the frequency error stays. The 4 ps run took 470 s for 33.7 ns
(14 s/ns), and the CI run's 2 ps deck 3011 s for 101 ns (30 s/ns) under CI's own load, which is not a like
for like comparison.

### What was not run

Nothing ran at ss_hot. The power deck, the preset's ring decks (search, curve and pair), the refine deck and
the settling deck were not tried at a coarser step, and no 2 ps deck was run on this machine for a fair time
comparison. A later attempt could cut pll down block by block at 5 ps, since a stop now comes within a
nanosecond (under a minute a run), and would also need to bring the frequency within 0.01 % of 2 ps. Note that
ipdeck.STEP also sets the quadrature bench's step (through openloop.STEP) and the noise kicks, so the loop and
power benches would need a step constant of their own.

## Parallel devices merged in every deck without mismatch

Since the step could not be coarsened, we took the devices out instead. ngspice spends most of its time
evaluating BSIM-CMG devices, and many of the cells repeat one device on the same four nodes: the pump's
mirrors (383 devices, 35 once merged), the replica bias's branches (103, 40) and the ring stage's starve
devices (16, 10). Every deck that `spice.run` starts without mismatch now includes a copy of its cell
netlists in which each such group is one device with the group's summed fins (cinchquad/parallel.py). The
settling run's merged pump was the first case of this, and the whole IP's decks, the ring decks and the
pump's charge runs now take the same path. The whole IP goes from about 1140 devices to about 700.

A device merges only with devices that share its four nodes and model, and whose only other parameters are
L and the threshold-shift expression, each the same. An m= or an area, which are totals, keeps a device apart,
and so does a device outside a subcircuit. A deck keeps every device when it sets mismatch_sigma (every seed
deck does, through `spice.with_mismatch`), when the sign-off header or environment sets it, when it reads a
device by an @ probe (the pump's rest deck), or when it runs a noise analysis, whose output names each
device. A layout-extracted netlist gives parallel devices their own nets, so they would stay apart there.

Decks from the clean-clone CI run of acaecef (schematic), run by hand on the cells as drawn and merged, one
thread each on a shared machine:

| Deck | Cells | Merged | Time (user) | Figure |
|---|---|---|---|---|
| ring, band 0 at 0.45 V, tt | 199 devices in the ring | 112 | 14.0 s, 9.6 s | 5.466656 and 5.466663 GHz, the same 2408 time points |
| pump charge against phase error, code 1, tt | 383 in the pump | 35 | 320 s, 64 s | the ten charges within 0.01 aC |
| whole IP's timing deck, 20 ns, tt | about 1140 | about 700 | 278 s, 136 s | clk0 and fb edges within 6 fs |

Then the benches at tt on 736896a (schematic, `signoff sim signoff/cinch_quad.toml BENCH --corner tt`, four
at once beside a 50-seed run of six ngspice processes, so the minutes compare only roughly with CI's):

| Bench | Minutes (CI run of acaecef) | Minutes, merged | Rows |
|---|---|---|---|
| ring | 16.7 | 8.9 | range_low 1.6038, range_high 5.4667 GHz, overlap 83.04 %, all the same |
| model | 44.0 | 14.4 | jitter 2.95338 and 2.95367 ps, crossover and margin the same to 0.0001, lock time the same |
| supply | 30.4 | 11.0 | supply_tie 1.412 and 1.407 ps |
| loop | 62.9 | 28.3 | agreement_rise 7.76 %, agreement_peak 10.36 %, spur -89.58 dBc, all the same |

In the loop bench the preset's vctrl is the same to its six digits and Kvco moves by 0.001 %. The whole IP's
twenty cycles moved by at most 8 fs at the first edge and cycle 10 (60.877 and -8.935 against 60.882 and
-8.927 ps), and its rise and overshoot by 6 fs. The twenty cycles took 22.2 minutes, the preset 6.0.

## What stops the whole IP at 5 ps, and why the step still stays

The decks here are the loop bench's timing and cycles decks from the clean-clone CI run of 6bff736
(schematic, merged cells), run by hand with the `.tran` or `.option` line changed, one thread each, while up
to eleven other simulations shared the machine, so times compare only roughly.

### Nets that carry little more than drains

Replacing one cell's body by 1 fF on each of its ports in the timing deck at tt (3 ns, steps of 4, 5, 6 and
8 ps; the plain deck runs at 4 ps and stops at 0.316, 0.199 and 0.128 ns at the others) found one cell that
matters: without the five tap buffers the deck ran at 5 and 6 ps. Without the PFD, lock sampler, pump, hold
switch, band cells, quadrature buffers or any divider cell the stops stayed or moved. The tap buffer alone
(its four devices, a 4 GHz sine at its input, 5 ns at ff_cold) reproduces it:

| Circuit at ff_cold | Trap | Gear |
|---|---|---|
| tap buffer, 0.15 fF on inner and out, as in the IP's spare taps | runs at 2 to 5 ps, stops at 6, 7, 8, 10, 15 and 20 ps | the same |
| tap buffer, 1 fF on out | runs at 4 to 10 ps, stops at 12 ps | |
| tap buffer, 0.3 or 0.5 fF on inner and 1 fF on out | runs at 4 to 12 ps | |
| one inverter of 3 fins from an ideal source, nothing on out | stops at 6 ps only | runs at 3 to 20 ps |
| the same with 0.15 fF on out | stops at 20 ps only | runs at 3 to 20 ps |

Before such a stop ngspice warns "singular matrix: check nodes inner", and out rings from point to point
above the supply before the edge (0.7378, 0.7366, 0.7378, 0.7313 V at 6 ps with a 0.735 V supply). At one
bias the BSIM-CMG card gives a 3-fin device cdg = 62.9 aF against cgd = 37.4 aF and cdd = 37.7 aF, so the
charges are not reciprocal, and a net whose capacitance is little more than its drains' then makes the
Newton matrix singular at some steps. That is where the NaN that the earlier section could not place comes
from. The spare taps' outputs (spare3, spare5 and spare7) drive nothing and carry only the 0.15 fF wire.

With 1 fF on each of the three spare outputs, added in the deck and not in the IP:

| Deck | Corner | Step | Result | Run | 2 ps run | clk0 over 6 to 14 ns against 2 ps |
|---|---|---|---|---|---|---|
| timing, 20 ns | tt | 5 ps | ran | 63 s | 132 s | -0.043 % |
| timing, 20 ns | ss_hot | 5 ps | ran | 54 s | 102 s | -0.107 % |
| timing, 20 ns | ff_cold | 5 ps | stopped at 0.618 ns | | | |
| timing, 20 ns | ff_cold | 4 ps | stopped at 3.888 ns | | | |
| timing, 20 ns | ff_cold | 3 ps | ran (stopped at 1.110 ns without the 1 fF) | 99 s | 113 s | +0.004 % |
| cycles, 101 ns | tt | 5 ps | ran | 701 s | 1083 s | -0.044 % |

At ff_cold no one cell removed let both 4 and 5 ps run (4 ns, with the 1 fF in): without the prescaler
4 ps ran, and every other stop moved between 0.16 and 3.9 ns, so more nets than the spare taps' are that
close.

### Option changes, without the 1 fF

| Deck, tt | Step | Option | Result | Run |
|---|---|---|---|---|
| timing, 3 ns | 5 ps | rshunt 1e9 or 1e12, gmin 1e-9, itl4 4, pivrel 0.1, pivtol 1e-20, KLU | stopped at 0.316 ns, as without | |
| timing, 20 ns | 5 ps | trtol 1 | ran, 4472 points against 10016 at 2 ps, clk0 -0.028 % | 95 s |
| timing, 20 ns | 2 ps | KLU | ran | 141 s against 133 s |
| cycles, 101 ns | 5 ps | trtol 1 | stopped at 9.750 ns (the power deck too) | |
| cycles, 101 ns | 5 ps | trtol 1, vntol 1e-5 | stopped at 5.749 ns | |
| cycles, 101 ns | 5 ps | vntol 1e-5 | stopped at 0.641 ns | |
| cycles, 101 ns | 5 ps | chgtol 1e-16 | ran | 1333 s |
| cycles, 101 ns | 4 ps | none | stopped at 17.70 ns | |
| cycles, 101 ns | 4 ps | trtol 1 | ran | 832 s |
| cycles, 101 ns | 3 ps | trtol 1 | ran | 897 s |
| settling, 420 ns | 5 ps | trtol 1 | stopped at 36.13 ns | |

The ring deck (band 0 at 0.45 V, tt) at 5 ps with trtol 1 took 8.8 s against 11.4 s at 2.5 ps and read
-0.122 % in frequency, and a seed's ring deck 10.9 s against 15.7 s.

### Why the step stays

The cycles deck at 5 ps with the spare outputs loaded ran 1.5 times faster, but its figures moved. Its
fb-minus-ref errors differ from the 2 ps run by up to 9.0 ps (68.66 against 60.88 ps at the first edge,
partly from the reference placed by the 2 ps timing run), and its deepest undershoot is -9.98 against
-12.20 ps, 18 % less, which agreement_peak (limit 20 %) compares with the model. clk0 moves by 0.04 to
0.11 %, over the 0.01 % that the preset allows, and ff_cold, the corner that ends CI last, holds only 3 ps,
where the timing deck gained 13 %. Steps of 3 and 4 ps with trtol 1 shortened the cycles deck by at most a
factor of 1.3 at tt. So the loop and power benches keep 2 ps, and the spare taps keep their load as drawn:
giving them a dummy load is a sound change of its own, but it would not buy CI time while the step stays.

### Where CI's time goes

In the clean-clone CI run of 6bff736 the ngspice runs add up to 688 process-minutes (from their decks' and
logs' times). From minute 23 to minute 64 between 10 and 15 of them ran at once on the 8 cores, so the work
is about 510 CPU-minutes, and even packed perfectly it needs about 64 minutes. The largest parts are the seed
benches' ring decks (loop_seeds 145 process-minutes over 309 runs, ring_seeds 82 over 72), the whole IP's
twenty cycles (111, three runs) and the settling runs (46).

## The whole IP with the chopped detector

With the rising-edge detector in the deck, trap stopped the whole IP within a nanosecond at 2 ps: the power
bench at tt failed at 0.38 and 0.89 ns, and the loop bench's cycles run at tt and ff_cold fell back to 1 ps
(the clean-clone CI run of 7de0018, stopped before its end). The detector bench's own decks (ring, buffers and
one detector) stopped with trap at 2 ps within 2.5 ns, with gear at 2 ps within 6 ns, and ran through with gear
at 1.5 ps at tt and ss_hot; at ff_cold they need 1 ps. Every deck whose top is cinch_quad (the power bench and
the loop bench's whole-IP runs) therefore runs with gear at 1.5 ps at most (cinchquad.ipdeck), and the detector
bench with gear at 1.5 ps, 1 ps at ff_cold. The decks without the detector keep trap at 2 ps. Which of the
detector's nodes starts the collapse was not found; ngspice names a node of the replica bias or iref, far from it.

That did not hold at ff_cold. In the clean-clone CI run of d3741dd the loop bench's cycles run at ff_cold (the
whole IP, 101 ns) stopped at 1.5 ps with gear, was run again at 1 ps with gear, and stopped again at 14.2 ns after
2297 s (ngspice named the reference source's branch), so the loop bench failed there and CI with it. The power
bench at tt ran through at 1.5 ps with gear (total 5.836 mW, 18.1 minutes). Gear also damps the whole IP's response: in
the same run the loop bench's agreement_rise came to 12.08 and 10.45 % at tt and ss_hot (7.74 and 4.15 % with
trap in the clean-clone CI run of d2f0d2c) and agreement_peak to 21.46 % at ss_hot against its 20 % limit (12.38 %
with trap). The whole IP with the new detector therefore does not yet run at ff_cold, gear is no answer for the
loop bench's comparison with the model, and the numerical cause must be found in the detector so that the whole
IP runs with trap again.

A first bisection, by hand on the power bench's deck of d3741dd at tt with trap at 2 ps over 3 ns: the deck as
it is stops at 0.38 ns; the same deck with the detector's instance left out runs through; and the detector
without its third averager section (R13 and R23 shorted, C13 and C23 left out) still stops, at 1.15 ns. So the
collapse comes from the detector, and not from that section. Cutting the comparator with its offset banks, or the
duty mux, leaves the collapse; cutting the pulse generators' input devices leaves it too; cutting the tristate legs
into the four gate inputs (their data and enable devices and the gate inputs' loads) removes it, and so does
cutting the gates with their inputs. The legs are the likeliest source: each is a data device in series with an
enable device, and in the fifteen disabled legs the node between them floats on little more than its wire load
while the data device's gate follows the clock. The same deck with each leg's two gates exchanged in the merged
netlist (the data device at the output and the enable device at the rail, with the third section also cut) ran
through 3 ns with trap at 2 ps. That order has not been put into the cell, and its timing and matching have not
been measured. The detector's first schematic already stopped at 2
ps in its own design decks, before the splitters and averager were changed (the design note on the detector).

## The cause narrowed, and the detector held still in lock

These runs were made by hand on the schematic, on an uncommitted tree on top of 257187b, one deck at a time and
each cut short.

The merged-netlist trial above did not find the cause. On the detector bench's deck of seed 1 at tt (trap at 2 ps):

- The cell as it stood ran 8 ns, and so did seeds 2 and 3.
- With every gate-input leg in the trial's order (the data device at the output), the deck stopped at 0.32 ns.
- Changing that order in one leg alone (set1's clk90 NMOS leg) was enough to stop it, at the same instant.
- That leg's stack node floated at 0.20 V. When clk90 rose, the 24-fin data device's gate pushed it to 0.37 V.

So the collapse follows the state of the legs' floating stack nodes. Any change to those nodes moves it, which is
why the trial ran on the power bench's deck and not here.

On the loop bench's whole-IP cycles deck at ff_cold (trap at 1.5 ps), the deck stopped at 0.49 ns, with ngspice
naming iref. Each of the following was tried alone, and each stopped within 2 ns:

- itl4 = 100, gmin = 1e-10, reltol = 1e-4, vntol = 1e-5 with abstol = 1e-11, or xmu = 0.3;
- rshunt at 1e9 or at 1e12 Ohm;
- the sparse solver, or trtol = 1;
- gear, or maxord = 1 (backward Euler);
- the cards with igcmod and gidlmod set to 0.

Gear and backward Euler stopped at the same instant as trap, so this is not trap ringing. A step of 1 ps ran 3 ns.
Without the detector, the same deck ran 20 ns. With the splitters' second stages held still (their gates tied in
a copy of the merged netlist), it ran 3 ns, and then the whole 101 ns of the cycles run at 1.5 ps with no collapse.

Two changes to the cell followed:

- **Clamps.** Every tristate leg (the gate inputs and the duty mux) now has a single-fin clamp. It holds the leg's
  stack node at its rail while the leg is disabled, and is off in the enabled leg. With the clamps, the power bench
  at tt ran through with trap at 2 ps (5.836 mW, 12.8 minutes), and the detector bench at tt ran every seed at
  2 ps. The loop bench's cycles at ff_cold still stopped at 0.49 ns.
- **det_en.** The logic now holds det_en high only while the calibration runs. When det_en is low, a NAND in each
  splitter's second stage holds its output high, so in lock nothing past the first stages switches. The first
  stages keep running, so each clock pin sees the same load in calibration as in lock. A designer would want the
  detector idle in lock anyway, for its power and for the supply noise it makes on the ring's rail.

Every deck of the locked IP ties det_en low. The whole IP runs with trap again, at 2 ps, and at 1.5 ps on ff
models (cinchquad.ipdeck). Gear is gone from every deck.

The detector bench runs the detector itself, so det_en is high there. At ff_cold, trap at 1.5 ps stopped every
seed within 12 seconds of its start, so that bench runs ff at 1 ps, and tt and ss_hot at 2 ps.

The device or node that starts the collapse while the detector runs was not found. Only the detector bench and
the calibration run it, and the calibration runs on the plant in CI.
