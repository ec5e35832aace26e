# Releasing hold into lock

At start-up the sequencer holds vctrl with the hold switch while it searches the bands, and then drops hold on a reference edge and lets the loop acquire. This run does that release on the settling run's deck, with the transistor hold switch, PFD, lock sampler, pump and filter, and lets the loop run into lock. The z-domain model's acquisition is run from the same start, and the two are compared cycle by cycle.

## The run

The deck is the settling run's deck of the two-run method (the design note on closing the loop in two runs) with the bench's 1 Ohm preset taken out and the hold switch put on vctrl in its place. hold drives the switch and the PFD's clear, as in pll, so the pump is idle while the switch holds. hold comes from a source through an inverter pair on the bench supply.

| Part | In this run |
|---|---|
| PFD (pfd), lock sampler (lock_sampler), pump (cp), filter (lpf), hold switch (hold_switch) | schematic: the cells' transistors, R and C at the corner |
| reference, fb, hold | 15 ps source edges through an inverter pair of the kit's devices, as in the loop bench |
| ring | behavioural: XSPICE `d_osc` on the chosen band's fitted curve |
| divider | behavioural: `d_fdiv` dividing by 16, its delay set so that fb follows the ring by the divider bench's delay |

The band and the ring's curve are those the loop bench's preset finds for the 4.0 GHz channel (N = 16) at that corner. The search runs on the ring with its IP loads at the held vctrl, the nearer of the chosen band and its neighbour is kept, and the band's quadratic through the held point and the window's ends becomes the `d_osc` table. The held value comes from an operating point of the hold switch into the filter, and the run starts there with C1 charged to it (at the end of a normal start C1 has had 1.44 us, 17 to 22 of its R C1 time constants, to get there). The ring then runs at the band's frequency at the held value, which is off the channel by whatever the band search left.

The reference runs at 250 MHz from 2 ns on, while the PFD is cleared. A first timing run, held throughout, gives the fb edges. The reference is placed on them so that the first fb edge after the release comes 2 ns before the next reference edge, and hold falls 50 ps after the reference edge before it, as the sequencer's flop drops it. The first edge the PFD then sees is that fb edge. Any phase between about -4 and 0 ns can meet a real release, and -2 ns is the middle of that range. The run goes on for 128 reference cycles after the release. The bench runs the model before the transistor run and fails if the model does not acquire in time to leave the lock detector its 64 cycles. From -2 ns the model settles to 1 ps in 77 cycles at tt and 95 at ss_hot, so the last 32 cycles can show lock.

What the run leaves out: the ring's replica bias and its 0.8 to 1.1 ns delay from vctrl to frequency, the real divider, and the ring's load on vctrl. It is the acquisition of the pump, filter and hold switch, with the PFD and lock sampler, on the ring as the model sees it.

## The model's acquisition

The model is `acquire` from the loop model, the cycle-by-cycle loop with a tri-state PFD that the logic's bench closes its loops around. It starts from the same held vctrl, the same band's curve (the `d_osc` table, read the way `d_osc` reads it), and the run's own first fb edge after the release. Its other parameters are the loop bench's at that corner (`model_parameters`): Icp as the charge per cycle against phase error of the PFD and pump on transistors at the band and the locked vctrl, the PFD's reset width, the divider's delay and the filter's R, C1 and C2. `acquire` has no offset charge, so it settles to zero error where the transistor run settles to the static offset that the pump's own net charge sets. Each run's settling is therefore taken against its own final value.

## Figures

fb minus ref is taken at every reference edge after the release, each fb edge paired with the reference edge of the same count, which is how the PFD pairs them. The frequency of cycle k is N over the time from fb edge k to fb edge k + 1.

| Figure | Definition |
|---|---|
| acquisition | time from the first reference edge after the release to the first edge from which fb minus ref stays within 250 ps, the lock sampler's nominal delay, to the end of the run. At least 64 cycles, the lock detector's count, must follow |
| phase_ok | the same, from the lock sampler's own phase_ok read 0.3 ns before each next reference edge (transistor run only) |
| settling to 1 ps | time to the first edge from which fb minus ref stays within 1 ps of its mean over the last 32 cycles |
| locked | `measure.locked` over the last 32 cycles, as loop.locked judges the settling run |
| relative difference | model against transistors, as a share of the transistor figure |

