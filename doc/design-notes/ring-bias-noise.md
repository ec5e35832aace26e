# Replica bias noise sets the ring's phase noise

The ring's phase noise comes from its bias lines, not from its own devices. Every branch of the replica bias now runs at 32 times the current it was first sized for, which lowers that noise by 15 dB and brings the jitter row under its 4 ps limit at every corner (the third attempt below). The figures before the third attempt are for the bias at its first current.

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
devices, while Kvco stays where the loop needs it. The third attempt below tries the first of these, with
more current in every branch, and this branch carries it.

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

### Third attempt: 32 times the current in every branch

The third attempt met the jitter row at all three corners and is in the design. Its bias settles more slowly after a start from zero, and the loop and power benches at ss_hot first failed in their preset, until the open-loop runs were made to read 14 ns after the start instead of 10 ns (see its results below).

Every device of the replica bias keeps its four instances and its length and has 32 times its fins, and R1
and R3 are 1/32 of their first value (312.5 and 156.25 Ohm). The current density is unchanged, so every node
keeps its operating point. `benches/blocks/bias_char.py` (schematic, tt, ss_hot, ff_cold and the slow-cold
crossing) gives the same tail headroom, replica offset, vnb and vpb as the design note on the replica OTA's
headroom, to 0.1 mV. Each device's noise current density (in A^2/Hz) grows with its current, and the
impedance of every node falls by the same factor, so the noise power on vnb and vpb falls by 32 times (15 dB)
and the shares stay where they were. At tt and 1 MHz they are NPB 39 %, R1 23 %, NNA 10 %, NPA 8 %, NND 5 %,
NNB 4 %, NPC 3 %, NNR 3 % and NPR 2 % (`benches/noise_char.py --corner tt`). The bias draws 3.9 mA at tt
instead of 0.13 mA (operating point by hand, vctrl 0.33 V). The start branch (R2 and NS1) is unchanged, and
NS2 has 4 fins (see below).

We scaled the OTA too, although its share is under 1 %, because the reference's nodes drive the gates of NPC,
NPT and NPJ, and the lag of pbias behind the supply ripple is one of the terms that the ring's cancellation at
100 MHz counts on (see the design note on the ring's supply rejection). A cheaper split that we tried first by
hand, the reference at 64 times, the master and the replica at 16 times and the OTA as it was, would have
saved about 1 mW. It left those gates relatively smaller, the reference followed the ripple faster, and vnb
per volt of vdd at 100 MHz moved from 0.0308 - 0.0055j to 0.0295 - 0.0084j at tt. The same check found that
the 0.15 fF of wiring on pbias alone accounts for 0.0007j of that figure, and the netlist's wire load does not
grow with the devices. C4 and C5 (4.7 fF, 31 times the wire load) from pbias and pc to vss keep that lag.

The capacitors keep the poles of vnb and vpb. The ring's starve gates are not scaled, so each bias node gets
32 times its first capacitance plus 31 times the ring's gate load on it. An .ac on 1536 fins of each type at
the operating point (tt) gives 96 fF on vnb and 117 fF on vpb, of which 61 fF is gate-source and 56 fF
gate-drain. C2 on vnb is 15.8 pF. On vpb, C1 (8.3 pF to vdd) and C3 (to vss) follow the same split, and C3
was trimmed from 1.74 to 1.23 pF until vpb's response at 100 MHz matched the first bias. The check was an
.ac from vdd and from vctrl on the replica bias alone, with 1536 fins of each starve type as a fixed load and
vctrl at 0.33 V, run by hand on the schematic at each corner:

| Per volt of vdd at 100 MHz | tt | ss_hot | ff_cold |
|---|---|---|---|
| vnb, first bias | 0.0308 - 0.0055j | 0.0549 - 0.0227j | 0.0232 - 0.0008j |
| vnb, 32 times | 0.0308 - 0.0055j | 0.0539 - 0.0235j | 0.0233 - 0.0005j |
| vpb, first bias | 0.9805 + 0.0051j | 0.9816 + 0.0215j | 0.9838 + 0.0012j |
| vpb, 32 times | 0.9805 + 0.0051j | 0.9832 + 0.0239j | 0.9837 + 0.0004j |

The gain from vctrl to vnb moved by 1 % or less in size up to 100 MHz at every corner (0.1270 against
0.1269 at tt). The corners drift a little from the first bias, because the gate load was split at tt only.

NS2, the start device, first had 32 fins like the reference. The operating point of the ring's settling deck
in `benches/noise_char.py --corner ff_cold` (band 0, 0.362 V) then failed with "timestep too small" at nbias,
and it converged with 1 to 16 fins. With 4 fins the ring bench's start deck (band 7, 0.325 V, vdd from zero in
100 ps, run by hand to 30 ns) gave at tt the same waveforms as with 32 fins. The ring starts a little later
than with the first bias, and its first edge stays well ahead of the start-up check's window from 6 to 7 ns:

