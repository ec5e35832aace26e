# Ring common-mode latched state

The ring is four pseudo-differential stages crossed at the wrap, so along the single-ended path ph0, ph1, ..., ph7 and back to ph0 it is a loop of eight inverters. Such a loop has two latched states besides oscillation: the even nodes high and the odd nodes low, or the reverse. In both states each pair (ph0 and ph4, ph1 and ph5, ...) sits at one level, and the cross-coupled latch in each stage acts only on the difference between its two outputs, so it does nothing to pull the pair apart. Whether the state is stable depends on how strong the latches are against the inverters. At tt an earlier ring left such states within 5 ns (the design note on the ring start in simulation), but the present nominal ring stays in them at every point run here at tt, ss_hot and ff_cold, and under mismatch some parts reach it from an ordinary start (the design notes on the seed benches and on the ring under mismatch, design review R16).

A small detector and kicker on ph0, ph4 and ph1 (cell ring_kick, one per ring) takes the nominal ring out of both states at tt, ss_hot and ff_cold. It is off in normal running and slows the ring by 0.07 to 0.18 %. It does not free every mismatched part (seed 6 at ff_cold stays latched, see the results under mismatch), and it breaks the ring's power-down (below), so it is not in the IP. The cell and its wiring are in commit 8b0f953 and were taken out again after the power-down run. The requirement that the ring has no stable state but oscillation is not met. Smaller switches meet it for every part tried but one (see The switches sized against the latch), at a cost in supply rejection and run time that kept them out of the IP.

## Detector and kicker

| Port | Direction | Use |
|---|---|---|
| ph0, ph4 | in (ph0 also out) | the pair that the detector watches. ph0 is kicked when both rest high |
| ph1 | out | kicked when ph0 and ph4 rest low |
| vdd, vss | supply | |

In wanted running ph0 and ph4 are complementary and swing rail to rail, and they are both high or both low only for a moment at each crossing. In the latched states they sit together near 0.46 to 0.49 V or near 0.16 to 0.18 V.

| Group | Devices | Why |
|---|---|---|
| NAND of ph0 and ph4 (nd) | NMOS nfin=2 in series, PMOS nfin=1 in parallel | skewed so that nd falls with both inputs at 0.45 V, while one low input holds it at vdd |
| NOR of ph0 and ph4 (nr) | PMOS nfin=2 in series, NMOS nfin=1 in parallel | the dual, nr rises when both inputs are low |
| filters (fa, fb) | 100 kOhm and 10 fF on each, about 1 ns | the short pulses at the crossings move fa and fb by a few mV |
| inverter (ka) | nfin=1 | ka rises when fa falls |
| kicks | NMOS nfin=32 from ph0 to vss (NKA, gate ka) and from ph1 to vss (NKB, gate fb) | pull a high node down until the stage latches take over |

When the ring rests with ph0 and ph4 high, nd falls, fa follows within about a nanosecond, ka rises and NKA pulls ph0 down. Once ph0 is low enough for stage 0 to see ph0 and ph4 apart, the stage latches regenerate, the ring runs, and nd returns to vdd. fa recharges through its 100 kOhm and the kick turns off again. When the ring rests with ph0 and ph4 low, ph1 and ph5 are high, and NKB pulls ph1 down through nr and fb in the same way. Both kicks are NMOS because the kick must sink about as much as a stage sources in the latched state, and a PMOS of the same strength would need several times the fins.

## The escape testbench

`make ring-escape` runs benches/blocks/ring_escape.py at tt, ss_hot and ff_cold. For bands 0, 6 and 15 at vctrl 0.20, 0.322 and 0.45 V it starts the ring in each latched state and checks that it leaves.

1. A 3 ns run from the even nodes at one rail and the odd at the other, without a kick, gives the latched levels. The ring is symmetric, so each pair stays alike and the run ends on the latched levels whether they are stable or not. The kicker is replaced by an empty cell in this run, because it would already leave the state there. An operating point with the same nodes as a nodeset converged to the balanced point (every node at 0.345 V at ff_cold, band 6, 0.322 V), so it was not used.
2. A 10 ns run starts with the eight nodes at those levels by .ic and fa at vdd and fb at vss (the kicker off, as in normal running), with 0.3 fC into ph0 at 50 ps as in the ring's other decks.
3. The ring has escaped if ph0 swings at least 0.1 V over the run's second half, gives nine rising edges or more (eight periods), and the eight phases run in order over its last four periods (the ring bench's start_window and start_order_ok).

