# Replica bias noise sets the ring's phase noise

The noise estimate (see the design note on the noise inputs of the jitter estimate) finds that the ring's
phase noise comes almost entirely from its bias lines, not from its own devices. At tt, band 2, vctrl 0.33 V
(4.0046 GHz), from `benches/noise_char.py` on the schematic with the BSIM-CMG default noise parameters:

| Part | L(1 MHz) |
|---|---|
| ring devices alone (every stage's switches, latches and starve devices) | -90.9 dBc/Hz |
| vnb and vpb noise from the replica bias | -63.3 dBc/Hz |
| total | -63.3 dBc/Hz, figure of merit -132.4 dBc/Hz at 1.94 mW |

The plan's jitter budget gives the ring 2.5 ps, which needs a figure of merit near -152 dBc/Hz. The ring's own
devices (-160.1 dBc/Hz) would meet it, and the bias misses it by about 20 dB. ss_hot gives the same picture
(-133.7 dBc/Hz total, -161.1 dBc/Hz from the devices), and so does ff_cold (-131.0 dBc/Hz total, -158.1
dBc/Hz from the devices, `benches/noise_char.py --corner ff_cold` on the schematic). The design note on the
noise inputs has the present figures at all three corners, from its newer kicks.

## Cause

Every starve gate hangs on vnb and vpb, so their noise moves all eight edges together. The ring's frequency
moves by 13.7 GHz/V on vnb and -28.3 GHz/V on vpb, two to four times its gain from vctrl, and vnb has only its
400 fF to vss against the master diode's low impedance, so nothing filters its noise below a few hundred MHz.
At 1 MHz, 84 % of that noise comes from the constant-gm reference: the PMOS diodes NPB (38 %), R1 (23 %), NNA
(10 %), NPA (8 %) and NNB (4 %). The reference's current enters the master through the NPC mirror, and from
there the starve devices carry it scaled up by the mirror ratio. Referred to vctrl, the bias adds about 139
nV/rtHz at 1 MHz, where the filter resistor adds 5 nV/rtHz.

The bias noise is nearly white frequency noise (about 1 kHz/rtHz of the ring's frequency), so the loop passes
it above its crossover. With a flat frequency noise S_omega and a crossover fc, the integrated phase is about
S_omega / (4 pi^2 fc). A continuous-time hand estimate with the loop filter of the README, Icp of 80 uA, 6.9
GHz/V and N = 16 (crossover 8.6 MHz) gives about 17 ps rms at tt from 100 kHz to 125 MHz, 0.7 ps of it from
the ring's own devices. The model bench, which integrates the measured noise through the sampled loop at
every channel, gives 18.85 ps at tt, 15.21 ps at ss_hot and 17.35 ps at ff_cold (worst channel, clean-clone
CI run of this version), 99.8 % of it from the ring.

## Attempts

The reference does not need any bandwidth, so a low-pass on its path into the master removes most of its
noise. Taking the reference's 84 % out of the tt run leaves L(1 MHz) near -71.7 dBc/Hz, still well short
(about 6.7 ps by the hand estimate), because the master diode (NND) and the control path then set the noise.
The remaining steps are more current in the bias's own branches (its noise falls as the square root of the
current) and less gain from vnb and vpb into the ring's frequency, for example by degenerating the starve
devices, while Kvco stays where the loop needs it. None of this is in the design yet, and the jitter row
stays open.

### First attempt: a filter on the NPC gates

R4 (1 MOhm) fed pbias to the NPC gates, which sat on 8 pF, so the corner was near 20 kHz and the reference's
noise at 1 MHz 34 dB down. NPT and the start-up stayed on the unfiltered pbias. The capacitor was split
between the rails to keep the ring's supply rejection: at 100 MHz the unfiltered reference leaves 2.5 % of
the vdd ripple on NPC's source-gate voltage at tt, 23 degrees ahead of the ripple, and the ring's
cancellation at 100 MHz counts on that term (see the design note on the ring's supply rejection). C3 (200 fF
to vss) against C4 (7.8 pF to vdd) gave the same share, and R5 (86 Ohm) in series with C4 the same lead. An
.ac from vdd on the replica bias alone at vctrl 0.33 V (by hand, schematic) gave vnb per volt of vdd at 100
MHz of 0.0318 - 0.0036j against 0.0320 - 0.0034j at tt, and moved ss_hot (0.0585 - 0.0195j to 0.0444 -
0.0121j) and ff_cold (0.0237 + 0.0008j to 0.0287 - 0.0013j) towards tt.

It failed at start-up. The filter's time constant is 8 us, so the benches that start the bias from nothing
had to hold the filter at its operating point for their first 2 ns, with a check that the reference ended
within 30 uV of the hold. The ring bench's start-up check, which stands for the IP's own start and has no
hold, failed: the supply ramp carried the NPC gates up through C4 to 0.682 V, 18 mV below vdd, NPC was off,
vnb sat at 0.258 V instead of 0.325 V, and the ring swung fully only about 15 ns after the ramp, at 0.957 GHz
instead of 3.398 GHz (start deck at tt, band 7, 0.325 V, by hand to 30 ns). The filter needs about 70 us to
settle from there. `signoff sim signoff/cinch_quad.toml ring --corner tt` failed in that check before it
measured any band, and the attempt stopped there, so its noise, range and supply figures were not measured.
The cell and the benches were returned to the design without the filter.

### Second attempt: the filter with a start inside the cell

The second attempt kept a filter of the same kind, with half the capacitance (R4 2 MOhm, C4 3.9 pF through
R5 172 Ohm to vdd, C3 100 fF to vss, corner near 20 kHz, the same 2.5 % share and lead of the vdd ripple),
and started it inside the replica bias with no new port. RC timers on the supply drove three steps: an sram
NMOS (nfin=48) pulled the filter down for the first 2 ns, a copy of the reference's B branch at 16 times its
current (NPF 4 x nfin=16, NNF 4 x nfin=128, R6 = R1/16, so it sits at pbias with no trim) held the filter
through a T switch until about 51 ns, and its current stopped at 66 ns. Open, the T switch's middle node sat
on pbias, which left the filter 0.6 uV from pbias at the operating point. It is not in the design.

| At tt, schematic | without the filter | second attempt |
|---|---|---|
| start-up check (phases in order from 6 to 7 ns) | passes | passes |
| ring within 0.05 % of its final frequency after the ramp | | from 17.5 ns |
| filter node from its final value at 10, 20 and 50 ns | | -160.8, -46.7 and -1.0 uV |
| L(1 MHz), total and ring devices alone | -62.3 and -90.3 dBc/Hz | -69.8 and -90.3 dBc/Hz |
| figure of merit at 1 MHz | -131.5 dBc/Hz | -139.0 dBc/Hz at 1.94 mW |
| supply_tie | 1.112 ps | no value, the bench's two runs ended with 399 and 400 edges |

The start figures are from the ring bench's start-up deck (band 7, 0.325 V, vdd from zero in 100 ps) run by
hand to 120 ns, and the noise figures from `benches/noise_char.py --corner tt`. The reference left the bias
shares at 1 MHz, which are then NND 26.5 %, NNR 17.6 %, NPC 16.8 %, NPR 13.8 % and R4 8.5 %. Scaling the hand
estimate by the 7.5 dB gives about 7 ps rms, still above the 4 ps limit.

It failed in the supply bench (`signoff sim signoff/cinch_quad.toml supply --corner tt`), which also starts
from a supply ramp. While the copy held the filter the ripple and quiet runs agreed within 1 ps, but once the
switches opened near 51 ns the ripple run ran 0.040 % fast, about 80 uV on the filter, 26 ps ahead by 120 ns.
The switches leave on C4 whatever the supply ripple and the copy put there at the instant they open, and R4
takes about 8 us to remove it. The ring bench, the other corners and the IP decks were not run on this
circuit. What is left: a release that does not sample the supply (or ends before any window that compares
runs), a start that also works on a slow supply ramp (the timers fire only on a fast one), and then more
current in NND, NNR, NPC and NPR or less gain from vnb and vpb into the ring, since the filter alone leaves
about 7 ps.
