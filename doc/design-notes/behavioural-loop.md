# Behavioural loop

The behavioural loop closes the PLL in ngspice on ideal blocks. It serves as the settling run of the two-run method, once its oscillator and divider are fitted to their benches at a corner, and as the reference that the transistor loop is compared against. `benches/behavioural/loop.py` builds the deck from `cinchquad/behavioural.py`, runs it and prints its figures. It takes about one second.

## Blocks

The reference and the VCO are XSPICE `d_osc` oscillators. The VCO's table is a straight line through f0 at v0 with slope Kvco, extrapolated beyond its two points. A `d_fdiv` divides by N. The PFD is two `d_dff` flip-flops with their data tied high and a `d_and` that resets both, and the pump is a B-source current of Icp times (up minus dn) into the series R and C1 with C2 in shunt. `dac_bridge` turns ref, fb, the ring, up and dn into 0 to 1 V ramps of 1 ps for the measurements. Every ramp starts on its event, so all half-way crossings are late by the same 0.5 ps, which cancels in fb minus ref.

Every parameter is a `.param` in the deck, and `loop.py --set NAME=VALUE` overrides any of them.

| Parameter | Value |
|---|---|
| fref | 250 MHz |
| ndiv | 14 |
| icp (icp_up, icp_dn) | 100 uA |
| kvco | 1.5 GHz/V |
| f0 at v0 | 3.5 GHz at 0.325 V |
| r, c1, c2 | 6.2 kOhm, 16 pF, 0.8 pF |
| treset | 40 ps |
| tdiv | 10 ps |
| tdigital (every other digital delay) | 1 ps |

The run starts with vctrl and the C1 node preset by `.ic` to the voltage that puts the VCO on N times fref. The oscillators' initial phases and the divider's initial count place the first fb edge 60 ps after a reference edge. The up pulse starts on that reference edge and speeds the VCO before the first fb edge arrives, so the measured initial error is 59.9 ps.

## Results at the default parameters

`.venv/bin/python benches/behavioural/loop.py` (300 ns, 5 ps step) gives:

| Figure | Value |
|---|---|
| locked (`measure.locked`, last 32 cycles, 2 ps) | 1 |
| Initial phase error | 59.9 ps |
| Settling to within 1 ps of the final error | 172 ns |
| Mean error over the last 32 cycles | -1.01 ps |
| 10-90 % rise of the phase step | 20.4 ns |
| Peak overshoot | 7.43 ps (12.3 % of the step) |
| Ring frequency over the last 32 cycles | 3.49996 GHz |

The loop has no mismatch, so its true static offset is zero. The -1.01 ps is the slow tail of the loop's zero at 1/(2 pi R C1), 1.6 MHz, which still leaves -0.42 ps at 300 ns.

As a check, the continuous-time loop (crossover 9.8 MHz, phase margin 64.5 degrees) gives a rise of 20.9 ns, an overshoot of 7.22 ps and the same 172 ns settling for the same initial error. The sampled loop rises 2.7 % faster and overshoots 2.9 % more, which is the direction sampling should move them.

## Known limits

`d_osc` does not integrate its control. It takes each half period from one sample of the control, taken three quarters of the way through the previous half period. The deck therefore also integrates the excess phase exactly on a 1 nF capacitor, and `loop.py` prints how far the ring edges stray from it (`vco_integration_error_ps`, 0.38 ps at most over the run). The error arises mainly in the first cycles, where each up pulse moves vctrl by 7.5 mV within one half period.

A start with a frequency error settles much more slowly. With the preset 2.25 MHz off (`--frequency-offset-mhz 2.25`), the loop is not locked by the 2 ps rule at 300 ns (mean error -1.9 ps over the last 32 cycles) and needs 276 ns to settle within 1 ps once the run is stretched to 600 ns. A transistor loop run that starts from a preset with such an offset should be given the same margin.

## Failure and fix: 1 ns flip-flop delays

The first version set the delays of the flip-flop's clock, set and reset, but not its `rise_delay` and `fall_delay`, which default to 1 ns. Every up and dn pulse therefore lasted 1040 ps instead of 40 ps, and the PFD acted 1 ns late. The loop still locked, but with a larger overshoot (8.2 ps against 7.4 ps). Both delays are now set to tdigital, and the AND's delay is treset less the flip-flop's reset and fall delays, so that the shortest pulses last exactly 40 ps, as measured in lock.