The script exits 1 if any point stays latched. `--seed N` puts that seed's mismatch on every device, and `--point band:vctrl` runs chosen points.

## Results

Every figure here is from the schematic.

### The present cell

`benches/blocks/ring_escape.py --corner ff_cold` on commit bbc6954. Every one of the 18 points stayed latched, both polarities at every band and vctrl, with ph0 swinging under 11 uV over the second half of the run. The two polarities mirror each other, and the levels hardly depend on the band:

| vctrl | high nodes | low nodes |
|---|---|---|
| 0.20 V | 0.487 to 0.489 V | 0.179 to 0.181 V |
| 0.322 V | 0.488 to 0.490 V | 0.177 to 0.178 V |
| 0.45 V | 0.494 to 0.496 V | 0.169 V |

The same script on the present cells (27b0112, schematic: the ring with its pd clamps and pd low, vctrl from the deck's source, each node loaded by the first inverter of the IP's buffers, 10 ns from the latched levels with the 0.3 fC kick) ran at tt, ss_hot and ff_cold, and every one of the 18 points stayed latched at each corner:

| Corner | Points latched | High nodes | Low nodes | ph0's largest swing over the run's second half |
|---|---|---|---|---|
| tt | 18 of 18 | 0.472 to 0.481 V | 0.160 to 0.177 V | 0.6 uV |
| ss_hot | 18 of 18 | 0.453 to 0.463 V | 0.155 to 0.172 V | 10.0 uV |
| ff_cold | 18 of 18 | 0.487 to 0.496 V | 0.169 to 0.181 V | 11.2 uV |

So the nominal ring's latched state is stable at all three corners.

### Attempt 1: kicks of 4 fins on ph0 (commit fb67f63)

The first cell had the same detector, with an NMOS of 4 fins pulling ph0 down when both nodes rest high and a PMOS of 4 fins (through a second inverter) pulling ph0 up when both rest low. Runs of `benches/blocks/ring_escape.py --corner C`, with the retry of 3996d42:

| Corner | Escaped | ph0 and ph4 more than 0.35 V apart after |
|---|---|---|
| ff_cold | 18 of 18 | 0.67 to 0.90 ns |
| ss_hot | 0 of 18 | |
| tt | 9 of the 10 points run | 1.00 to 1.38 ns |

At ss_hot the kicker fired at every point, but at band 6 and 0.322 V it only moved ph0 from 0.457 to 0.409 V, and the state held there. The tt run was stopped after ten points once ss_hot had failed. Band 0 at 0.45 V with the even nodes low stayed latched there (read from the saved waveforms). Its frequency was 0.03 to 0.09 % under the present cell's at tt and ff_cold in the grid of the table below, and its nodes showed the kick off in normal running.

### Attempt 2: kicks of 8 fins on ph0 and ph4 (not committed)

To pull the pair apart from both sides, ph0 got an NMOS and a PMOS of 8 fins as before, and ph4 a PMOS gated by fa and an NMOS gated by fb. `ring_escape.py --corner ss_hot --point 6:0.322 0:0.45` left none of the four states. After 10 ns at band 6 and 0.322 V, ph0 sat at 0.391 V and ph4 at 0.444 V with the even nodes high, and at 0.175 and 0.156 V with them low. The state holds until stage 0 sees ph0 well below its switching point, so the kick must sink about as much as the stage drives into ph0. A PMOS kick would need several times the fins of an NMOS, which led to attempt 3.

### Attempt 3: NMOS kicks of 32 fins on ph0 and ph1 (commit c27c1b8, notes beside the devices in afa982a)

Runs of `benches/blocks/ring_escape.py --corner C`, in which every point started from its latched levels:

| Corner | Escaped | ph0 and ph4 more than 0.35 V apart after | fewest rising edges of ph0 in 10 ns | latched levels, high and low |
|---|---|---|---|---|
| tt | 18 of 18 | 0.79 to 1.28 ns | 15 | 0.472 to 0.481 V, 0.160 to 0.177 V |
| ss_hot | 18 of 18 | 1.41 to 1.90 ns | 16 | 0.453 to 0.463 V, 0.155 to 0.172 V |
| ff_cold | 18 of 18 | 0.54 to 0.93 ns | 15 | 0.487 to 0.496 V, 0.169 to 0.181 V |

