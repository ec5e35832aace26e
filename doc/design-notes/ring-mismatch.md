# Ring frequency under mismatch

The plan allows the ring 4 % one sigma of frequency spread at a fixed band and vctrl, with 15 mV of threshold mismatch on every device. The ring in the IP spreads by about 12 % (design review, R11), and the seed bench confirms it (below). Two earlier attempts on another branch, which is no longer kept, brought it to 3.1 to 6.3 %, but with 732 transistors in the ring, which ran every ring deck 3.8 times slower. The third attempt shares the starve sources between the four stages and rebuilds the bias around resistor-defined currents. It reaches 3.5 to 5.1 % at the fast end, and about 1.3 times the IP's deck time, but it breaks the ring's supply rejection and keeps the second stable state, so it is not ready to replace the IP's ring. Its cells are not in the IP. They stay in the repository's history as commit bf83dbf, merged without its changes, so `git show bf83dbf:cells/replica_bias.sch` gives them back. The sections below give its figures first and then the history.

## Third attempt

### Design

In the IP every stage has its own PMOS and NMOS starve group, and a stage whose two groups differ slows the whole ring (see "Why the seeds miss the estimate" below). Here vtop and vbot are ports of the stage, and the ring joins them across the four stages, so one PMOS source of 16 devices and one NMOS source of 16 devices feed the whole ring. A per-stage imbalance can no longer arise, and the only imbalance left is between the two sources as a whole.

This changes how the ring works. vtop and vbot now carry the capacitance of all four stages and stay within about 7 mV of their mean while the ring runs, so the stages behave as inverters on a supply of vtop - vbot that the starve current sets. The outputs swing between vbot and vtop (0.17 to 0.48 V at tt, band 0, 0.45 V) instead of rail to rail, and the frequency follows I / (C (vtop - vbot)). With the IP's starve sizes the ring ran at 14.4 GHz, so the starve groups came down from 4 x nfin=96 to 4 x nfin=9 a stage.

| Part | IP (3c71c20) | Third attempt (bf83dbf) |
|---|---|---|
| stage starve groups | 4 x nfin=96 a stage, each stage on its own vtop and vbot | 4 x nfin=9 a stage, vtop and vbot shared by the four stages |
| stage switches | nfin=512 | 2 x nfin=256 |
| reference | constant-gm, NNA 4 x nfin=32 against NNB 4 x nfin=256, R1 312.5 Ohm | I = Vgs(NNA)/R1, NNA 8 x nfin=16, R1 1.234 kOhm, NNB and R8 removed |
| reference amplifier | 4 instances a group | 8 instances a group (pair 8 x nfin=24, mirror 8 x nfin=6, tail 8 x nfin=8) |
| pbias and pc mirrors | no degeneration, 4 instances a group | about 0.1 V on a source resistor for each group (RA, RB, RC, RD, RE, RT, RU), NPB, NPC, NPD and NPE at 8 instances |
| master NND | 4 x nfin=128 | 32 x nfin=6 |
| replica NPR and NNR | 4 x nfin=96 | 16 x nfin=9 |
| replica OTA | 4 instances a group | 1 instance a group, same total fins |
| transistors in the ring, band banks included | 184 | 273 |

The master and the starve groups run at about three times the IP's current density, which keeps their gm/Id low, so a threshold offset on the master moves the ring current less. The degenerated mirrors take their ratio from resistors, which carry no mismatch. The port lists of the ring, the replica bias and the band bank are unchanged. The stage has two ports more (vtop and vbot).

### Results

Every figure is from the schematic at commit bf83dbf, each bench run with `signoff sim signoff/cinch_quad.toml BENCH --corner C`.

| Ring bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| range_low (f_low) | 2.2268 GHz | 1.9197 GHz | 2.6269 GHz |
| range_high (f_high) | 5.1511 GHz | 4.5194 GHz | 5.8218 GHz |
| band_overlap | 89.14 % | 83.67 % | 92.56 % |
| start_order_ok | 1 | 1 | 1 |

| Seed bench, 8 seeds | tt | ss_hot | ff_cold |
|---|---|---|---|
| fast end: nominal, sigma, worst | 5.1511 GHz, 4.025 %, -8.78 % | 4.5194 GHz, 3.513 %, -7.96 % | 5.8218 GHz, 5.147 %, -12.26 % |
| fast_end_min_ghz (at least 4.0) | 4.6988 | 4.1597 | 5.1082 |
| slow end: nominal, sigma, worst | 2.2268 GHz, 6.145 %, -12.94 % | 1.9197 GHz, 5.306 %, -11.54 % | 2.6269 GHz, 8.075 %, -18.71 % |
| slow_end_max_ghz (at most 3.0) | 2.2911 | 2.0066 | 2.7250 |

