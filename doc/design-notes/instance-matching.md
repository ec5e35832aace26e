# Matching by instance count

Mismatch here is a threshold shift of 15 mV sigma on every device instance, whatever its fins. Area alone
therefore buys nothing, but the number of instances does: a group of N equal instances in parallel offsets by
15 mV / sqrt(N). Before this change the ring's starve groups were four instances of 96 fins each, so each
group offset by 7.5 mV, and those groups made about 90 % of the ring's quadrature and duty spread (design
review, R29). We rebuilt every group of the clock path whose offset moves the phases, the duty or the frequency
from many small instances at the same total fins. Area, current and capacitance stay as they were, and so does
every nominal figure, because each deck merges a group back into one device (below).

## Groups and their counts

The ring stage (cells/ring_stage.sch). The sensitivities are those of the review's one-sigma shifts at the
nominal part's 4.0 GHz point (tt: band 1 at 0.3293 V, ff_cold: band 0 at 0.3354 V), in degrees of spacing for
each mV of offset in one stage's group.

| Group | Before | Now | Sensitivity (tt, ff_cold) | One-sigma share over four stages, tt / ff_cold |
|---|---|---|---|---|
| PMOS starve (NP1 to NP4) | 4 x nfin=96 (7.5 mV) | 384 x nfin=1 (0.77 mV) | 0.33, 0.35 deg/mV | 0.63 / 1.12 deg |
| NMOS starve (NN1 to NN4) | 4 x nfin=96 (7.5 mV) | 384 x nfin=1 (0.77 mV) | 0.39, 0.70 deg/mV | 0.65 / 1.10 deg |
| each switch (NA1, NA2, NB1, NB2) | 1 x nfin=512 (15 mV) | 64 x nfin=8 (1.9 mV) | 0.04 to 0.05 deg/mV | 0.2 deg each |
| each latch device (NL1 to NL4) | 1 x nfin=128 (15 mV) | 16 x nfin=8 (3.75 mV) | 0.01 deg/mV | under 0.1 deg |

The shares in the last column scale the review's shares by the ratio of the offsets, so they are first-order
estimates. Summed, they give about 1.0 deg at tt and 1.6 deg at ff_cold, where the NMOS starve devices run at
only 24 mV of overdrive. The starve groups cannot be split further without more fins, and more fins would
leave more charge on vtop and vbot between edges, which costs supply rejection.

The replica bias (cells/replica_bias.sch) sets vnb and vpb for all four stages, so its offsets move the
frequency of every stage together, and through the balance of vnb and vpb the duty of every phase.
`benches/blocks/bias_groups.py --corner C` shifts one merged group at a time by 1 mV in an operating point of
the bias alone at vctrl 0.325 V and prints how far vnb and vpb move, and each group's one-sigma share at its
instance count. On af29107 (schematic):

| Group | Instances | vnb per mV (tt) | vpb per mV (tt) | vnb / vpb share, tt (mV) | vnb / vpb share, ss_hot (mV) |
|---|---|---|---|---|---|
| reference PMOS NPA | 128 x nfin=1 | +0.40 | -0.58 | 0.53 / 0.77 | 0.54 / 0.95 |
| reference PMOS NPB | 128 x nfin=1 | -0.85 | +1.16 | 1.12 / 1.54 | 1.10 / 1.77 |
| reference NMOS NNA | 128 x nfin=1 | -0.52 | +0.75 | 0.69 / 1.00 | 0.77 / 1.35 |
| reference NMOS NNB | 256 x nfin=4 | +0.51 | -0.70 | 0.48 / 0.66 | 0.53 / 0.85 |
| master NND | 512 x nfin=1 | -0.94 | +1.23 | 0.62 / 0.81 | 0.61 / 0.90 |
| NPC into the master | 360 x nfin=1 | +0.45 | -0.58 | 0.35 / 0.46 | 0.33 / 0.49 |
| vctrl path NPD, NPE, NNC | 256 x nfin=1 each | 0.14 to 0.22 | 0.18 to 0.29 | 0.13 to 0.21 / 0.17 to 0.27 | 0.13 to 0.19 / 0.19 to 0.28 |
| replica starve NPR, NNR | 384 x nfin=1 each | 0 | +1.00, -1.31 | 0 / 0.76, 1.00 | 0 / 0.76, 1.13 |
| replica OTA and reference amplifier | 48 to 256 instances a group | under 0.05 | under 0.09 | under 0.06 | under 0.16 |
| sum | | | | 1.70 / 2.65 | 1.72 / 3.12 |

