# Ring frequency under mismatch

The plan allows the ring 4 % one sigma of frequency spread at a fixed band and vctrl, with 15 mV of threshold mismatch on every device. The ring in the IP spreads by about 12 % (design review, R11), and the seed bench confirms it (below). A redesign of the replica bias and the stages, kept on the branch ringbias, brings the bias's own share down to about 2 %, but that ring still spreads by 3.1 to 6.3 % over 16 seeds, because a stage whose PMOS and NMOS starve currents differ slows the whole ring. It has not been taken into the IP: it misses the budget at tt and ff_cold, its supply TIE, noise and power were not measured, and it runs every ring deck 3.8 times slower, which the sign-off's run time cannot carry. The range rows over seeds therefore stay open, and the figures below say where the spread comes from.

## The ring in the IP

The seed bench (`signoff sim signoff/cinch_quad.toml ring_seeds --corner C`, 8 seeds, schematic, on the ring as it stands since b071d3a) gives:

| Corner | Band 15 at 0.20 V: nominal, sigma, highest | Band 0 at 0.45 V: nominal, sigma, lowest |
|---|---|---|
| tt | 2.252 GHz, 17.0 %, 2.726 GHz | 5.235 GHz, 11.5 %, 3.588 GHz |
| ss_hot | 2.578 GHz, 11.7 %, 2.986 GHz | 5.748 GHz, 8.7 %, 4.683 GHz |
| ff_cold | no value | no value |

At tt seeds 1 and 8 cannot reach 4.0 GHz in any band (3.891 and 3.588 GHz at the top of band 0). At ff_cold the run stopped on seed 8 in band 15 at 0.20 V: the ring ran at 1.40 GHz for about 12 ns and then jumped to 1.70 GHz, so even a 10 ns wait did not settle it. A jump of 20 % with no change of input is a second mode of the mismatched ring. It belongs with the ring's second stable state (design review, R16) and was not looked into further.

## What was tried on the branch

| Part | Before | Tried | Why |
|---|---|---|---|
| reference | constant-gm, 4 x nfin=32 against 4 x nfin=256, 312.5 Ohm, 79 mV on R1 | I = Vgs(NNA)/R1, NNA 16 x nfin=8, R1 1.234 kOhm, the amplifier holds x at nbias, NNB removed | an offset moves the current by dVt over 0.31 V instead of dVt over 79 mV, and the current goes as 1/R instead of 1/R^2 |
| pbias mirrors (NPA, NPB, NPC, NPT, NPU) | no degeneration | each group drops 0.1 V on its own source resistor (RA, RB, RC, RT, RU), NPA and NPB 16 x nfin=8, NPC 16 x nfin=22 | the mirror ratio is set by resistors, which carry no mismatch |
| control mirror (NPD, NPE) and NNC | 4 x nfin=64 | 16 x nfin=16, NPD and NPE on RD and RE (135 Ohm, 0.1 V at vctrl 0.45 V) | as above |
| reference amplifier | 4 x nfin=48 pair, 4 x nfin=12 mirror | 16 x nfin=12 pair, 16 x nfin=3 mirror, R8 removed | its offset now enters the current directly; x has a DC path through R1 |
| master NND | 4 x nfin=128 | 64 x nfin=8 | its threshold moves both starve currents |
| replica NPR and NNR | 4 x nfin=96 | 48 x nfin=8 | each moves the PMOS starve current |
| stage starve groups | 4 x nfin=96 | 32 x nfin=12 | see the stage's balance below |
| stage switches | nfin=512 | 4 x nfin=128 | a mismatch between the halves also slows the ring |

The port lists are unchanged. At tt, band 0 and 0.45 V, the master carries 1.685 mA against 1.72 mA before, each reference branch 251 uA as before, and the stage's NMOS group 0.96 mA against 0.97 mA. The bias holds 364 transistors and each stage 84, so the ring holds 732 with its band banks instead of 184. One ring-bench deck (band 0, 0.45 V, tt) took 33.5 s on the branch's netlists against 8.8 s on the IP's, run side by side on this machine. Every bench that simulates the ring (ring, supply, quadrature, power, loop, model and the seed benches) would slow by about that much, which would take the sign-off's run from under an hour to well over the two hours that CI allows.