Every seed reaches 4.0 GHz in band 0 at 0.45 V and 3.0 GHz in band 15 at 0.20 V at all three corners. The spread at the fast end meets 4 % at ss_hot, misses it at tt by 0.03 % and misses it at ff_cold (5.15 %), where the stages spread most. With eight seeds a sigma is only known to about plus or minus 27 %, so the tt figure is at the budget rather than under it. Every seed still runs slower on average than the nominal part (mean 3.9 % low at tt), which says that some imbalance remains.

The supply bench at tt gives tie_added_pp_ps = 11.559 ps against the row's 6 ps (the IP gave 1.774 ps), with ring_supply_sensitivity 0.477. The same run gives ring_power_mw 3.190 mW, against the 4.49 mW that the project README gives for the IP from its own CI run, so the ring and bias draw less than before. The supply row is therefore missed, and this is what keeps the attempt out of the IP.

Kvco, as the ring bench's least-squares slope over 0.20 to 0.45 V at tt, is about a fifth lower than the IP's, and it falls from band 0 to band 15 by about the same ratio (1.59 against 1.53), so the pump's scaling by band still fits its shape but the loop's bandwidth will drop with it.

| Near | IP (3c71c20) | Third attempt (bf83dbf) |
|---|---|---|
| 4 GHz | band 1, middle 3.985 GHz, 6.85 GHz/V | band 2, middle 3.952 GHz, 5.42 GHz/V |
| 3 GHz | band 10, middle 3.033 GHz, 5.23 GHz/V | band 10, middle 2.993 GHz, 4.19 GHz/V |
| band 0 and band 15 | 7.09 and 4.63 GHz/V | 5.84 and 3.67 GHz/V |

The IP's figures come from the same bench at tt on commit 3c71c20 (range_low 2.2516 GHz, range_high 5.2351 GHz, band_overlap 92.94 %).

### Split of the spread

The group-shift estimate (every device of one group shifted by 15 mV, as under "How the spread was split" below, at tt, band 0, 0.45 V, on scratch copies of the netlists that were not committed) was taken one step before bf83dbf, with the reference amplifier, NPD and NPE still at 4 instances and the replica OTA at 2. It comes to 3.66 %. The largest shares are the master NND (1.51 %), the replica NPR and NNR (1.15 and 0.91 %), NPB (0.99 %), NPE (0.89 %), the reference amplifier's pair and mirror (0.7 to 0.8 % each), NPC and NPD (0.78 and 0.77 %) and the ring's own starve groups (0.75 % each). The stage switches give 0.4 to 0.6 % a group. bf83dbf then took the amplifier, NPD and NPE to 8 instances and the OTA to one.

Turning the mismatch on in one part at a time (8 seeds, band 0, 0.45 V, scratch netlists) gives:

| Mismatch on | Netlist | Mean against nominal | Sigma |
|---|---|---|---|
| bias only, tt | one step before bf83dbf | -1.5 % | 5.53 % |
| stages only, tt | one step before bf83dbf | -3.8 % | 1.35 % |
| bias only, ff_cold | bf83dbf | -0.9 % | 4.19 % |
| stages only, ff_cold | bf83dbf | -4.8 % | 3.18 % |

The bias alone at tt spread more than its group-shift estimate (about 3.3 %). Split further, the reference with its amplifier gave 2.77 %, the master path (NPC, NPD, NPE, NNC, NND) 3.20 % and the replica with its OTA 1.46 %, each about 1.4 times its estimate, which eight seeds can give by chance but may also hide a term that the group shifts miss.

On the way there, with the stage switches still single, the stage alone gave 3.5 % at tt with a mean 6 % low, and of that the switches alone gave 3.8 % (mean 5.6 % low), the shared starve groups alone 1.4 % (no mean loss) and the latches 0.4 %. Sharing the starve sources therefore removes the starve imbalance, as intended, but the smaller swing leaves the switches only about a threshold of gate drive above vbot, so their offsets now slow a stage. Two instances a switch halved that loss at tt, and at ff_cold the stage is still as large a part as the bias.

### Deck time

One ring bench deck (band 0, 0.45 V, tt, 6 ns at 2.5 ps, as the ring bench writes it) was run four times for each design, two at a time side by side on this machine, on the netlists of 3c71c20 and bf83dbf. The IP's deck took 7.35 to 8.59 s (median 8.30 s) and the third attempt's 9.36 to 11.72 s (median 10.68 s), a ratio of 1.29 on the medians. The machine was shared, so single runs scattered by about 15 %. On the way, the shared starve sources alone with the IP's bias ran at 0.98 times the IP's deck time in one side-by-side pair, because the stiff starve nodes are easier on the step control, and the switches in two instances and the extra bias instances cost the rest. The ring has 273 transistors with its band banks against 184 in the IP and 732 on the earlier branch.