ff_cold gives 1.63 and 2.39 mV. The reference and the master dominate and move vnb and vpb together, which
the loop retunes away, and the replica's own starve groups move vpb alone, which sets the balance of rise and
fall. An offset in the master moves vnb almost one for one, and vnb moves the ring's frequency by about 1.4 % a mV
at tt (seed 1 in a ring seed run on 334e8c6, before the reference and master were built of one-fin instances:
vnb -4.8 mV and vpb +5.9 mV against nominal, frequency -6.9 % at the mid point). At four instances a group the OTA's groups made a third of
vpb's spread at ss_hot, so they are split too.

The quadrature buffers' first two stages were only 2 / 2 and 3 / 6 fins, so splitting them alone gained little.
They are now 16 / 16 and 24 / 48 instances of one fin, with the duty legs and the driver split the same way and
the trims resized to keep their ranges, and the tap buffer's first stage matches so that every ring node keeps
one load (the design note on the quadrature buffer).

Every group's count and the sensitivity behind it is written beside it in its schematic. xschem's instance
arrays keep the schematics short: `name=NP1[95:0] nfin=1` netlists as 96 devices NP1[95] to NP1[0], which
ngspice takes as they are.

## Mismatch decks on merged groups

A deck that kept every instance would now carry 9,249 devices for the ring and its bias, and a ring run that
takes 12 s merged took 2.8 minutes even on cells with only 16 instances a group. Every deck therefore runs on copies of its
cell netlists in which each group of parallel devices (the same nodes, model and length) is one device of the
group's summed fins (cinchquad/parallel.py). BSIM-CMG scales every current and charge with nfin, so without
mismatch the merged device is exactly the group. With mismatch the merged device draws its threshold shift
at `mismatch_sigma*agauss(0,1,1)/sqrt(N)`, the exact spread of the mean of N independent shifts. What this
leaves out is second order: each instance's current bends with its own shift, so N instances with independent
shifts carry on average a little less or more than one device at their mean shift. That term is much the same
on every part, so it moves the mean of a figure over seeds more than its spread. A noise analysis merges too,
because BSIM-CMG's noise scales with nfin as its currents do (16 devices of one fin and one of 16 fins gave the
same output noise to seven digits in a .noise by hand). A deck with an @ device probe keeps every device, and
setting CINCHQUAD_EVERY_INSTANCE=1 keeps every device in every deck.

We compared the two ways with `benches/merge_check.py`, which runs the ring seed bench
on 16 seeds at tt and ff_cold both merged and with every instance. Every instance of the IP's own cells would
take over a hundred times the merged deck's time, so both ways run on a copy of the cells in which every group
of more than 16 instances is regrouped into 16 of the same total fins (431 device lines in the three ring
cells). Each instance there still carries 15 mV, so each group's mean offset is larger than in the IP, and the
ring's response is less linear, which makes agreement harder, not easier.

### Independent draws, 16 seeds

`make merge-check` (benches/merge_check.py) on 5b4d81d, schematic, 16 seeds at tt and ff_cold. The regrouped
cells carry the clamps of that commit but the replica bias's amplifier groups at four instances, as before
af29107. One sigma over the seeds, frequency as a share of the nominal part's:

