# Noise inputs of the jitter estimate

ngspice has no periodic noise analysis, and its devices are silent in transient, so the jitter row is a model
estimate. cinchquad/noise.py gives the model two of its three sources at one corner: the free-running ring's
phase noise S_phi(f) and the pump's current noise S_i(f) into vctrl. The model adds the filter resistor
itself. Every figure here is an estimate from simulated sensitivities and device noise, on the schematic. The
ASAP7 model cards carry no noise parameters, so every noise figure comes from the BSIM-CMG default noise
parameters (thermal and flicker), and none of them has been checked against silicon.

| Function | Returns |
|---|---|
| `ring_phase_noise(directory, band, vctrl)` | callable S_phi(f), one-sided in rad^2/Hz at the ring's own frequency, with `.figures` |
| `pump_current_noise(directory, code, vctrl, treset)` | callable S_i(f), one-sided in A^2/Hz into vctrl, already weighted by the pump's on-time, with `.figures` |

We write one-sided S_phi throughout, and L(f) = S_phi(f)/2. The impulse-sensitivity formula as it is often
quoted, Gamma_rms^2 i_n^2/df / (2 qmax^2 (2 pi f)^2), is L(f), so our S_phi is twice it.

## Ring impulse sensitivity

The ring runs with its IP loads (four quadrature buffers into their serializer loads, four tap buffers) and
vctrl held from vss, on its own supply so that its power can be read. After 16 ns the replica bias has
settled, and the run fails if the ring's frequency still moves by more than 1e-4 over the last 2 ns (12 ns was
not enough at ss_hot). Then 40 trapezoid current pulses of 3 ps go into ph0, in pairs of 1 fC and 2 fC at one
phase, 5 cycles apart. The pairs step by 0.618 of a cycle, which spreads 20 phases over the cycle whatever the
true period is. The two kicks of a pair have opposite signs, and so do successive pairs, so no net charge goes
in. With kicks of one sign, the mean current of about 1 uA into ph0 moved the ring's mean period by 1e-4 at
ff_cold and left trends of 100 fs in the fit. The whole run is one transient at a 2 ps maximum step. At
ff_cold the bias start-up stalls ngspice at 2 ps, as in the IP decks, and the run is repeated at 1 ps.

The shift of every kick comes from one least-squares fit of the zero crossings of the four differential pairs
(rising and falling), with a common period, one offset per edge list and one step per kick. Edges within 3
cycles after a kick are left out while the ring recovers, and so are edges a quarter cycle or less ahead of a
kick, which its pulse can already reach (one such edge at tt moved by 0.4 ps and raised the fit's residual
from 3 to 15 fs). We do not use ph0's own single-ended crossing in this fit, because it carries a common-mode
part of the kick for many cycles (about 20 fs after 4 cycles, against 3 fs on the differential crossings).
ph0's crossing before the kicks sets the phase origin, so x = 0 is ph0 rising through vdd/2.

Gamma(x) is the phase advance in radians times qmax over the kick's charge. qmax is the node's mean
small-signal capacitance over the cycle (from the frozen points below) times ph0's swing. qmax only scales
Gamma, because the noise arithmetic uses Gamma/qmax, which is the measured phase per coulomb. Linearity is
checked in every run: the 2 fC kicks' Gamma against the 1 fC kicks' at the same phases must have a slope
within 10 % of one, and the fit must leave less than 20 fs rms.

## Device noise at frozen bias points

The cycle before the first kick is cut into 16 instants. At each, a DC deck holds all eight ring nodes and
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

## Bias lines

