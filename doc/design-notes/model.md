# Loop model

The loop model (cinchquad/model.py) treats the PLL as what it is at the detector, a loop that acts once per reference period. At each reference edge k the PFD sees the time e[k] by which the fb edge is late (fb minus ref, positive when fb is late). The pump turns that into a charge, the filter carries the charge for one period, and the ring integrates the control voltage into the position of the next fb edge. Stepping this from edge to edge gives a state-space system in z, and its open loop G(z) gives the bandwidth and phase margin. The same pieces, run edge by edge with the nonlinear PFD and the ring's measured tuning curve, give acquisition for the lock time.

## Equations

Pump. A late fb edge turns the up current on from the reference edge to the fb edge, so the net charge of one cycle is

    Q[k] = Icp * e[k]

In the linear model this charge lands as one impulse, a delay td = treset + tdiv after the reference edge. The PFD's reset pulse turns both currents on for treset, which adds no net charge, and we take it as a delay so that the model errs on the side of less margin. The divider delay tdiv holds back the fb edge that reports the ring's phase, which is the same as holding back the charge. A delay of a whole number m of periods and a fraction f of one becomes z^-m and a kick placed f into the period.

Filter. Icp flows into vctrl, which has C2 to ground and R in series with C1 to ground. We describe it by the mean voltage vm = Q/(C1 + C2) and the difference d = vctrl - v(C1), which are independent:

    dvm/dt = i / (C1 + C2)
    dd/dt  = i / C2 - d / tp,     tp = R C1 C2 / (C1 + C2)
    vctrl  = vm + d C1 / (C1 + C2)

An impulse of charge lands on C2 alone, so it steps vm by Q/(C1 + C2) and d by Q/C2. Over an interval t at constant current both have closed forms, and so has the area under vctrl, so the model carries no integration error over the period.

Ring and divider. A change dv of vctrl moves the ring by Kvco dv, and each fb period shrinks by T times the frequency change over N fref, so

    de/dt = -(Kvco dv + df0) / (N fref)

where df0 is the free-running ring's offset from N fref at the preset vctrl.

Loop gain. The three states (vm, d, e) over one period give x[k+1] = Phi x[k] + Gamma e[k-m] + offset df0, and the open loop from e back to itself is

    G(z) = -C (zI - Phi)^-1 Gamma z^-m

G is positive where a late fb edge pulls the next one in, and the error obeys e = disturbance / (1 + G). With 0 <= td < T this is the modified z-transform of the continuous loop's response to a unit charge,

    G(z) = K/(C1 + C2) [ T z/(z-1)^2 - f/(z-1) + (tz - tp)(1/(z-1) - e^(f/tp) a/(z-a)) ] z^-m

with K = Icp Kvco / (N fref), tz = R C1 and a = e^(-T/tp). The tests check the state-space form against this closed form.

Bandwidth is the lowest frequency below fref/2 where |G(e^(jwT))| = 1, and the phase margin is 180 degrees plus the angle of G there. `continuous_crossover` does the same on the continuous-time loop Icp Kvco Z(s)/(N s) from python-control, with the delay as e^(-s td).

## Why the sampled margin is close to the continuous one

A common estimate puts a half-period delay into the continuous loop to stand for the sampling. The exact sampled loop loses far less than that. A kick steps vctrl, and the fb edge time, which integrates vctrl, starts from zero and bends away smoothly. Samples of a response that is continuous at the kick carry no half-period shift, so below about a tenth of fref the sampled loop follows the continuous one. Only an R-only filter makes the fb edge time jump at the kick, and then the samples lag by half a period. The first-order test loop (G = g/(z - 1)) is such a case, and there a delay shorter than a period costs nothing at all, because the jump is complete before the next edge.

At the plan's band 7 (Icp 105 uA, N = 14, Kvco 4.4 GHz/V, 1.6 kOhm, 40 pF, 2 pF, treset 40 ps), the model gives the figures below. They come from `crossover` and `continuous_crossover` with those values.

| Analysis | Bandwidth | Phase margin |
|---|---|---|
| Sampled z-domain model | 8.32 MHz | 63.1 deg |
| Continuous, delay td only | 8.26 MHz | 64.1 deg |
| Continuous with a half-period delay | 8.26 MHz | 58.2 deg |

So the half-period estimate that sized the filter was about 5 degrees on the safe side. A divider delay of 40 ps moves the sampled margin by only 0.07 degrees, and even 1 ns costs 1.9 degrees.

## Parameters

The model takes its parameters at each corner from the block benches run at that corner.

