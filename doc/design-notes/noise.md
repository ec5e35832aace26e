# Noise inputs of the jitter estimate

ngspice has no periodic noise analysis, and its devices are silent in transient, so the jitter row is a model
estimate. cinchquad/noise.py gives the model two of its three sources at one corner: the free-running ring's
phase noise S_phi(f) and the pump's current noise S_i(f) into vctrl. The model adds the filter resistor
itself. Every figure here is an estimate from simulated sensitivities and device noise, on the schematic. The
ASAP7 model cards carry no noise parameters, so every noise figure comes from the BSIM-CMG default noise
parameters (thermal and flicker), and none of them has been checked against silicon.

| Function | Returns |
|---|---|
| `ring_phase_noise(directory, band, vctrl, frequency_guess=None)` | callable S_phi(f), one-sided in rad^2/Hz at the ring's own frequency, with `.figures` |
| `pump_current_noise(directory, code, vctrl, treset)` | callable S_i(f), one-sided in A^2/Hz into vctrl, already weighted by the pump's on-time, with `.figures` |

We write one-sided S_phi throughout, and L(f) = S_phi(f)/2. The impulse-sensitivity formula as it is often
quoted, Gamma_rms^2 i_n^2/df / (2 qmax^2 (2 pi f)^2), is L(f), so our S_phi is twice it.

## Ring impulse sensitivity

The ring runs with its IP loads (four quadrature buffers into their serializer loads, four tap buffers) and
vctrl held from vss, on its own supply so that its power can be read. It starts from an operating point solved
with ph0 held high and ph4 low, as in the ring testbench, so the replica bias starts near its running level.
Two transients are run from that start. The settling run stops after 7 ns and fails if the ring's frequency
moves by more than 1e-4 between the halves of its last 2 ns (in a settling run by hand at ss_hot, the
slowest corner, it moved by 3.5e-5). It gives
the ring's period and the times of ph0's rising crossings. When the caller passes the frequency it expects
(`frequency_guess`, the locked frequency for the model bench), the ring must run within 1 % of it, which
catches a band and vctrl that do not belong together.

The kick run repeats the settling run and then puts trapezoid current pulses of 3 ps into ph0, placed by the
measured period. The kicks sit on a grid of 16 phases, k/16 of a cycle after ph0's rising crossing, which are
also the instants of the frozen bias points below. Every grid phase gets a kick of +0.25 fC and one of -0.25
fC, and the two check phases, 7/16 and 15/16 (just before each crossing of ph0, where the ISF is largest),
also get +0.5 fC and -0.5 fC. That makes 36 kicks, 5 cycles apart, with the grid visited in strides of 7 so
that neighbouring phases are far apart in time. Both runs use the IP decks' maximum step (2 ps, 1.5 ps on ff
models) and are repeated at 1 ps if ngspice's step collapses. The two kicks of a pair land within 0.2 ps of
one phase (0.35 ps for the 0.5 fC pairs), since only the first kick's own shift lies between them, and every
kick lands within 1.5 ps of its grid phase.

The shift of every kick comes from one least-squares fit of the zero crossings of the four differential pairs
(rising and falling), with a common period, one offset per edge list and one step per kick. Edges within 3
cycles after a kick are left out while the ring recovers, and so are edges a quarter cycle or less ahead of a
kick, which its pulse can already reach. We do not use ph0's own single-ended crossing in this fit, because
it carries a common-mode part of the kick for many cycles. ph0's crossing before the kicks sets the phase
origin, so x = 0 is ph0 rising through vdd/2.

A kick of either sign also delays the ring. Half the difference of the two shifts at one phase (the odd part)
is the ring's linear response, and their mean (the even part) is that delay, which would otherwise enter
Gamma with the sign of the charge. At 0.25 fC the largest even part is 14 % of the largest odd part at tt and
16 % at ff_cold. Gamma(x) is the odd part as a phase advance in radians, times qmax over 0.25 fC. qmax is the
node's mean small-signal capacitance over the cycle (from the frozen points below) times ph0's swing. qmax
only scales Gamma, because the noise arithmetic uses Gamma/qmax, which is the measured phase per coulomb.