| Corner | Point | Frequency sigma, merged / every instance | Sampling error | Mean, merged less every instance | Pair delay sigma, merged / every instance |
|---|---|---|---|---|---|
| tt | band 15, 0.20 V | 8.60 / 12.47 % | 2.77 | -2.70 % | 0.75 to 1.00 / 0.50 to 0.69 deg |
| tt | mid band, 0.325 V | 6.53 / 11.47 % | 2.41 | -3.66 % | 0.91 to 1.17 / 0.61 to 0.91 deg |
| tt | band 0, 0.45 V | 4.67 / 9.76 % | 1.98 | -3.60 % | 0.89 to 1.13 / 0.60 to 0.90 deg |
| ff_cold | band 15, 0.20 V | 11.06 / 16.33 % | 3.60 | -4.90 % | 0.81 to 1.13 / 0.59 to 0.79 deg |
| ff_cold | mid band, 0.325 V | 5.46 / 16.51 % (14 seeds) | 3.41 | -9.29 % | 1.06 to 1.28 / 0.60 to 1.12 deg |
| ff_cold | band 0, 0.45 V | 4.88 / 13.28 % (13 seeds) | 2.89 | -8.40 % | 0.92 to 1.29 / 0.54 to 0.98 deg |

The sampling error is the one-sigma error of the difference of the two sigmas. The nominal part gave the same
figures both ways (within 0.006 %). At ff_cold two part-points failed their mode merged and three with every
instance, so those seeds drop out of the mid and fast rows. The two ways do not agree within sampling error:
merged decks give half to a third of the frequency spread and 1.1 to 1.9 times the pair-delay spread, and every
instance runs 2.7 to 9.3 % faster on average. The draws of one seed are the same at every corner, so tt and
ff_cold are not independent samples. Two parts dominate the every-instance spread at tt's fast point (seed 14 at
-27 % and seed 9 at +13 % against nominal).

### The same draws