| Parameter | Source |
|---|---|
| fref, ndiv | the channel |
| icp | pump characterisation at the band code, from the charge gain rather than the held currents (the two differ by 3 to 7 %, see the charge pump's design note) |
| kvco | local slope of the ring's settled tuning curve at the locked vctrl, on the band the search chose |
| r, c1, c2 | the lpf cell's 1.6 kOhm, 40 pF and 2 pF, times rscale and cscale |
| treset | PFD characterisation, reset width (39.0 ps at tt) |
| tdiv | divider characterisation, clk-to-fb delay |
| temperature | the corner's temperature, for the resistor's 4kTR |

## Phase-step response

`phase_step_response` runs the linear loop from its release, with e[0] equal to the given phase error and the ring off by df0 from N fref. Each later value is the fb-minus-ref time at that reference edge, so it compares directly with the edge times of the transistor loop and the behavioural loop.

For the behavioural loop at its defaults (the Behavioural loop design note, 300 ns in ngspice), the model gives a 10 to 90 % rise of 20.2 ns, an overshoot of 7.37 ps and settling to 1 ps in 172 ns, against 20.4 ns, 7.43 ps and 172 ns from ngspice. A fine-step simulation written in the tests, with real pump pulses between the edges and 2 ps steps, agrees with the model within 0.04 ps over 60 cycles, with and without a 2 MHz offset.

The README's loop runs (a) on transistors give the Kvco, band and offset at each corner. With those, Icp = (14 + band) x 5 uA, passives scaled for the corner and N = 16, the model settles to 1 ps in the times below. This is a model figure with nominal parameters, not the agreement rows, which the loop bench computes from its own run.

| Corner | Model: crossover, margin | Model: settling to 1 ps | Transistors, run (a): settling |
|---|---|---|---|
| tt | 8.67 MHz, 63.3 deg | 184 ns | 176 ns |
| ss_hot | 8.15 MHz, 64.4 deg | 228 ns | 224 ns |
| ff_cold | 9.54 MHz, 60.9 deg | 140 ns | 132 ns |

## Acquisition

`acquire` runs the loop edge by edge for large errors. The PFD is a tri-state machine (idle, up, down and reset). An edge that arrives while the other side's pulse is on ends it and starts the reset, and a second edge of the same input leaves the state as it is, so the detector keeps pumping one way across a cycle slip. An edge inside the reset pulse is lost. The net pump current steps at each change, shifted by treset as in the linear model. Between events the filter follows its closed form, and the divider phase integrates curve(vctrl) by Simpson's rule in steps of at most a `steps`-th of the period (32 by default). An fb edge inside a step is placed on the quadratic through the step's three frequency points and scheduled tdiv later.

The result holds, at every reference edge, vctrl and the ring frequency at that instant, the fb-minus-ref time of the nearest fb edge (always within one period) and the net up-minus-down pump time of the cycle that starts there. Note that the sampled frequency includes the step of Icp R while a pulse is on. For a 60 ps step it agrees with the linear model within 0.1 ps, and from a 20 % frequency error it slips cycles while pumping one way and then locks.

## Jitter

`jitter` integrates the output phase noise at clk0 from 100 kHz to 125 MHz (the Nyquist frequency of the sampled loop) and divides by 2 pi N fref. Each source reaches the output through its own path and then the loop's sensitivity 1/(1 + G(e^(jwT))):

| Source | Input | Path to the output phase |
|---|---|---|
| ring | free-running phase noise, rad^2/Hz | 1 |
| pump | current noise into vctrl, A^2/Hz, weighted by the pump's on-time | 2 pi Kvco Z(s) / s |
| resistor | 4kTR in series with R | 2 pi Kvco (C1 / (C1 + C2)) / ((1 + s tp) s) |

The result gives the rms jitter, each source's share of the variance and each output spectrum, and `cinchquad.plots.phase_noise_by_source` draws them as L(f) = S/2. Because the model cards carry no noise parameters, the ring and pump inputs rest on the BSIM-CMG defaults, and the figure is an estimate from simulated sensitivities and device noise.

## Known-answer loop

The specification's first known answer is a 10 MHz loop with an ideal detector, 10 uA, N = 10, 50 MHz/V, 13.4 kOhm, 472 pF and 31.8 pF. `benches/model_kat.py` (bench model_kat, or `make model_kat`) prints both analyses and the errors that the sign-off judges. From `signoff sim signoff/cinch_quad.toml model_kat --corner tt`:

| Figure | z-domain | Continuous | Error (limit) |
|---|---|---|---|
| Bandwidth | 99.99 kHz | 99.93 kHz | 0.055 % (5 %) |
| Phase margin | 61.73 deg | 61.79 deg | 0.066 deg (3 deg) |

At 100 kHz against a 10 MHz reference the sampling barely shows, as it should.

## What the model leaves out

- The replica bias's own response. Its settling after a vctrl step (about 7 ns, see the loop bench) is a pole in the ring's path that the model does not have, and it shows up only in the agreement rows against the transistor loop.
- Pump mismatch, leakage and the servo's tracking error, so the model has no static phase offset and no reference spur.
- The shape of the pump pulse in the linear model, which uses an impulse. `acquire` keeps the real pulse width.
- Kvco's dependence on vctrl in the linear model, which uses the local slope. `acquire` takes the whole curve.
- Aliasing of the pump and resistor noise by the detector's sampling, and noise of the reference, divider and supply.

## Failure and fix: fb edges on a 2 ps grid

The first version of `acquire` found each fb edge inside its step with scipy's brentq at its default tolerance, which is absolute and 2 ps. The edges came out on a grid of a few ps, so a 60 ps step read 40.000 ps and -1.000 ps at some edges instead of 40.1 and -0.57 ps from the linear model. The tolerance is now a billionth of the step, and the test that compares `acquire` with the linear loop holds them within 0.1 ps (0.03 ps seen).

A 2048-cycle run of `acquire` in the logic bench's plant (band 5, N = 14) later stopped in brentq with "f(a) and f(b) must have different signs" after the loop had locked. Simpson's sum over a step and the cubic through the same three points agree only to rounding, so an fb edge that falls on the very end of a step could leave the cubic a hair short of the edge there. The root search now runs only when the cubic passes the edge inside the step, and otherwise takes the end of the step as the edge.