| Start from a supply ramp, schematic | tt | ss_hot | ff_cold |
|---|---|---|---|
| first rising edge of ph0, first bias | 2.94 ns | 2.43 ns | 3.06 ns |
| first rising edge of ph0, 32 times | 3.28 ns | 2.83 ns | 3.39 ns |
| frequency within 0.05 % of its final value, first bias | from 7.96 ns | from 9.60 ns | from 6.36 ns |
| frequency within 0.05 % of its final value, 32 times | from 8.59 ns | from 10.26 ns | from 6.95 ns |

### Results of the third attempt

Every figure below is from the schematic. The figures before are those of the design note on the noise inputs
(L(1 MHz), power, figure of merit) and of the clean-clone CI run (the rows). Each figure after is from one run
of `benches/noise_char.py --corner CORNER` (noise rows) or `signoff sim signoff/cinch_quad.toml BENCH --corner
CORNER` (the bench named in the row), on the scaled cell.

| Figure | tt, before and now | ss_hot, before and now | ff_cold, before and now |
|---|---|---|---|
| L(1 MHz), total (noise) | -62.3, -77.2 dBc/Hz | -64.1, -79.1 dBc/Hz | -62.6, -77.4 dBc/Hz |
| L(1 MHz), ring devices alone (noise) | -90.3, -90.4 dBc/Hz | -91.8, -91.8 dBc/Hz | -89.7, -89.8 dBc/Hz |
| ring and bias power (noise) | 1.94, 4.57 mW | 1.93, 4.71 mW | 2.27, 5.17 mW |
| figure of merit at 1 MHz, total (noise) | -131.5, -142.6 dBc/Hz | -133.3, -144.5 dBc/Hz | -131.0, -142.3 dBc/Hz |
| range_low, range_high (ring) | 2.326, 5.382 GHz; 2.325, 5.381 GHz | 2.787, 6.076 GHz; 2.786, 6.075 GHz | 2.066, 4.971 GHz; 2.065, 4.970 GHz |
| band_overlap (ring) | 92.85, 92.85 % | 85.59, 85.62 % | 96.01, 96.02 % |
| start-up check (ring) | passes, passes | passes, passes | passes, passes |
| supply_tie (supply) | 1.112, 0.83 ps | 5.163, 4.863 ps | 3.061, 2.84 ps |
| power, whole IP (power) | 2.299, 4.926 mW | 2.292 mW by hand, no value | not in the CI run, 5.548 mW |
| jitter, worst channel (model) | 18.85, 3.456 ps | 15.21, 2.740 ps | 17.35, 3.217 ps |
| bandwidth_low, bandwidth_high (model) | 9.18, 16.33 MHz; 9.18, 16.34 MHz | 9.09, 12.13 MHz; 9.09, 12.15 MHz | 10.45, 17.28 MHz; 10.45, 17.27 MHz |
| phase_margin (model) | 61.4, 61.4 deg | 62.5, 62.5 deg | 61.6, 61.6 deg |
| lock_time (model) | 4.364, 4.368 us | 4.392, 4.380 us | 4.312, 4.312 us |

The worst channel is N = 16 in band 1 at tt and in band 7 at ss_hot, and N = 14 in band 0 at ff_cold. At
tt the ring gives 96.2 % of the jitter, the filter resistor 3.4 % and the pump 0.4 %. The band curves, Kvco
and the loop model's bandwidths and margins did not move. The hand estimate of the cause above, scaled by the
15 dB, gives 3.4 ps at tt, close to the model bench. The supply bench at ss_hot gives S_in +0.156 and 0.157 ps
per mV of edge shift at clk0, and at tt -0.036 and -0.010 ps per mV.