Every level run ended in its latched state, so every escape run started from the state's own levels. The slowest parting was at ss_hot, band 15, 0.45 V, with the even nodes low (1.90 ns).

Frequency against the present cell (blocks.ring_frequency, the ring bench's settled run, one point a run, by hand under cinchquad.corners.at_corner, the present cell on bbc6954):

| Band | vctrl | tt present | tt attempt 3 | change | ff_cold present | ff_cold attempt 3 | change |
|---|---|---|---|---|---|---|---|
| 0 | 0.2 V | 3.6199 | 3.6135 | -0.176 % | 3.1834 | 3.1775 | -0.183 % |
| 0 | 0.325 V | 4.3129 | 4.3054 | -0.174 % | 3.8841 | 3.8770 | -0.183 % |
| 0 | 0.45 V | 5.4667 | 5.4573 | -0.172 % | 5.2431 | 5.2338 | -0.178 % |
| 7 | 0.2 V | 2.2694 | 2.2671 | -0.103 % | 2.1674 | 2.1649 | -0.115 % |
| 7 | 0.325 V | 2.7074 | 2.7046 | -0.103 % | 2.6513 | 2.6483 | -0.115 % |
| 7 | 0.45 V | 3.4373 | 3.4338 | -0.102 % | 3.5930 | 3.5889 | -0.114 % |
| 15 | 0.2 V | 1.6038 | 1.6027 | -0.072 % | 1.6055 | 1.6042 | -0.083 % |
| 15 | 0.325 V | 1.9133 | 1.9120 | -0.072 % | 1.9654 | 1.9637 | -0.083 % |
| 15 | 0.45 V | 2.4288 | 2.4271 | -0.071 % | 2.6656 | 2.6634 | -0.082 % |

Frequencies are in GHz. The shift falls with the band's capacitance as a fixed load would. Taken as one, the kicker adds about 1.2 fF in all to ph0, ph1 and ph4, mostly the kicks' drains on ph0 and ph1. This is an estimate from the frequencies and not an extraction. The extra load on ph0 and ph1 delays their stages by up to about 0.6 % at band 0, which would move their phases by a few tenths of a degree. The quadrature bench was not run to confirm it.

In normal running the kicks stay off. The ring bench's deck (started with ph0 high and ph4 low, 8 ns, read after 2 ns) was run at band 15 and 0.20 V, band 7 and 0.325 V and band 0 and 0.45 V at each corner, with the cell's nodes saved. The table gives the worst of the three points:

| Corner | nd lowest | fa lowest | fb highest (NKB gate) | ka highest (NKA gate) | nr highest |
|---|---|---|---|---|---|
| tt | 0.630 V | 0.690 V | 19 mV | 25 mV | 51 mV |
| ss_hot | 0.590 V | 0.651 V | 22 mV | 32 mV | 70 mV |
| ff_cold | 0.656 V | 0.725 V | 20 mV | 21 mV | 43 mV |

The crossings never take fa near the inverter's threshold or fb near NKB's. The few tens of mV on ka and fb are the ring's edges coupled through the kicks' gate-drain capacitance, rising with frequency, and stay far below threshold. The cell's own supply current was not measured.

### Attempt 3 under mismatch

`benches/blocks/ring_escape.py --corner ff_cold --seed N --point B:V` at the points where the seed benches found parts that did not run (the design note on the seed benches), on c27c1b8. A level run marked "no" below did not end in a latched state, because the mismatched ring already left it in the 3 ns without the kicker, and that run then started from the rails.

| Seed | Point | Latched level from the level run (even high, even low) | Escape run | Phase of ph0 to ph7 over the last periods |
|---|---|---|---|---|
| 6 | band 0, 0.45 V | no (it fell into the other state), yes | stays latched in both, with ph0 and ph4 near 62 mV | |
| 19 | band 15, 0.20 V | no, yes | runs, 17 and 16 edges, order check fails | 0, 23, 84, 107, 175, 201, 268, 290 degrees |
| 25 | band 15, 0.20 V | yes, no | runs, 9 and 10 edges, order check fails | 0, 8, 45, 44, 56, 286, 170, 12 degrees |
| 43 | band 15, 0.20 V | no, no | runs, 12 edges, order check fails | 0, 49, 75, 135, 176, 225, 250, 316 degrees |
| 50 | band 15, 0.20 V | no, no | runs, 12 and 11 edges, order check fails | 0, 61, 104, 126, 179, 242, 280, 307 degrees |

The phases were read from the saved waveforms after 5 ns, both polarities giving the same figures. Seeds 19, 43 and 50 leave the latched state and run in the wanted sequence, but with their eight phases up to about 30 degrees off their places, which the order check (within 0.4 of an eighth) rejects. That is the ring's own mismatch at the bottom of the window and not the latched state. Seed 25 at ff_cold runs in another mode. Seed 6 stays latched. Its even nodes sit at 62 to 68 mV and its odd nodes at 0.42 to 0.65 V, deeper than the nominal part's state. NKB pulls ph1 down from 0.65 to about 0.44 V, but ph5 follows it to about 0.46 V, because both are the outputs of stage 0 and share its starve rail vtop. A kick on one output of a starved stage therefore acts mostly on the pair's common mode, and that limits every attempt here.

Started as the ring bench starts (ph0 high and ph4 low, blocks.ring_frequency with the seed, by hand), the same parts give:

| Seed | Corner | Point | Result |
|---|---|---|---|
| 6 | ff_cold | band 0, 0.45 V | oscillates, not settled (4.815 and 4.514 GHz in the window's halves) |
| 19 | ff_cold | band 15, 0.20 V | 1.7906 GHz |
| 43 | ff_cold | band 15, 0.20 V | 1.2652 GHz |
| 50 | ff_cold | band 15, 0.20 V | 1.2265 GHz |
| 25 | ff_cold | band 15, 0.20 V | oscillates, not settled (1.0183 and 1.0196 GHz) |
| 25 | tt | band 15, 0.20 V | oscillates, not settled (1.2552 and 1.4536 GHz) |

So none of these parts came up dead from the bench's own start, where the seed benches found seeds 19, 25, 43 and 50 not oscillating. Seed 25 still moves between modes, as seeds 8 and 21 did in the seed benches.

### Ring bench

`signoff sim signoff/cinch_quad.toml ring --corner C` on afa982a (schematic, not a sign-off). The present cell's range ends are from the runs of the frequency table above (bbc6954), its band overlap from the design note on the corners' crossings (577bff6, the same ring cells) and its start-up order from the design note on the ring testbench's start (b6b20e5).

| Row | tt present | tt attempt 3 | ff_cold present | ff_cold attempt 3 |
|---|---|---|---|---|
| range_low | 1.6038 GHz | 1.6027 GHz | 1.6055 GHz | 1.6042 GHz |
| range_high | 5.4667 GHz | 5.4573 GHz | 5.2431 GHz | 5.2338 GHz |
| band_overlap | 83.05 % | 83.08 % | 89.41 % | 89.42 % |
| start_order_ok | 1 | 1 | 1 | 1 |

## Power-down with the kicker

The kicker has no pd input. `make powerdown` on the IP with the kicker (commit 8b0f953 with its README and pending
updates, schematic) could not solve the powered-down ring's operating point at tt and ff_cold ("Timestep too
small" in ring_off), and at ss_hot the powered-down ring drew 40.7 uA against 25.7 uA without the kicker. The
same script on 94de2bc, the band bank without the kicker, solved every point in 16 s and gave 1.02 uA, 25.7 uA
and 65.4 nA at tt, ss_hot and ff_cold. With the ring's nodes parked by pd, the detector sees ph0 and ph4 at
one level and turns a 32-fin kick on against them. A kicker for the IP needs pd to hold both kicks off and to
park the detector. The clean-clone CI run of 8b0f953, with the kicker, met every row that it met before.

## A stronger stage latch (scratch copies, not committed)

The latch of every stage was made nfin=192 and nfin=256 instead of 128 in two scratch copies of the stage, and
`benches/blocks/ring_escape.py --corner ff_cold --seed 6 --point 0:0.45` ran on each (3aa602a with that one
change, schematic). Seed 6 stayed latched in both polarities at both sizes. With the even nodes started high
the level run did not end in that state (ph0 at 64 mV at nfin=192 and 228 mV at nfin=256, ph1 at 0.649 and
0.644 V); from the even nodes low, ph0 sat at 64 and 68 mV and ph1 at 0.649 V. In every escape run ph0 swung
22 uV or less over the second half of the 10 ns. The levels are
near the rails, where the stage's main inverters (nfin=512) are fully on and the latch acts only through its
own small current, so a stronger latch alone does not take this part out. The frequency cost of the larger
latches was not measured here (18 % at nfin=256 in the earlier scratch run of the design note on the ring
under mismatch).

## A second oscillation mode

Seed 8 at ff_cold, band 0 at 0.45 V, is the part the ring seed bench could not settle (4.179 and 4.814 GHz in
the halves of its window in the clean-clone CI run of 8b0f953). Run by hand for 40 ns from the bench's own
start (blocks.ring_deck with that seed, ph0, ph4, ph1, ph5 and the bias lines saved, 3aa602a, schematic), it
ran at 3.0 GHz from its first cycle to its last, with a pattern that repeats every three periods (2.985, 3.008,
3.008 GHz), ph0 pausing near 0.49 V on each rise, and vpb and vnb steady at 0.3974 and 0.3234 V. The bias is
therefore settled, and the part has at least two ways of running at that point, one near 3.0 GHz and one
near 4.2 to 4.8 GHz; which one a run falls into depends on the run (the bench's run is 6 and then 12.5 ns
long, the hand run 40 ns). The 0.49 V pause is the level of the high nodes in the latched state, so the slow
mode seems to pass close to that state on every edge. This was not taken further.

## The switches sized against the latch

The cure that works is on the other side of the ratio. A cross-coupled latch is a negative conductance for the pair's difference and a positive one (a diode load) for its common mode. With the switches four times the latch (nfin=512 against 128) each stage still has a common-mode gain of about four, so the eight-inverter loop has gain to hold a common-mode state and to run in common-mode modes (the latched states, the 9.2 GHz mode of seed 7, and the beating mode in which the pair's two edges drift apart). With the switches as strong as the latch, a stage has no common-mode gain to speak of, and only the differential mode can grow. We got there by making the switches smaller (nfin=128), not the latch larger, because a larger latch fights every edge and slows the ring, while smaller switches take capacitance off every node and off vtop and vbot. The replica half-stage's switches follow the stage's (nfin=128), so the replica keeps the stage's current density. This stage is not in the IP (see What it costs), and the committed stage still has nfin=512 switches. Its two cells are in commit abb62d2 and were taken out again in the next commit to the ring.

Every run in the table below is a scratch copy of the stage netlist (and, for the last line, of the bias) run by hand through blocks.ring_deck's deck with all eight phases saved, started as the ring bench starts (ph0 high, ph4 low), 16 ns, read over the last 8 ns, on 57a67b3, schematic. Columns are ff_cold, band 0, with 15 mV mismatch at the seeds given.

| Attempt | Stage | nominal f at 0.45 V | seeds that fail of 1, 6, 7, 8 at 0.45 and 0.325 V | How they fail |
|---|---|---|---|---|
| present cell | switches 512, latch 128 | 5.243 GHz | 1, 6, 7 | 1 beats at 0.325 V (periods spread 32 %), 6 latched at both, 7 at 0.325 V swings 0.48 V with ph4 159 degrees after ph0 |
| 4a | latch 256 | 4.363 GHz | 1, 6, 7 | 1 and 7 out of order at 0.325 V (spread 81 and 128 %), 6 latched |
| 4b | latch 384 | 3.757 GHz | 1, 6, 7 | 1 beats at 0.325 V, 6 and 7 out of order |
| 4c | latch 512 | 3.302 GHz | 1, 6, 7 | as 4b |
| 5 | latch on vdd and vss, nfin 128 or 64 | none | every part | no part oscillates, the unstarved latch holds every stage |
| 6 | starve groups split between the halves | none | every part | two to six edges in 16 ns, then still |
| 7a | switches 256 | 7.247 GHz | 6 | 6 latched at 0.325 V and out of order at 0.45 V |
| 7b | switches 192 | 7.889 GHz | 6 | 6 out of order at 0.325 V (ph1 rises 11 degrees before ph0), in order at 0.45 V |
| 7c | switches 256, latch 192 | 6.209 GHz | 6 | 6 out of order at both |
| 7d | switches 128 | 8.391 GHz | none | |
| 7e | switches 96 | 8.389 GHz | (seeds 6 and 25 only) | as 7d |
| 7f | switches 128, replica's switches 128 | 8.433 GHz | none | |

Attempts 4 to 6 are the latch ratio the obvious way, an unstarved latch and independent starve per half. A larger latch costs 17 % of the frequency at nfin=256 and 37 % at 512 and still leaves the same parts out of their mode. With 7f seeds 1 to 8 at band 15 at 0.20 V, band 0 at 0.45 V and band 4 at 0.325 V (4.272 GHz nominal) all run in order, with ph0's period spread at most 0.16 % and the ph0 to ph4 delay moving by at most 0.5 degrees over the last 8 ns. The cell without the replica change (7d) gave the same over seeds 1 to 16 at those three points.

Started with the eight nodes in a common-mode latched state (even nodes at vdd and odd at vss, or the reverse, by .ic), 7d left both states and ran in order for the nominal part and seed 6 at band 0 at 0.45 V and band 15 at 0.20 V. Seed 25 did not. From the even nodes high it stayed still at both points, and from the even nodes low it ran with ph5 and ph6 out of order. Seed 25 is the part that sat in the latched state at tt in the 50-seed run of 8c9e144, and it has the largest stage skews seen here (ph1 about 45 degrees late). So the latched state is no longer stable for the parts tried except the most skewed one, and whether such a part reaches it from the release of power-down is what the ring seed bench now shows.

### What it costs

Smaller switches raise the ring's frequency by about 60 % at band 0 and 14 % at band 15, so the bands now cover 1.83 to 8.39 GHz at ff_cold (ring bench on the stage of 7d, schematic) and 4.0 GHz sits in band 4 or 5 rather than band 0 to 2. That spends the spare range at the top, which is the faster ring of the architecture's Mismatch section, so every seed run here reaches 4.0 GHz. The pump's current steps with the band code, so the loop gain at 4.0 GHz hardly moves (Kvco 7.26 GHz/V in band 5 against 10.03 in band 0 at ff_cold, Icp 95 against 70 uA).

The supply rejection is the price. With the latch as strong as the switch, each edge is a contest between two devices on the same starved rails, and the contest depends on how far vtop has recharged towards vdd. The supply bench gave:

| Stage | tt | ss_hot | ff_cold |
|---|---|---|---|
| present cell (clean-clone CI of 1f69f39) | 1.412 ps | 0.992 ps | 1.083 ps |
| switches 256, replica 256 (7a) | 3.026 ps | | |
| switches 128, replica 512 (7d) | 5.884 ps | | |
| switches 128, replica 128 (7f, taken) | 5.242 ps | 5.407 ps | |

These are `signoff sim ... supply` runs by hand on 57a67b3 with the cells changed, schematic. The row (6 ps) holds, with little margin, and the stretch goal of 4 ps is lost. A ring that keeps its mode and its supply rejection together needs the common-mode gain taken out some other way than by the latch's fight, for example a common-mode load that does not act on the difference. That was not tried.

It also costs run time. In a sign-off run of every bench on abb62d2 (stopped after 35 minutes, 8 cores), the ring bench took 22 to 27 minutes a corner against 9 to 10, and one 120 ns run of the supply bench took 1029 s at tt against about 7 minutes, so we estimate the whole CI at about 90 minutes or more. With the supply row at 5.4 of its 6 ps, the stretch goal lost, ff_cold's supply TIE not measured and CI near its limit, the stage was not taken into the IP. The ring seed bench therefore still finds the parts of the design review's R27 out of their mode (the design note on the seed benches), and the mode rows stay pending.

Figures of that stopped run (schematic, abb62d2): range_low 1.6106, 1.4865 and 1.8333 GHz, range_high 8.0263, 7.6409 and 8.4333 GHz, band_overlap 58.30, 22.36 and 74.70 % at tt, ss_hot and ff_cold, and the start from a supply ramp in order at all three.

The next step is a stage that keeps its switches large for supply rejection and still has no common-mode gain, so that neither the edge rate nor the run time moves. A common-mode load on each pair (two equal devices from outp and outn to one node that only the common mode moves) is the first candidate, together with a power-down that parks the ring in one differential state.

Over 50 seeds from the release of power-down (the ring half of `make seeds` on b2ab277, schematic, the design
note on the seed benches), the present cell leaves 8, 6 and 19 of 50 parts out of their mode at tt, ss_hot and
ff_cold. Of the 65 failing part-points over the three corners, 42 are latched, with ph0 and ph4 resting
together anywhere from 0.04 to 0.66 V, and the rest run out of order or beat at ff_cold, apart from four out of
order at tt.

## Restart through power-down

Matching by instance count (the design note on matching by instance count) leaves the nominal ring as it was,
so its common-mode state is still stable at tt, ss_hot and ff_cold. What the IP needs is a way back from it, and
the sequencer's restart gives one. A ring that rests latched gives no fb edges, so the lock detector drops lock,
and with auto-relock the sequencer restarts.

Power-down alone did not free the nominal ring. With pd high the starve devices turn off and the stage outputs
float, so they keep their latched levels, and on the release the symmetric ring went straight back into the
state. A first version of `benches/blocks/ring_restart.py` on the cells of 334e8c6 (no clamps), at ff_cold, band 0
and 0.325 V: after 16 ns of power-down the state with the even nodes high left it and the one
with them low did not, and after 256 ns the even nodes still sat at 0.655 V and the odd at 0.543 V when pd fell,
and the even-low state again stayed latched. The replica bias also needs time to go down, because its
decoupling on vnb is 15.8 pF: vnb fell to 0.17 V after 16 ns and to zero only after about 250 ns.

We therefore made two changes (5b4d81d):

| Change | Where | Why |
|---|---|---|
| NMOS clamps nfin=1, L=20n, from each stage output to vss, gate on pd | ring_stage (new port pd, between vnb and vdd) | pd clears every ring node, so the release starts the ring as at power-up, the start that the ring and ring seed benches run on every part |
| PARK state, power_down high for PARK_CYCLES = 64 reference cycles (256 ns) on every restart | rtl/sequencer.sv | the bias and the clamps need that long at ff_cold; the first start from reset does not pass through it, so the lock time from enable is unchanged |

The clamps are off while pd is low and add one fin of drain to each ring node, the same on all eight. The
ring bench at tt gave the same range as before (range_high 5.4659 GHz, schematic, `signoff sim` on 5b4d81d).
The cocotb case restart_through_power_down checks that a loss of lock with auto-relock sets power_down for
exactly 64 cycles before the bias wait, with hold low, and that the loop relocks. A write of N and a restart
from search failed go the same way (write_n_during_calibration, hold_after_failure).

`make ring-restart` runs the bench at bands 0, 6 and 15 and vctrl 0.325 V, from both latched states. Each point
takes the state's levels from the escape bench's 3 ns level run, holds them with pd low until 3 ns, raises pd
for 64 reference cycles, releases it with the usual 0.3 fC kick into ph0 and reads the mode as the ring seed
bench does (measure.ring_mode). On 5b4d81d (schematic), every point at tt, ss_hot and ff_cold was latched
when pd rose and ran in order after the release:

| Corner | Band | Frequency after the restart | ph0's period spread |
|---|---|---|---|
| ff_cold | 0 | 3.883 GHz | 0.14 % |
| ff_cold | 6 | 2.772 GHz | 0.15 % |
| ff_cold | 15 | 1.965 GHz | 0.01 % |
| tt | 0 | 4.312 GHz | 0.10 % |
| tt | 6 | 2.854 GHz | 0.07 % |
| tt | 15 | 1.913 GHz | 0.08 % |
| ss_hot | 0 | 5.136 GHz | 0.07 % |
| ss_hot | 6 | 3.176 GHz | 0.06 % |
| ss_hot | 15 | 2.033 GHz | 0.05 % |

Both polarities gave the same figures at each point. These decks load each ring node with a 2 / 2-fin
inverter, as the ring benches did before c60c7d7. The runs were made while the quadrature buffers were being
resized, which none of these decks contains.

## Not run

- The stronger latch was tried only on seed 6 at ff_cold (above), not on the nominal part's points or at tt and ss_hot.
- The supply, quadrature, power, loop, model, noise and seed benches were not run with the kicker, nor any bench at the corners' crossings. The kicker loads ph0 and ph1 more than the other phases, which the quadrature bench would show.
- The ring's start from a supply ramp and from power-down (benches/blocks/ring_release.py) was not run with the kicker. In power-down ph0 and ph4 can rest at one level, and the kicker's current there was not measured.
- The cell's own supply current in normal running was not measured. Its nodes show both kicks off, and the detector draws current only at the crossings.
- No layout was drawn, so every figure is from the schematic.