## Results

All figures are from the schematic cells named above with the behavioural ring and divider, and from the model. The runs were made with `python benches/hold_release.py --corner tt` and `--corner ss_hot` on a40934d (two at once) and `--corner ff_cold` on 7e4c2a0. The decks of both commits are the same. The figures below were taken from those runs' waves by `python benches/hold_release.py --from-run` on 679c47f, which reproduced every figure that the ss_hot and ff_cold runs printed themselves but the frequency difference, whose definition changed after those runs (see Failures on the way). The tt run stopped after its simulation on a placement check that was too tight, and printed no figures.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band chosen for 4.0 GHz | 1 | 4 | 0 |
| held vctrl, and vctrl where the band meets 4.0 GHz | 0.3250, 0.3272 V | 0.3024, 0.2931 V | 0.3450, 0.3540 V |
| ring at the held vctrl, from 4.0 GHz (the run's ring before the release agrees within 0.02 MHz) | -15.3 MHz | +42.7 MHz | -79.7 MHz |
| model: Icp as charge against phase error (held Icp), Kvco at lock | 78.5 (74.6) uA, 6.91 GHz/V | 93.3 (88.5) uA, 4.50 GHz/V | 74.2 (69.9) uA, 9.01 GHz/V |
| model: PFD reset, divider delay (the run's ring-to-fb delay) | 39.1, 42.3 (42.3) ps | 47.1, 59.3 (59.3) ps | 33.4, 31.6 (31.3) ps |
| first fb edge after the release, from the next reference edge | -2002 ps | -2016 ps | -1976 ps |
| acquisition into 250 ps, transistors / model | 100 / 108 ns | 40 / 36 ns | 92 / 100 ns |
| relative difference | 8.0 % | 10.0 % | 8.7 % |
| phase_ok high for good, transistors | 124 ns | 116 ns | 112 ns |
| settling to 1 ps, transistors / model | 320 / 308 ns | 384 / 380 ns | 264 / 272 ns |
| relative difference | 3.8 % | 1.0 % | 3.0 % |
| overshoot (latest fb), transistors / model | 379 / 423 ps | 207 / 219 ps | 520 / 635 ps |
| final fb minus ref, mean of the last 32 cycles, transistors / model | -0.32 / +0.02 ps | -0.12 / +0.55 ps | +0.07 / +0.01 ps |
| locked over the last 32 cycles (transistors) | 1 | 1 | 1 |
| largest and rms difference of fb minus ref over 128 cycles | 56.3, 20.0 ps | 97.4, 24.4 ps | 156.9, 43.2 ps |
| largest difference of a cycle's mean frequency | 14.9 MHz | 28.5 MHz | 27.6 MHz |

Every corner locks from the middle of the release phases, and the transistor loop is inside the 250 ps window within 100 ns and settled to 1 ps within 384 ns. The model meets the acquisition time within 10 % and the settling time within 4 % at every corner. The transistors correct more slowly than the model in the first cycles and then overshoot less (by 6 % at ss_hot, 11 % at tt and 18 % at ff_cold), and the two trajectories are closest to each other at the start and again from about cycle 40 on. At tt, for example, fb minus ref is -1757 ps against -1740 ps after one cycle, 379 against 423 ps at the peak near cycle 15, and 73 against 71 ps at cycle 40.

The first cycle holds the longest pump pulse of the run, the 2 ns from the first fb edge to the first reference edge, and the transistor pump puts less charge into the filter there than the model's Icp. vctrl at the first reference edge has fallen 53.6 mV against the model's 57.8 mV at tt, 55.6 against 64.0 mV at ss_hot and 55.2 against 57.7 mV at ff_cold, so that pulse carries 93, 87 and 96 % of the model's charge. The model's Icp is the charge gain fitted over errors of -60 to +60 ps. The pump's held dn current at code 4 and ss_hot falls only from 88.5 uA at 0.293 V to 85.1 uA at 0.22 V (`blocks.held_pump`, run by hand on 58374bb), so the held current explains a few percent of the 13 %, and the rest was not traced. The smaller early correction is also why the transistor loop overshoots less. In the first cycles vctrl falls 85 mV below the held value at ss_hot, to 0.218 V, close to the window's low end of 0.20 V.

phase_ok comes later than the 250 ps window, most at ss_hot (116 against 40 ns), because there the overshoot peaks at 207 ps, inside 250 ps but outside the sampler's window. In these runs phase_ok stayed low down to errors of 155 to 167 ps at tt, 165 to 172 ps at ss_hot and 139 to 156 ps at ff_cold (fb late, the first error at which it stayed high and the last at which it was low). The note on the lock sampler gives about 200 ps at tt from its own bench, where up and dn drive 1 fF, while here they drive the pump. Lock would be declared 64 cycles (256 ns) after phase_ok stays high, so 368 to 380 ns after the release. That is well inside the 1.0 us of acquisition and 0.26 us of lock detection in the lock-time budget (architecture, Budgets).

The model's final error is not zero at ss_hot (+0.55 ps) because it has not quite settled in 128 cycles (its spread over the last 32 cycles is 1.3 ps by a run of the model alone). The transistor run's final error includes the pump's offset charge, which `acquire` leaves out.

## Run time

Run by run, with the machine shared with other work (two runs of this bench at once for tt and ss_hot):

| | tt | ss_hot | ff_cold |
|---|---|---|---|
| held value, band search, curve and the model's block runs | 6.4 min | 6.1 min | 5.0 min |
| held timing run, 20 ns (ngspice alone) | 1.1 min | 1.1 min | 0.8 min |
| release run, 128 cycles after a release at about 14 ns, 2 ps step (ngspice alone) | 24.3 min | 24.8 min | 22.7 min |
| whole corner | 33 min | 33.1 min | 29.2 min |

The release run costs about 2.6 to 2.8 s per ns of simulated time.

## Not run

- One release phase (-2 ns) at one channel (N = 16) and one band per corner. The model alone, run by hand with the bench's own functions on 2b1fbdd from each corner's start over release phases from -3.75 to -0.25 ns in steps of 0.25 ns, acquires into 250 ps in 0 to 144 ns and settles to 1 ps in 248 to 332 ns at tt (128 cycles), and in 16 to 160 ns and 244 to 452 ns at ss_hot (250 cycles). Transistor runs at other phases were not made.
- The whole IP on transistors through the release. Every IP deck still ties hold low, so the ring's replica bias and its delay from vctrl, the real divider and the ring's load on vctrl are not in any release run.
- A release after a lock timeout, when the sequencer holds for only 32 cycles and C1 can still be tens of mV from the held value (the hold switch note).
- Mismatch seeds, the crossings of the corners and doubled wire loads.
- The current step on vdd when the switch opens.

## Failures on the way

The first run at tt stopped after its 24-minute release run, on a check that the first reference edge after the release lies within 2 ps of where it was placed. The reference is placed through an estimate of its inverter pair's delay (8 ps), and the edge came 2.35 ps early. The check only has to make sure that the release came before the placed edge, so it now allows 100 ps, and the tt figures were taken again from that run's waves with `--from-run`.

The model gives each reference edge's error to its nearest fb edge. From a release phase earlier than -2 ns the nearest edge to the first reference edge is the second fb edge, which put the model's trajectory a cycle out in the sweep of release phases by hand. The bench now pairs the model's fb edges in order, as it pairs the transistor run's and as the PFD does. The first frequency trajectory took the ring cycle around each reference edge, which lands in the pump's pulse and differed by up to 53 MHz from the model's value at the edge. Each cycle's frequency is now the mean over one fb cycle, N over the time between successive fb edges, in both runs.