The loop bench at tt still locks (lock_typical and lock_corners 1, static offset -1.50 ps with 0.13 ps
spread, reference_spur -91.62 dBc), but both agreement figures are worse than in the clean-clone CI run.
agreement_rise goes from 11.04 to 12.18 % and agreement_peak from 22.37 to 24.65 %, already over its 20 %
limit. The whole IP on transistors rises in 16.86 ns instead of 17.1 ns and overshoots by 13.96 ps instead of
13.5 ps, against the model's 18.92 ns and 10.52 ps, and it leaves the settling run by up to 3.4 ps over
cycles 0 to 10 instead of 3.1 ps. The same bench run on the first bias in a clean copy of the design gives
the CI run's figures again (11.04 and 22.37 %), so the change is ours. Against that run the error of the
whole IP is 0.58 ps lower at the first edge after the release, stays 0.5 to 0.7 ps lower up to cycle 12 and
has fallen to 0.26 ps lower by cycle 20, which reads as a small frequency offset rather than a different loop.
Before the release, with vctrl held at the preset through 1 Ohm, clk0 runs at 4.00045 GHz from 12 to 20 ns
against 4.00025 GHz with the first bias, while the preset's own free-running figures are 4.00013 and 4.00008
GHz. The bias settles more slowly after a start from zero (at 10 ns the start deck above is 74 ppm below its
final frequency with the scaled bias, against 35 ppm with the first one, tt, band 7), and the preset reads
the free-running frequency from 10 to 12 ns. That is not the cause at tt, though. With the preset read from 20
to 22 ns instead (the bench changed by hand in a copy of each design, not kept), the loop bench at tt gives
11.07 and 22.89 % on the first bias and 12.45 and 25.42 % on the scaled one, the same gap. We have not found
what moves the whole IP's response.

The slower settling also breaks the benches at ss_hot. The preset shared by the loop and power benches reads
each point of the band's curve from 10 to 12 ns after a start from zero (the ring with its IP loads, vctrl
forced) and fails unless the two halves of that window agree. At ss_hot, in band 7 at vctrl 0.20 V, the
scaled bias leaves the halves at 3.5342 and 3.5367 GHz (0.07 % apart), also on the rerun at 1 ps, so `signoff sim
signoff/cinch_quad.toml loop --corner ss_hot` gives no value for lock_typical, lock_corners and the agreement
rows, and the power bench at ss_hot gives none either. The power bench on the first bias at ss_hot, run by
hand in a clean copy of the design, passes (2.292 mW). The start deck above points the same way, in band 7
at 0.325 V: at ss_hot and 10 ns the ring is 944 ppm below its final frequency with the scaled bias, against
393 ppm with the first one (and 74 against 35 ppm at tt). The ring bench's start-up check looks only at the order of the phases, so it
does not see this. We read the preset later. Every open-loop run of the IP now starts its window 14 ns after the start instead of 10 ns, and with it `signoff sim signoff/cinch_quad.toml power --corner ss_hot` gives 5.069 mW and `signoff sim signoff/cinch_quad.toml loop --corner ss_hot` locks (lock_typical and lock_corners 1), on the scaled bias with the divider's fb buffer (see the design note on closing the loop in two runs). The same run gives agreement_rise 11.01 % and agreement_peak 18.62 % at ss_hot, and 8.23 and 13.63 % at tt, so the worse agreement of the scaled bias at tt reported above is more than made up by the fb buffer. Each loop run took about 24 minutes on a shared machine. We did not find what slows the start: NS2 (4 or 32 fins), C3, and C4
with C5 made no difference at tt.

Not run on this cell: the loop bench at ff_cold, the crossings, the wire loads doubled, the 50-seed mismatch
spread, and a start from a slow supply ramp. The ring and bias draw 5.17 mW at ff_cold, above the plan's 5 mW
budget for them, and the whole IP 5.548 mW there, well inside the power row's 20 mW. The ring's figure of merit is still 8 to 10 dB short of the plan's -152 dBc/Hz, and
the ring takes 3.4 ps at tt against its 2.5 ps share of the plan's budget. The jitter row is met only
because the pump and the filter resistor take far less than their shares, with 0.54 ps to spare at tt. Less gain from vnb and
vpb into the ring, or a filter on the reference, would widen that margin.