## How the spread was split

We shifted every device of one group by the same 15 mV, through a parameter added to a scratch copy of the netlists and never committed, and read the frequency change at tt, band 0, 0.45 V. A group of n devices then adds (S times 15 mV)^2 / n to the variance, S being the change per volt of the shift. On the cell before this work the sum came to 15.5 %. The largest shares were the master NND (8.5 %), the reference's NPB, NNA, NNB and NPA (6.4, 4.5, 4.1 and 3.4 %), the replica NPR and NNR (4.4 and 4.2 %) and the mirrors NPC, NPE and NPD (3.7, 3.2 and 2.9 %). The stage's own starve groups gave only 1.9 and 1.5 %.

## Attempts

Every figure below is from the schematic. The seed figures come from `cinchquad.ringspread.seed_frequencies` on the ring bench's deck (band code and vctrl held, 2.5 ps step, frequency read from 3.5 to 6 ns, both halves of the window within 0.05 %), seeds 1 to 16, under `cinchquad.corners.at_corner`, and the nominal figure from the same deck without a seed.

| Attempt | Group-shift estimate, tt | 16 seeds at tt, band 0, 0.45 V |
|---|---|---|
| before (commit f312fa0) | 15.5 % | not run here (the design review gives about 12 %) |
| 1: reference, degenerated mirrors, bias groups at 8 to 32 instances, stage starve 8 x nfin=48 | 5.54 % | not run |
| 1: as above with the bias groups of the table, stage starve 16 x nfin=24 | 3.88 % | nominal 5.117 GHz, mean 4.724 GHz, sigma 6.18 %, worst 4.082 GHz |
| 2: stage starve 32 x nfin=12, switches 4 x nfin=128 (commit 365bfad) | not run | nominal 5.117 GHz, mean 4.910 GHz, sigma 4.75 %, worst 4.391 GHz |

The first attempt ran on the working tree before commit 365bfad, which differs from it only in the stage.

### Why the seeds miss the estimate

The seeds of the first attempt spread more than the estimate and, more tellingly, their mean fell 7.7 % below the nominal part. We turned the mismatch on in one part of the ring at a time (6 seeds, tt, band 0, 0.45 V):

| Mismatch on | Mean | Sigma |
|---|---|---|
| bias only | 4.968 GHz | 2.10 % |
| stages only | 4.902 GHz | 5.08 % |
| stage starve groups only | 4.855 GHz | 1.71 % |
| stage switches only | 5.035 GHz | 2.04 % |
| stage latches only | 5.113 GHz | 0.25 % |

The stage's groups cost frequency whichever way they move. Shifting one stage's NMOS group alone gives:

| Shift, first attempt, tt, band 0, 0.45 V | Frequency |
|---|---|
| none | 5.117 GHz |
| stage 0's NMOS group +15 mV (stronger) | 4.733 GHz (-7.5 %) |
| stage 0's NMOS group -15 mV | 4.379 GHz (-14.4 %) |
| stage 0 +15 mV and stage 2 -15 mV | 4.873 GHz |
| every stage's NMOS group +15 mV | 5.427 GHz (+6.1 %) |
| every stage's NMOS group -15 mV | 4.642 GHz (-9.3 %) |

The replica sets one PMOS current for the whole ring, so a stage whose NMOS group is off is out of balance, and the stage after it then switches from levels that no longer sit where its own thresholds are. The loss grows with the square of the imbalance, so every seed loses frequency and the mean falls. A latch of nfin=256 leaves the relative loss where it was (-5.9 and -12.4 %), and one of nfin=48 stops the ring from oscillating cleanly. With 32 instances in each starve group the imbalance is half what it is with 4, and the second attempt's mean lies 4 % below nominal instead of 7.7 %.