vnb and vpb are common to all four stages, so their noise moves every edge coherently. The frozen decks also
run an .ac from each bias line into ph0, and 8 mean(Gamma/qmax times that current) is the ring's angular
frequency per volt on that line. A last deck holds the replica bias on the starve gates of the four stages
(ring nodes held), adds vnb and vpb with those gains in one controlled source and runs .noise on it. That is
the noise of the ring's angular frequency, correlation between the lines included. The same deck's gain from
vctrl is the oscillator gain that the ISF predicts, which is a check on the whole chain. At tt it gives 6.98
GHz/V, where the loop bench measured 6.9 GHz/V on its three-point curve (the README's loop table, run (a)).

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

All figures below are from `make noise` (`benches/noise_char.py` at each corner in turn) on the schematic,
with the BSIM-CMG default noise parameters, at the loop bench's preset band and vctrl for 4.0 GHz and the
PFD's reset width from its design note. Times are wall-clock on one core of a machine shared with seven other
simulations.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band, vctrl | 2, 0.330 V | 7, 0.326 V | 0, 0.362 V |
| ring frequency | 4.0046 GHz | 4.0076 GHz | failed, see below |
| Gamma_rms, Gamma_dc | 0.516, +0.050 | 0.412, +0.004 | |
| Gamma_rms from the 1 fC and the 2 fC kicks | 0.485, 0.521 | 0.410, 0.405 | |
| qmax (mean node capacitance times swing) | 73.4 fC (105.6 fF, 0.695 V) | 73.5 fC (115.1 fF, 0.638 V) | |
| edge fit residual | 3.0 fs | 2.1 fs | 27.3 fs, over the limit |
| noise current into ph0, white, cycle mean | 14.5 pA/rtHz | 15.0 pA/rtHz | |
| noise current into ph0, flicker at 1 MHz, cycle mean | 5.1 pA/rtHz | 5.5 pA/rtHz | |
| L(1 MHz), ring devices alone | -90.9 dBc/Hz | -91.9 dBc/Hz | |
| L(1 MHz), bias lines | -63.3 dBc/Hz | -64.5 dBc/Hz | |
| L(1 MHz), L(100 kHz), total | -63.3, -39.8 dBc/Hz | -64.5, -40.3 dBc/Hz | |
| ring power (ring and replica bias) | 1.94 mW | 1.92 mW | |
| figure of merit at 1 MHz, total | -132.4 dBc/Hz | -133.7 dBc/Hz | |
| figure of merit at 1 MHz, ring devices alone | -160.1 dBc/Hz | -161.1 dBc/Hz | |
| ring gain from vnb, vpb | 13.7, -28.3 GHz/V | 17.2, -12.4 GHz/V | |
| Kvco from the ISF (loop bench, run (a)) | 6.98 (6.9) GHz/V | 4.76 (4.4) GHz/V | |
| pump code, treset, duty | 2, 39 ps, 0.98 % | 7, 47 ps, 1.18 % | 0, 33.3 ps, 0.83 % |
| pump on-state noise into vctrl at 1 MHz (flicker part) | 10.2 (3.3) pA/rtHz | 12.6 (4.4) pA/rtHz | 9.2 (2.5) pA/rtHz |
| servo amplifier through the up source at 1 MHz | 1.2 pA/rtHz | 3.3 pA/rtHz | 0.9 pA/rtHz |
| S_i into vctrl, duty-weighted, at 1 MHz and 10 MHz | 0.96, 1.00 pA/rtHz | 1.33, 1.38 pA/rtHz | 0.81, 0.83 pA/rtHz |
| seconds, ring_phase_noise and pump_current_noise | 375 and 1.5 | 381 and 1.7 | about 13 minutes a run (failed) and 1.7 |

The devices-alone figure of merit is worked from the printed L(1 MHz), frequency and power. The devices'
flicker corner in phase noise is 19 kHz at tt and 26 kHz at ss_hot, and at both corners the starve devices of
the stage that drives ph0 carry most of it (at tt the PMOS group 78 % and the NMOS group 12 %, at ss_hot about
44 % and 42 %). The stationary form of the ISF formula (Gamma_rms with the cycle-mean white noise) gives
within 1.2 dB of the cyclostationary white figure.

Two checks run with every call: the linearity of the kicks (Gamma_rms of the two sizes within 7 %) and the
oscillator gain that the ISF predicts, which comes out 1 % above the loop bench's three-point slope at tt and
8 % above it at ss_hot. The split between vnb and vpb is less certain than their sum. Two earlier tt runs,
whose kicks all had one sign and sat at other phases, gave 30.3 and 27.2 GHz/V on vnb and -19.7 and -19.9
GHz/V on vpb, with Kvco at 7.72 and 7.33 GHz/V and L(1 MHz) at -62.6 and -63.1 dBc/Hz. The gains act where the
ISF is steepest, near the crossings, and 20 phases resolve that region coarsely.

At ff_cold (band 0, 0.362 V) the ring's figures are not obtained. With the 1 fC and 2 fC kicks the kicks near
the crossings are far from linear: at 0.97 of the cycle a +1 fC kick moved the edges by -0.28 ps and a -2 fC
kick by +2.26 ps, and at 0.48 a -1 fC kick moved them by -0.07 ps and a +2 fC kick by +1.61 ps, where a linear
ring moves the edges in proportion to the signed charge. The ring also took more than 3 cycles to shed such a
kick, so the edge fit left 27 fs rms against its 20 fs limit. A second run with 0.25 fC and 0.5 fC kicks
(`--kick-fc 0.25 0.5`) brought the fit to 5.7 fs, but the two sizes still disagree by 17 % against the 10 %
limit, and at a few phases the two kicks of a pair move the edges in the same direction. `ring_phase_noise`
fails at ff_cold, as it must. Each run took about 13 minutes, since the 2 ps step stalls in the bias start-up
and the 1 ps run follows.

A likely cause is how sharp the ISF is at ff_cold in band 0, where the nodes carry no band capacitance. The
two kicks of a pair are placed 5 periods of a 4.0 GHz guess apart, which is 0.7 ps off the same phase at
ff_cold's 250.13 ps period, and near a crossing that is enough to change the response. The next step is to
place the kicks with the period measured in the settling window (a short run first), and then to read the ISF
near the crossings with more phases. The pump's figures at ff_cold come from `benches/noise_char.py --corner
ff_cold --pump-only`.

The ring misses the plan's figure of merit by about 20 dB at tt and ss_hot, because of its bias lines. The
design note on the replica bias noise has the cause and the fix, which is not made yet. The pump is well
inside its share: a continuous-time hand estimate puts it near 0.2 ps at tt.

## What is left out

- Correlation between ph_k and ph_k+4 through the starve devices that both halves of a stage share.
- Differences between the nodes: the ISF and the noise are measured on ph0 alone, which drives a quadrature
  buffer, and the odd nodes drive the smaller tap buffers.
- The frozen points are quasi-static. The starve nodes settle at DC, and the noise transfer through the
  node's capacitance at the noise frequency is not modelled, which is fine for offsets far below the carrier.
- The vctrl source is noiseless here. The loop's own vctrl noise (pump and resistor) enters through the model.