### Supply rejection

The IP's ring cancels its supply term at 100 MHz with R7, the lag of pbias and pc (C4, C5) and the split of C1 and C3 (the design note on ring supply rejection). That balance was set for a ring whose stages charge vtop and vbot to the rails between edges, and it does not hold for the shared-source ring. A static check (band 2, vctrl 0.332 V, tt, vdd 0.700 and 0.707 V, ring bench deck, scratch netlists) gives a fractional frequency change per fractional supply change of 0.015 for the IP, 0.56 for bf83dbf and 0.26 for bf83dbf with R7 removed (at 3.44 GHz instead of 4.00 GHz). With R7 removed and NPC taken to 8 x nfin=59 on 108 Ohm to make up its current, the figure is 0.30 at 3.95 GHz. R7 is therefore about half of the supply term, and the other half comes from the starve sources' output conductance and the rest of the bias. A next attempt has to find a new cancellation for the shared-source ring and then size C1 to C5 again for its much smaller gate load on vpb and vnb.

### Second stable state

The ring bench's deck at ff_cold, band 6, 0.322 V, without its initial condition, solves to a balanced operating point (every node at 0.339 V) and oscillates from it (3.834 GHz, eight phases in order). The IP's cells do the same in that deck (0.345 V, 3.170 GHz), so this deck does not reach the latched state of the design review (R16). Started from that state instead (even nodes 0.487 V, odd nodes 0.180 V, as an initial condition), the third attempt stays latched (0.461 and 0.198 V after 6 ns) just as the IP does. The state is a common-mode one, in which ph0 and ph4 are both high, and four inverting stages hold it. In a scratch copy with the latch at nfin=256 instead of 128 the ring leaves that state and runs in order at 3.130 GHz, 18 % slower, so a stronger latch with a larger starve current is one way out. It was not taken further.

### Not run

The quadrature, power, loop, model, noise and crossing benches were not run on this cell, nor the supply bench at ss_hot and ff_cold. The model bench cannot run as it stands, because the noise estimate builds its own decks with the stage's old port list (eight ports).

## The ring in the IP

The seed bench (`signoff sim signoff/cinch_quad.toml ring_seeds --corner C`, 8 seeds, schematic, on the ring as it stands since b071d3a) gives:

| Corner | Band 15 at 0.20 V: nominal, sigma, highest | Band 0 at 0.45 V: nominal, sigma, lowest |
|---|---|---|
| tt | 2.252 GHz, 17.0 %, 2.726 GHz | 5.235 GHz, 11.5 %, 3.588 GHz |
| ss_hot | 2.578 GHz, 11.7 %, 2.986 GHz | 5.748 GHz, 8.7 %, 4.683 GHz |
| ff_cold | no value | no value |

At tt seeds 1 and 8 cannot reach 4.0 GHz in any band (3.891 and 3.588 GHz at the top of band 0). At ff_cold the run stopped on seed 8 in band 15 at 0.20 V: the ring ran at 1.40 GHz for about 12 ns and then jumped to 1.70 GHz, so even a 10 ns wait did not settle it. A jump of 20 % with no change of input is a second mode of the mismatched ring. It belongs with the ring's second stable state (design review, R16) and was not looked into further.

## What was tried on the earlier branch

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

- The third attempt meets the range ends over 8 seeds at tt, ss_hot and ff_cold, and the 4 % spread only at ss_hot (3.51 %). It is at the budget at tt (4.03 %) and over it at ff_cold (5.15 %). The stage switches, which now run near threshold, and the master NND are the largest parts left.
- Its supply TIE at tt is 11.6 ps against a row of 6 ps, because R7 and the lag capacitors were balanced for the IP's stages. This must be solved before the shared starve sources can go into the IP.
- The common-mode latched state (design review, R16) remains. A latch of nfin=256 removed it in one scratch run, at 18 % less frequency.
- The noise estimate builds ring decks with the stage's old port list and must follow the new one before the model bench can run on this cell.
- ss_hot is now the slow corner (4.52 GHz at the top of band 0 against 5.15 at tt), because Vgs/R falls with temperature, and only bands 0 to 3 reach 4.0 GHz there. The loop, model and seed loop benches, which depend on the band search, were not run.
- The outputs swing between vbot and vtop (about 0.32 V at tt) instead of rail to rail. The quadrature and power benches, which see the buffers that this swing drives, were not run.
- In this model the repeated instances improve the match because every device carries 15 mV whatever its size. The reference's and the mirrors' resistors do not depend on that.