Three checks run with every call. At the two check phases, Gamma from the 0.5 fC pairs against Gamma from the
0.25 fC pairs must have a slope within 10 % of one. The slope weighs each phase by the square of its Gamma,
so the phases where Gamma is largest decide it, and those are the phases we check. The fit must leave less
than 20 fs rms, and no two neighbouring kick phases may be more than 60 degrees apart.

## Device noise at frozen bias points

The cycle before the first kick is cut into 16 instants, at the phases of the kick grid. At each, a DC deck holds all eight ring nodes and
both starve gates (vpb, vnb) at their transient voltages, with the four stages, the band banks and the loads
on them. The starve nodes (vtop, vbot) stay free and settle at DC, so a starve device's noise reaches ph0
through the switching device that is on. ph0 is held through a 0 V sense source, and .noise reads the
short-circuit noise current into ph0, device by device, split into each device's flicker part and the rest. An
.ac at 1 GHz gives ph0's capacitance at the same instant.

The noise is cyclostationary, so the cycle average carries it into phase:

- white: S_phi(f) = 8 mean over x of (Gamma(x)/qmax)^2 S_white(x) / (2 pi f)^2,
- flicker: S_phi(f) = 8 sum over devices of (mean over x of (Gamma(x)/qmax) sqrt(B_d(x)))^2 / ((2 pi f)^2 f),

where S_white(x) is the node's white PSD at instant x and B_d(x) is device d's 1/f coefficient there. The
flicker of each device goes through Gamma_dc weighted by where that device is noisy, and devices add in power.
Lumping the devices together would let the pull-up's noise in the rising half cancel the pull-down's in the
falling half, since Gamma has opposite signs there. The factor 8 takes every node as ph0's twin, with
independent noise.