To tell the merging apart from the sampling, `benches/merge_check.py --same-draws SEED` runs one part both ways
with the same shifts. Every instance gets an explicit shift from numpy's generator seeded with SEED, and the
merged deck takes each group at the mean of its instances' shifts, so the merging is the only difference. The
point is band 0 at 0.45 V, read as the ring seed bench reads a mode. On the regrouped cells of af29107 (551
device lines, the amplifiers' groups now split too, ring nodes loaded by the 2 / 2-fin inverter), schematic:

| Corner | Part | Every instance | Merged | Merged against every instance | Pair delays apart by at most |
|---|---|---|---|---|---|
| tt | 101 | 5.3578 GHz | 5.2761 GHz | -1.52 % | 0.197 deg |
| tt | 102 | 4.9555 GHz | 4.8490 GHz | -2.15 % | 0.135 deg |
| tt | 103 | 5.2910 GHz | 5.2601 GHz | -0.58 % | 0.106 deg |
| tt | 104 | 4.6218 GHz | 4.4500 GHz | -3.72 % | 0.241 deg |
| tt | 105 | 5.3071 GHz | 5.1865 GHz | -2.27 % | 0.212 deg |
| tt | 106 | 4.7707 GHz | 4.7043 GHz | -1.39 % | 0.091 deg |
| tt | 107 | 5.7411 GHz | 5.6902 GHz | -0.89 % | 0.096 deg |
| tt | 108 | 4.6323 GHz | 4.5380 GHz | -2.04 % | 0.133 deg |
| ff_cold | 101 | 4.9794 GHz | 4.8689 GHz | -2.22 % | 0.215 deg |
| ff_cold | 102 | 4.4166 GHz | 4.2716 GHz | -3.28 % | 0.218 deg |
| ff_cold | 103 | 4.7549 GHz | 4.7674 GHz | +0.26 % | 0.197 deg |
| ff_cold | 104 | 4.1174 GHz | 3.8908 GHz | -5.50 % | 0.293 deg |

The pair delays spread by 0.5 to 1.3 deg one sigma over parts, and the merging moves them by at most 0.29 deg. The
frequency comes out 1.8 % lower merged on average at tt, and more on the parts that already run slow, because
each instance's current bends with its own 15 mV, which the group's mean leaves out. Over the eight parts at tt
the frequency spreads by 7.36 % with every instance and 7.83 % merged (four parts at ff_cold: 8.29 and 9.96 %),
so merged decks do not understate the spread of these parts; they overstate it a little.

A single group's current agrees both ways too. 200 groups of 16 nmos_lvt instances of 24 fins at 0.323 V gate
and 0.2 V drain (tt, operating points run by hand) spread by 5.86 % with every instance and 6.11 % merged, with
means 0.6 % apart, and the replica bias alone over 30 seeds of the regrouped cells gave vnb 6.00 and 5.55 mV and
vpb 9.96 and 8.78 mV one sigma. So the merging holds each part's pair delays, and its frequency to a few percent,
the merged part running slower. The disagreement over 16 independent seeds is then most likely sampling, with
two outlying parts in the every-instance sample, but the independent comparison itself did not agree within its
sampling error, and one on more seeds (about 8 CPU-minutes a part with every instance) has not been run. CI's
seed benches and the spreads below run on merged decks, whose agreement is shown part by part on 12 parts but not
over an independent sample (pending merged_mismatch_decks).

## Results over seeds

The ring half of `make seeds` at 50 seeds on c60c7d7 (`benches/seeds_sweep.py --seeds 50 --workers 3 --bench
ring_seeds --corner C`, the three corners side by side, schematic, merged decks). Each part is released from
power-down at each point and read over 32 cycles once its bias has settled (the design note on the seed
benches), with each ring node loaded by the buffers' 16 / 16 first stage:

| Corner | part-points out of mode | worst period spread | worst pair move | frequency sigma, slow / mid / fast point | mean against nominal, slow / mid / fast | pair delay sigma at mid |
|---|---|---|---|---|---|---|
| tt | 0 of 150 | 0.121 % | 0.078 deg | 3.21 / 2.63 / 2.09 % | +0.22 / -0.13 / -0.91 % | 0.41 deg |
| ss_hot | 0 of 150 | 0.072 % | 0.105 deg | 2.18 / 1.84 / 1.46 % | +0.18 / +0.16 / +0.03 % | 0.37 deg |
| ff_cold | 1 of 150 | 1.162 % | 2.779 deg | 4.14 / 3.72 / 3.02 % | +0.17 / -2.45 / -2.94 % | 0.52 deg |

Before the matching, 8, 6 and 19 of 50 parts failed at some point (b2ab277), and the fast point spread by 12.2,
8.9 and 14.2 % (8c9e144). The one failure left is seed 20 at ff_cold's fast point (5.226 GHz), which beats: ph0's
period spreads by 1.16 % and pair 0's delay moves by 2.8 deg over the 32 cycles, against limits of 1 % and
2 deg. CI's eight seeds do not include it. The same run on af29107, whose ring benches still loaded each node
with the old 2 / 2-fin inverter, gave the same counts with seed 4 as the failing part at that point (period
spread 1.27 %, pair move 3.0 deg) and seed 20 within its limits, so the fast point at ff_cold is the least
damped in the ring and the part that fails there depends on a few percent of load. Every seed reaches 3.0 and
4.0 GHz inside the window (slowest fast end 4.709 GHz at ff_cold, fastest slow end 1.836 GHz at ss_hot). The
frequency spread is inside the plan's 4 % budget except at ff_cold's slow point (4.14 %), and the same-draw
comparison above says merged decks read the spread of a part's frequency to a few percent.

The quadrature half at 16 seeds on 3d61643 (`benches/seeds_sweep.py --seeds 16 --workers 2 --bench
quadrature_seeds --corner C`, schematic, merged decks), one sigma over the seeds and the four spacings or duties,
and the worst spacing's distance from 90 deg:

| Corner | Target | Spacing (deg): total, ring, buffers | Duty (%): total, ring, buffers | worst spacing |
|---|---|---|---|---|
| tt | 3.0 GHz | 1.61, 0.69, 1.19 | 0.67, 0.50, 0.28 | 4.24 deg |
| tt | 4.0 GHz | 1.88, 0.78, 1.41 | 1.15, 0.94, 0.35 | 4.95 deg |
| ss_hot | 3.0 GHz | 1.52, 0.55, 1.25 | 0.51, 0.33, 0.30 | 4.17 deg |
| ss_hot | 4.0 GHz | 1.75, 0.58, 1.47 | 0.66, 0.46, 0.35 | 4.80 deg |
| ff_cold | 3.0 GHz | 1.79, 0.95, 1.14 | 0.89, 0.76, 0.28 | 4.49 deg |
| ff_cold | 4.0 GHz | 2.23, 1.28, 1.33 | 2.06, 1.93, 0.35 | 5.71 deg |

Every seed reached both targets at every corner, and none failed. Before the matching, 8 seeds gave 7.7 to 18.0
deg of spacing and 4.8 to 10.0 % of duty one sigma (3da80e9, the design note on the quadrature spread over
seeds). The ring's spacing share is now inside the 1.5 deg aim at every corner and target, with ff_cold at
4.0 GHz the largest at 1.28 deg, where the first-order estimate above gave 1.6. Its duty share is inside 1.5 %
except at ff_cold and 4.0 GHz (1.93 %), where the NMOS starve devices run at the least overdrive. The buffers'
shares are 1.14 to 1.47 deg and 0.28 to 0.35 %, inside the aim at every corner. The tt, ss_hot and ff_cold runs
were made one after another on the same commit, tt with two ngspice runs at once and the others with three. The
50-seed quadrature half was not run, because the CI run and the comparison above took the machine.

The quadrature half at 50 seeds on 32f9942 (`benches/seeds_sweep.py --seeds 50 --workers 2 --bench
quadrature_seeds --corner C`, the three corners side by side in a clone, schematic, merged decks). These cells
still carry the quadrature buffer of before the trims were resized, so the buffers' share below is that of the
16 / 16 and 24 / 48 instance stages with the capacitor trim on the first stage's output:

| Corner | Target | Spacing (deg): total, ring, buffers | Duty (%): total mean, total, ring, buffers | worst spacing |
|---|---|---|---|---|
| tt | 3.0 GHz | 1.613, 0.787, 1.156 | -0.13, 0.803, 0.581, 0.353 | 4.24 deg (seed 12) |
| tt | 4.0 GHz | 1.899, 0.922, 1.353 | +0.02, 1.437, 1.159, 0.448 | 4.95 deg (seed 12) |
| ss_hot | 3.0 GHz | 1.452, 0.564, 1.198 | +0.81, 0.593, 0.375, 0.365 | 4.17 deg (seed 12) |
| ss_hot | 4.0 GHz | 1.657, 0.602, 1.396 | +1.17, 0.752, 0.505, 0.424 | 4.80 deg (seed 12) |
| ff_cold | 3.0 GHz | 1.902, 1.123, 1.152 | -0.83, 1.081, 0.889, 0.354 | 4.49 deg (seed 12) |
| ff_cold | 4.0 GHz | 2.222, 1.333, 1.327 | -0.84, 2.268, 2.060, 0.438 | 5.71 deg (seed 12) |

Every one of the 50 seeds reached both targets at every corner, and none failed or came out off target. A
part's own ngspice runs took 5.0 minutes on average at tt. The 50 seeds give nearly the 16-seed figures above,
the largest changes being the ring's spacing share at tt (0.69 and 0.78 deg at 16 seeds, 0.79 and 0.92 at 50)
and the duty at tt and 4.0 GHz (1.15 % at 16 seeds, 1.44 % at 50). The ring's duty at ff_cold and 4.0 GHz is
still over the plan's 1.5 %, and the spacing spreads 1.45 to 2.22 deg one sigma against the plan's 1.5. The
trims are sized against 4 sigma of these figures (the design note on the quadrature buffer).

## Restart through power-down

The nominal circuit is as it was, so the nominal ring at ff_cold still has its stable common-mode state. Every
restart now passes through 64 reference cycles of power-down with the ring's nodes clamped to vss, which brings
the ring back from that state (the design note on the ring's latched state, Restart through power-down).