## Results of the second attempt

Commit 365bfad on the branch, schematic, 16 seeds, each figure from one call as above at that corner.

| Corner, band, vctrl | Nominal | Mean | Sigma | Worst |
|---|---|---|---|---|
| tt, 0, 0.45 V | 5.117 GHz | 4.910 GHz | 4.75 % | 4.391 GHz (-14.2 %) |
| tt, 15, 0.20 V | 2.219 GHz | 2.165 GHz | 4.86 % | 1.934 GHz (-12.9 %) |
| ss_hot, 0, 0.45 V | 4.947 GHz | 4.876 GHz | 3.07 % | 4.564 GHz (-7.7 %) |
| ss_hot, 15, 0.20 V | 2.108 GHz | 2.085 GHz | 3.83 % | 1.917 GHz (-9.0 %) |
| ff_cold, 0, 0.45 V | 5.400 GHz | 4.954 GHz | 6.30 % | 4.152 GHz (-23.1 %) |
| ff_cold, 15, 0.20 V | 2.491 GHz | 2.383 GHz | 6.02 % | 2.073 GHz (-16.8 %) |

At ss_hot in band 15 the bench's 2.5 ns window failed for seed 7, which runs near 1.92 GHz and left only four rising edges in it. That row is from a 5 ns window (`window=5e-9`) for the nominal part and every seed. A sign-off call at band 15 and 0.20 V will fail there in the same way unless its window is longer.

Every seed reaches 4.0 GHz in band 0 at 0.45 V at all three corners, and every seed reaches down to 3.0 GHz in band 15 at 0.20 V. The plan's margin of 4 sigma is not there at ff_cold: 4.954 GHz less four times 6.30 % is 3.70 GHz.

The ring bench (`signoff sim signoff/cinch_quad.toml ring --corner C`, commit 365bfad, schematic) gives range_low, range_high and band_overlap of 2.2193 GHz, 5.1168 GHz and 92.76 % at tt, 2.1075 GHz, 4.9473 GHz and 89.11 % at ss_hot, and 2.4909 GHz, 5.3999 GHz and 94.82 % at ff_cold, all met. The supply bench was started at tt on the same commit and stopped before it finished.

The reference now follows the threshold, so the corners moved. In band 0 at 0.45 V, ss_hot went from 5.748 to 4.947 GHz and ff_cold from 5.036 to 5.400 GHz, and the slowest band at 0.20 V is 2.108 GHz at ss_hot against 2.578 GHz before.

## Passives

The reference's current goes as 1/R now instead of 1/R^2, and the vctrl and R7 currents were already 1/R, so the frequency should go about as 1/(R C) of the passives. The crossings of transistor and passive corners were not run on this cell.

## Open

- The IP's ring spreads by 8.7 to 17 % one sigma over 8 seeds, and the branch's by 3.1 to 6.3 % over 16, against the 4 % budget, and the stage's own balance sets most of it. More instances would halve the loss again at 64 per group, but each doubling costs run time. A stage that sets its own PMOS current from its own NMOS current, or starve devices shared by all four stages, would remove the imbalance instead. Neither was tried.
- In this model the repeated instances improve the match because every device carries 15 mV whatever its size. The reference's and the mirrors' resistors do not depend on that.
- Bias noise: the reference and the pbias mirrors changed (R1 is 1.234 kOhm, and the mirrors are degenerated), so the bias noise and the jitter will have moved. The noise and model benches were not run on this cell.
- Power was not measured. The branch currents are within 2 % of what they were, and the source resistors carry no current of their own.
- On the branch, not run to the end: the supply bench at tt. Not run: the supply bench at ss_hot and ff_cold, the crossings, and the second stable state (design review, R16). The supply TIE may have moved with the new reference.
- A design that removes the stage imbalance without eight times the devices is the next attempt, and it must keep a ring deck near its present cost.