The frozen decks shunt every node to ground through 1 GOhm (`.option rshunt=1e9`). The ASAP7 cards set shmod=0,
so each device's thermal node has no path but that shunt. At 1 TOhm, as the project's other decks use, the
operating point of one frozen instant at the ss_cold crossing (band 0 at 0.412 V, instant 12 of 16) went to
NaN and failed ("Timestep too small", singular matrix at a tap buffer's thermal node), so the model bench gave
no jitter there. The same instant, cut out of that deck and run alone, failed at 1 TOhm and solved at 1 GOhm.
At three instants that solve either way (0, 5 and 11 of the same deck) the summed white and flicker noise
moved by at most 2.3e-5 of itself, and the capacitance and bias-line gains by at most 1.7e-5. Those
comparisons were run by hand with ngspice on the bench's own deck; no other corner was compared.

With the RC-trimmed quadrature buffers as the ring's loads, one shunt no longer served every corner. These are
schematic figures from the model bench:

- In the clean-clone CI run of d3741dd, the frozen deck of band 2 at ss_hot (0.287 V) stopped the model bench. A
  run of the bench by hand on the tree of 257187b showed that instant 4 failed its operating point at 1 GOhm. The log showed a singular matrix at a buffer's keeper node. The buffers' keepers and switched trim nodes
  sit on forced mid-swing inputs, which leaves the solution ill-conditioned.
- Run by hand on that deck, the instant solved at 100 MOhm. The other fifteen instants' output noise moved by
  under 1e-5 of itself from one shunt to the other.
- In the clean-clone CI run of 5099bd9, where every frozen deck used 100 MOhm, band 1 at tt and band 0 at ff_cold
  failed instead.

The fix is in cinchquad.noise (FROZEN_SHUNTS). A frozen deck runs at 1 GOhm, and only when an operating point
fails there does it run again at 100 MOhm, with a note on stderr. In the clean-clone CI runs of c84d160 and
d720068, ss_hot took the second shunt, tt and ff_cold solved at the first, and the model rows had values at every
corner. The cause of the ill-conditioning was not traced further.

## Bias lines

vnb and vpb are common to all four stages, so their noise moves every edge coherently. The frozen decks also
run an .ac from each bias line into ph0, and 8 mean(Gamma/qmax times that current) is the ring's angular
frequency per volt on that line. A last deck holds the replica bias on the starve gates of the four stages
(ring nodes held), adds vnb and vpb with those gains in one controlled source and runs .noise on it. That is
the noise of the ring's angular frequency, correlation between the lines included. The same deck's gain from
vctrl is the oscillator gain that the ISF predicts, which is a check on the whole chain. At every corner it
lies within 2 % of the local Kvco that the loop bench's preset measures from two settled points 25 mV apart
(the loop table of the design note on time steps), as the results below show.

## Pump

In lock, up and dn both pulse for the PFD's reset time every reference period, so the pump's sources are
connected to vctrl for a share d = treset fref of the time. An off-state .noise (both switches into the dummy
node, servo running) gives the servo's operating point and the leakage noise. The on-state .noise holds the up
gate and the dummy node at those servo values with noiseless sources, as the pump's capacitors hold them
through a 40 ps pulse, and reads the current noise into vctrl of the sources, mirrors and switches. The servo
amplifier's own noise on the up gate (from the off-state deck, amplifier devices only) is added through the up
source's gm. White noise is weighted by d and flicker by d^2, since gating at fref moves the rest of the
flicker to multiples of fref. The servo would cancel the part of the source noise that it tracks, which this
leaves in, so the on-state figure is an upper bound inside the servo's bandwidth.

## Results

All figures below are from the schematic, with the BSIM-CMG default noise parameters, at the loop bench's
preset band and vctrl for 4.0 GHz and the PFD's reset width from its design note. Each column is one run of
`benches/noise_char.py --corner CORNER`, one corner at a time (`make noise` runs the three in turn).
Times are wall-clock on one core of a machine shared with other simulations.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band, vctrl | 2, 0.330 V | 7, 0.326 V | 0, 0.362 V |
| maximum step of the ring runs | 2 ps | 2 ps | 1.5 ps |
| ring frequency | 4.0056 GHz | 4.0100 GHz | 3.9982 GHz |
| Gamma_rms, Gamma_dc | 0.490, +0.047 | 0.402, +0.009 | 0.584, +0.059 |
| Gamma at 7/16 and 15/16 of the cycle, 0.25 fC pairs | -0.839, +1.122 | -0.773, +0.899 | -1.014, +1.375 |
| Gamma at 7/16 and 15/16 of the cycle, 0.5 fC pairs | -0.836, +1.124 | -0.771, +0.903 | -1.007, +1.381 |
| slope of the 0.5 fC Gamma against the 0.25 fC Gamma, less one | -0.03 % | +0.14 % | +0.05 % |
| largest even part over largest odd part, 0.25 fC pairs | 14 % | 9 % | 16 % |
| qmax (mean node capacitance times swing) | 73.4 fC (105.6 fF, 0.695 V) | 73.5 fC (115.1 fF, 0.638 V) | 84.6 fC (114.6 fF, 0.738 V) |
| edge fit residual | 1.5 fs | 1.8 fs | 3.1 fs |
| noise current into ph0, white, cycle mean | 14.5 pA/rtHz | 15.0 pA/rtHz | 15.0 pA/rtHz |
| noise current into ph0, flicker at 1 MHz, cycle mean | 5.1 pA/rtHz | 5.5 pA/rtHz | 4.9 pA/rtHz |
| L(1 MHz), ring devices alone | -90.4 dBc/Hz | -91.8 dBc/Hz | -89.8 dBc/Hz |
| L(1 MHz), bias lines | -77.4 dBc/Hz | -79.4 dBc/Hz | -77.7 dBc/Hz |
| L(1 MHz), L(100 kHz), total | -77.2, -53.9 dBc/Hz | -79.1, -55.1 dBc/Hz | -77.4, -54.9 dBc/Hz |
| ring power (ring and replica bias) | 4.57 mW | 4.71 mW | 5.17 mW |
| figure of merit at 1 MHz, total | -142.6 dBc/Hz | -144.5 dBc/Hz | -142.3 dBc/Hz |
| figure of merit at 1 MHz, ring devices alone | -155.9 dBc/Hz | -157.1 dBc/Hz | -154.7 dBc/Hz |
| ring gain from vnb, vpb | 21.1, -27.5 GHz/V | 16.5, -13.3 GHz/V | 27.2, -38.7 GHz/V |
| Kvco from the ISF (loop preset's local Kvco) | 7.85 (7.80) GHz/V | 4.84 (4.86) GHz/V | 10.76 (10.68) GHz/V |
| pump code, treset, duty | 2, 39 ps, 0.98 % | 7, 47 ps, 1.18 % | 0, 33.3 ps, 0.83 % |
| pump on-state noise into vctrl at 1 MHz (flicker part) | 10.2 (3.3) pA/rtHz | 12.6 (4.4) pA/rtHz | 9.2 (2.5) pA/rtHz |
| servo amplifier through the up source at 1 MHz | 1.2 pA/rtHz | 3.3 pA/rtHz | 0.9 pA/rtHz |
| S_i into vctrl, duty-weighted, at 1 MHz and 10 MHz | 0.96, 1.00 pA/rtHz | 1.33, 1.38 pA/rtHz | 0.81, 0.83 pA/rtHz |
| time, ring_phase_noise and pump_current_noise | 2.6 min and 0.5 s | 2.7 min and 0.6 s | 4.1 min and 0.5 s |

The local Kvco in brackets is the loop bench's preset at the same band (the loop table of the design note on
time steps), and the devices-alone figure of merit is worked from the printed L(1 MHz), frequency and power.
The devices' flicker corner in phase noise is 19 kHz at tt, 25 kHz at ss_hot and 13 kHz at ff_cold. At tt and
ff_cold the PMOS starve devices of the stage that drives ph0 carry about two thirds of it (67 % and 69 %).
The stationary form of the ISF formula (Gamma_rms with the cycle-mean white noise) gives within 0.4 dB of the
cyclostationary white figure at every corner.

The bias lines still set the ring's phase noise, 13 dB above the ring's own devices at every corner. With
the bias at 32 times its first current they are 15 dB lower than before (the design note on the replica bias
noise has the cause and the change), and the total figure of merit is 8 to 10 dB short of the plan's -152
dBc/Hz. The ring's own devices now count the bias's power too, which is why their figure of merit is lower
than it was. The pump is well inside its share: a continuous-time hand estimate puts it near 0.2 ps at tt.

### Against the earlier kicks

The runs of this section and the next were made with the replica bias at 1/32 of its present current.

The earlier version of `ring_phase_noise` kicked ph0 40 times with single kicks of 1 fC and 2 fC, in pairs of
opposite sign, placed by a 4.0 GHz guess from a start with every node given and the bias starting from zero.
Its table was made before the replica OTA was resized. We ran it once more by hand at tt and ss_hot on the
present cells, to separate the change of cells from the change of method.

| Figure | tt, earlier table | tt, earlier kicks, present cells | tt, now | ss_hot, earlier table | ss_hot, earlier kicks, present cells | ss_hot, now |
|---|---|---|---|---|---|---|
| Gamma_rms, Gamma_dc | 0.516, +0.050 | 0.508, +0.055 | 0.498, +0.072 | 0.412, +0.004 | 0.419, +0.020 | 0.407, +0.027 |
| L(1 MHz), total | -63.3 dBc/Hz | -63.6 dBc/Hz | -62.3 dBc/Hz | -64.5 dBc/Hz | -64.5 dBc/Hz | -64.1 dBc/Hz |
| L(1 MHz), ring devices alone | -90.9 dBc/Hz | -91.8 dBc/Hz | -90.3 dBc/Hz | -91.9 dBc/Hz | -92.1 dBc/Hz | -91.8 dBc/Hz |
| Kvco from the ISF | 6.98 GHz/V | 6.74 GHz/V | 7.85 GHz/V | 4.76 GHz/V | 4.71 GHz/V | 4.95 GHz/V |
| time of the ring's runs | 6.3 min | 2.9 min | 2.9 min | 6.4 min | 3.1 min | 2.3 min |

Against the earlier kicks on the present cells, Gamma_rms moves by 2 to 3 %. The bias lines' figures move
more, by 1.3 dB at tt and 0.4 dB at ss_hot, because the gains from vnb and vpb weigh Gamma by the current
that each line pushes into ph0, which is largest near the crossings, and that is where a single kick's even
part is largest. With the earlier kicks the ISF predicted a Kvco 14 % below
the preset's local Kvco at tt and 3 % below it at ss_hot, and the odd parts bring it to within 1 % at tt and
ff_cold and 2 % at ss_hot, so we take the new figures as the better ones. The earlier table's times were taken
on a more heavily loaded machine. On the same machine the new runs save little at tt (2.9 min either way), a
quarter at ss_hot and about three quarters at ff_cold, where each earlier run took about 13 minutes.

### Time step

The ring's runs take the IP decks' maximum step. At tt we ran the same bench with `--step-ps 1`
(`benches/noise_char.py --corner tt --step-ps 1`) against the run above.

| Figure | 2 ps | 1 ps |
|---|---|---|
| ring frequency | 4.00568 GHz | 4.00562 GHz |
| Gamma_rms, Gamma_dc | 0.4976, +0.0724 | 0.4993, +0.0730 |
| edge fit residual | 1.8 fs | 1.7 fs |
| L(1 MHz), total | -62.30 dBc/Hz | -62.30 dBc/Hz |
| L(1 MHz), ring devices alone | -90.33 dBc/Hz | -90.30 dBc/Hz |
| Kvco from the ISF | 7.851 GHz/V | 7.852 GHz/V |
| time of the ring's runs | 2.9 min | 4.2 min |

Gamma_rms moves by 0.3 % and L(1 MHz) by less than 0.05 dB. ff_cold was not run against 1 ps here.

### ff_cold

The earlier kicks failed at ff_cold: the edge fit left 27 fs rms against its 20 fs limit, and with 0.25 fC
and 0.5 fC kicks the two sizes disagreed by 17 % against the 10 % limit. The likely cause named then (the
two kicks of a pair placed 0.7 ps apart by the 4.0 GHz guess) was not the main one. With kicks placed by the
measured period, within 0.2 ps of one phase, a kick run by hand (`cinchquad.noise.kick_deck` at ff_cold,
kicks 6 cycles apart) still moved the edges by -0.23 ps for +1 fC and by +0.85 ps for -1 fC at 0.93 of the
cycle, and by -0.15 ps and +0.14 ps for +0.25 fC and -0.25 fC. A kick of either sign delays the ring, and a
single kick reads that delay as part of Gamma, with the sign of its charge. The delay is larger at ff_cold
than at tt, and it falls more slowly than the square of the charge (at tt and 7/16 of the cycle, 17 fs at
0.25 fC and 38 fs at 0.5 fC), so smaller kicks alone did not remove it. We have not traced it to a device.

The fix is the pair of opposite kicks at one phase described above, whose odd part cancels the delay. At
ff_cold the 0.25 fC and 0.5 fC pairs then agree within 0.4 %, and the fit leaves 6.2 fs. The earlier runs
were also slow there, because the bias start-up from zero stalls ngspice at 2 ps on ff models and every run
was repeated at 1 ps. The operating-point start never simulates that start-up, and the runs go through at
1.5 ps.

At ff_cold the ring also recovers slowly from a positive kick near the rising crossing. In a run by hand
with kicks 30 cycles apart, +0.25 fC at 0.92 of the cycle moved the edges by -0.09 ps three to five cycles
later and by -0.07 ps after 25 cycles, while the -0.25 fC kick's shift stayed at +0.15 ps. The odd part read
3 to 5 cycles after the kick, as the fit reads it, is therefore about 5 % larger there than the settled one.

## What is left out

- Correlation between ph_k and ph_k+4 through the starve devices that both halves of a stage share.
- Differences between the nodes: the ISF and the noise are measured on ph0 alone, which drives a quadrature
  buffer, and the odd nodes drive the smaller tap buffers.
- The frozen points are quasi-static. The starve nodes settle at DC, and the noise transfer through the
  node's capacitance at the noise frequency is not modelled, which is fine for offsets far below the carrier.
- The vctrl source is noiseless here. The loop's own vctrl noise (pump and resistor) enters through the model.
- The ISF and the frozen points share one grid of 16 phases, so the noise integrals sample the steep parts of
  the ISF near the crossings at 1/16 of a cycle.
