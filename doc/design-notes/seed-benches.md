# Seed benches

Every part must reach every channel, so the range and the loop's rows are also judged on mismatched parts. Two benches do this with 15 mV of threshold mismatch on every device (cinchquad.spice.with_mismatch) and fixed seeds 1 to 8, at tt, ss_hot and ff_cold. Each seed is retuned as the loop would retune it: the band search and vctrl find its channel, so its figures are at 3.0 to 4.0 GHz and not at the nominal part's settings. The shared code is in cinchquad/seeds.py. Like every deck, theirs run on merged groups of parallel instances, each merged device drawing its shift at 1/sqrt(N) of a device's sigma (the design note on matching by instance count), so a mismatched part costs about what the nominal one does.

| Bench | What it runs | Rows |
|---|---|---|
| ring_seeds | the ring released from power-down at band 15 and 0.20 V, at the 4.0 GHz band and 0.325 V, and at band 0 and 0.45 V, nominal and each seed | seed_range_low, seed_range_high, seed_ring_spread (stretch), and the mode rows |
| loop_seeds | each seed's band search and locked points, its pump's Icp of every code, and the z-domain loop of every channel | seed_channels, seed_bandwidth_low, seed_bandwidth_high, seed_phase_margin, seed_pump_spread (stretch) |

The spread rows are stretch rows because the plan's budgets (4 % one sigma of ring frequency and of pump current) are set over 50 seeds, and 8 seeds only estimate a sigma. `make seeds` runs both benches at 50 seeds and every corner outside CI, with figures in build/runs/seeds, and with them a third, quadrature_seeds, which has no row and runs only there. It retunes each seed to 3.0 and 4.0 GHz on the ring with its buffers and reads the quadrature spread (the design note on the quadrature spread over seeds).

## How the ring seed bench reads a part's mode

Under mismatch some parts do not run in the ring's one wanted mode: they beat, rest in the common-mode latched state (the design note on the ring's latched state) or run in a higher mode. The ring seed bench therefore reads the mode of every part at every point, and it starts each point as the IP starts the ring. The supply and pd rise together in 100 ps, pd falls in 20 ps at 1 ns, and 0.3 fC goes into ph0 50 ps later (blocks.ring_deck with release). A noiseless nominal ring would otherwise stay balanced. With the supply already up at the start, the powered-down ring's operating point did not converge for seed 1 at tt, which is why the supply ramps.

The three points are band 15 at 0.20 V (slow), band 0 at 0.45 V (fast), and the band that the sequencer's search with the neighbour check leaves for 4.0 GHz at 0.325 V on the nominal part (mid). Where the search can leave two bands, the one nearer 4.0 GHz is taken. Every seed runs at that band, so the mid point is not retuned per seed.

The run saves the eight phases and the replica bias's vnb and vpb. The point is read as follows (measure.ring_mode):

1. The ring is still when ph0 swings less than 0.1 V or rises fewer than twice over the second half of the run, and latched when ph0 and ph4 then rest within 0.1 V of each other.
2. The bias has settled once the means of vnb and vpb over each cycle of ph0 stay within 0.1 mV of their means over the last cycle. The mean over a cycle is needed because a mismatched ring ripples its bias by 0.1 to 0.2 mV at its own frequency, while the nominal ring's bias is flat. At 1 mV the nominal ring at tt still drifted enough to spread its period over the window by 0.5 to 0.7 %, most of the 1 % limit below. At 0.1 mV the drift leaves under 0.1 %. A bias that takes more than 20 ns, or leaves fewer than 32 cycles in the run, makes the point unsettled.
3. The window is the 32 cycles of ph0 from its first rising edge after settling. Every node is cut at the middle of its own swing over the window.
4. The figures are the mean frequency, the period spread of ph0 ((max - min) / mean), and for each pair (ph0 and ph4, ..., ph3 and ph7) the delay from the rising edge of ph_k to the next of ph_k+4 in degrees of ph_k's own cycle, as its mean and its move (max - min over the window).
5. The phases run in order when every cycle of ph0 holds exactly one rising edge of each other phase, in the order ph1 to ph7. A steady skew of the spacing is allowed. The ring bench's check of an eighth of a cycle within 0.4 is printed as `evenly_spaced` but not judged.

A part at a point fails when it is still, latched, unsettled, out of order, or beating (period spread over 1 % or a pair moving by more than 2 degrees). The bench runs every seed and every point and names each failure on stderr with its reason. It exits 1 only when the nominal part cannot be run or the output cannot be read.

| Figure | Meaning |
|---|---|
| `mode_failures` | part-points that fail, over nominal, seeds and the three points |
| `period_spread_max_pct` | worst period spread over the part-points that were read |
| `pair_move_max_deg` | worst pair move over the same |
| `slow_end_max_ghz`, `fast_end_min_ghz` | highest slow-point and lowest fast-point frequency over the seeds |
| `slow_sigma_pct`, `mid_sigma_pct`, `fast_sigma_pct` and the `worst_pct` of each | spread of the seeds' frequency against nominal at each point |
| `<part>_<point>_...` | each part's figures at each point (`nominal_mid_ghz`, `s3_slow_pair0_move_deg`) |

A part that was not read at a point (still, latched or unsettled) has no frequency there, so that point's frequency figures are not printed and the parts are named. A part that is read but out of order or beating keeps its frequency in those figures, and is counted in `mode_failures`.

The slow point runs at a maximum step of 5 ps, 125 steps a cycle at 1.6 GHz, and the others at 2.5 ps. At tt the nominal slow point read 1.60324 GHz at 5 ps and 1.60336 GHz at 2.5 ps, with the same settling. The first run of a point is long enough for the bias to settle (10 ns at slow, 9 ns otherwise) and for 34 cycles at 1.5, 3.6 and 4.5 GHz. A part slower than that is run once more, long enough for its window.

## How a seed is retuned

A seed names one draw for one deck. The ring deck is the same at every band and vctrl except for the values of its sources, so one seed is one ring, and the pump's deck gives that seed's pump. The two draws are independent, which is what two blocks of one part would be.

The search runs the sequencer's binary search with the neighbour check (plant.search_bands) at the vctrl that the hold switch holds at that corner, measured by an operating point of the hold switch in the same bench (0.3250, 0.3024 and 0.3450 V at tt, ss_hot and ff_cold). A count within one count of the target can go either way, so every band that the search can leave is followed. The bands are run only where the search reads them. Every band that the search can leave for a channel is run at 0.20 V and 0.45 V as well, and the quadratic through the three points gives its locked vctrl and its local Kvco there. A band whose curve does not reach the channel inside the window is counted in `unreachable`, and the seed_channels row holds that count at zero.

Each seed's Icp is the pump's current at rest at mid-window (cinchquad.pump), scaled by the ratio of the charge gain to the held current that the nominal PFD and pump give at band 7 and 0.325 V. The model and loop benches measure that ratio at the top channel's locked point instead. At tt it is 1.068 here and 1.053 at the loop bench's preset (78.5 against 74.6 uA, band 1 at 0.328 V, run of 3840db1). The filter, the PFD's reset width and the divider's delay are the nominal part's, measured in the bench. The loop of every locked channel then goes through the model's crossover and margin, and the bench prints the worst over channels for each seed and over all seeds.

A mismatched bias can still be drifting 3.5 ns after the start, most at the bottom of the window: at tt, seed 6 in band 3 at 0.20 V was 0.3 % slow across its window. Such a point is run again with 10 ns before its window, and fails if it still drifts.

## Results

All figures are from the schematic, each from `signoff sim signoff/cinch_quad.toml BENCH --corner C` on the commit named.

### The ring's mode after the release

`signoff sim signoff/cinch_quad.toml ring_seeds --corner C` on commit a0b0bc1 (schematic, nominal and seeds 1 to 8), on the ring cells as they stand there. ss_hot was not run.

| Figure | tt | ff_cold |
|---|---|---|
| mid band (nominal, 0.325 V) | 1 (3.970 GHz) | 0 (3.884 GHz) |
| mode_failures | 2 | 6 |
| period_spread_max_pct | 0.122 | 34.370 |
| pair_move_max_deg | 0.197 | 101.033 |
| slow_end_max_ghz | 1.9215 | 1.9623 |
| slow_sigma_pct, slow_worst_pct | 17.215, -26.454 | 22.585, -34.638 |
| mid and fast figures, fast_end_min_ghz | not printed (seed 6) | not printed (seed 6) |
| pair delay means | 171.8 to 186.6 deg | 159.1 to 188.7 deg |

The failing part-points are:

| Corner | Seed | Point | Reason | What was read |
|---|---|---|---|---|
| tt | 6 | mid, fast | latched | ph0 and ph4 at 0.073 and 0.077 V (mid), 0.083 and 0.087 V (fast) |
| ff_cold | 6 | mid, fast | latched | ph0 and ph4 at 0.052 and 0.057 V, 0.062 and 0.067 V |
| ff_cold | 1 | mid | out of order, beating | 3.261 GHz, period spread 34.4 %, pair moves up to 101 deg |
| ff_cold | 4 | mid | out of order | 2.854 GHz, steady (period spread 0.20 %, pair moves under 0.7 deg) |
| ff_cold | 7 | mid | out of order | 4.546 GHz, least swing 0.32 V, pair 0 at 159.5 deg |
| ff_cold | 7 | fast | out of order, beating | 5.250 GHz, period spread 2.9 %, pair moves up to 7.6 deg |

Read by hand over the last 5 ns of the same runs, seed 4 at ff_cold's mid point runs with its phases at 0, 12, 54, 87, 184, 183, 231 and 266 degrees, so ph4 and ph5 rise together and swap from cycle to cycle. Seed 7's mid point runs in another sequence altogether (ph0, ph7, ph2, ph1, ph4, ph3, ph6, ph5 at 0, 38, 77, 108, 160, 237, 263 and 297 degrees).

Every other part-point runs in order with its period spread within 0.13 % at tt and its pairs moving by under 0.2 deg. Among the parts that were read, the lowest fast-point frequency is seed 8's (3.754 GHz at tt, 3.000 GHz at ff_cold), so seed_range_high would fail on the frequency alone as well. Many parts that run in order are not evenly spaced by the ring bench's check (10 part-points at tt, 12 at ff_cold), which is the steady skew that is printed but not judged.

The tables below are from the former ring seed bench, which started each point from an operating point with ph0 high and ph4 low, read only the frequency and stopped on the first failed seed.

The ring seed bench on the ring as it stands (ring cells unchanged since b071d3a):

| Corner | slow_end_max_ghz | fast_end_min_ghz | slow sigma | fast sigma |
|---|---|---|---|---|
| tt | 2.726 | 3.588 | 17.0 % | 11.5 % |
| ss_hot | 2.986 | 4.683 | 11.7 % | 8.7 % |
| ff_cold | no value | no value | | |

At ff_cold seed 8 did not settle in band 15 at 0.20 V (the design note on the ring under mismatch). Seed 5 at ss_hot passes range_low by 14 MHz.

The loop seed bench at tt, before and after the pump's redesign (the design note on the charge pump), on the ring as it stands:

| Figure | pump before (2805a6e) | pump now (3840db1) |
|---|---|---|
| unreachable (bands that miss their channel) | 3 | 3 |
| bandwidth_min_mhz | 4.501 | 5.269 |
| bandwidth_max_mhz | 17.82 | 15.36 |
| phase_margin_min_deg | 55.57 | 58.25 |
| icp_sigma_max_pct | 24.03 | 2.25 |
| icp_worst_pct | 35.67 | -4.58 |

The three unreachable bands are seed 1's band 0 (3.891 GHz at the top of the window) and two of seed 8's, so those parts cannot make 4.0 GHz. That is the ring's spread, and the rows stay open until the ring's redesign lands. With the pump's new spread every seed that reaches its channels keeps its crossover inside 5 to 20 MHz at tt, with 0.27 MHz to spare at the low end (seed 6). ss_hot and ff_cold were not run by hand. Their figures are in the CI run.

## Fifty seeds

### The ring's mode over fifty seeds

`benches/seeds_sweep.py --seeds 50 --workers 2 --bench ring_seeds --corner C` (the ring half of `make seeds`)
ran once at each corner on commit b2ab277 (schematic), the three corners side by side with other simulations
on the machine, in 66 to 67 minutes each. It reads every part at the bench's three points, each from the release of power-down, and keeps going
past a failed part. The counts are of part-points (three a part) and of parts; the spread, move and frequency
columns are over the part-points that run in the wanted mode.

| Corner | band near 4.0 GHz | part-points that fail | parts that fail | worst period spread | worst pair move |
|---|---|---|---|---|---|
| tt | 1 | 17 of 150 | 8 of 50 | 0.153 % | 0.232 deg |
| ss_hot | 3 | 11 of 150 | 6 of 50 | 0.094 % | 0.186 deg |
| ff_cold | 0 | 37 of 150 | 19 of 50 | 0.494 % | 1.975 deg |

| Corner | latched | out of order | beating | failing parts |
|---|---|---|---|---|
| tt | 13 | 4 | 0 | seeds 6, 12, 16, 19, 25, 31, 37, 49 |
| ss_hot | 11 | 0 | 0 | seeds 6, 7, 12, 16, 25, 37 |
| ff_cold | 18 | 17 | 9 | seeds 1, 4, 6, 7, 12, 16, 19, 22, 25, 26, 27, 31, 33, 37, 39, 42, 43, 46, 49 |

A part-point can fail for more than one reason, so the reasons at ff_cold add up to more than 37. Seeds 12
and 25 are latched at all three points at tt, seed 25 at ss_hot too, and seeds 12, 16 and 25 at ff_cold.
The latched parts rest with ph0 and ph4 together anywhere from 0.04 to 0.66 V over the three corners, so the
common-mode state is not one level but a family of them. Every part that fails at the slow point fails at the
mid point too, and all of them but seed 22 at ff_cold at the fast point as well. The part-points that run in
order keep within the spread row with room (0.49 % against 1 % at ff_cold), but not always within the pair
move's: seed 8's mid point at ff_cold passes with 1.975 deg against 2 deg.

| Corner | fast point (band 0, 0.45 V): parts that run, sigma, lowest, under 4.0 GHz | slow point (band 15, 0.20 V): parts that run, sigma, highest, over 3.0 GHz |
|---|---|---|
| tt | 42, 13.4 %, 3.136 GHz, 6 | 48, 20.3 %, 2.291 GHz, 0 |
| ss_hot | 44, 10.0 %, 4.508 GHz, 0 | 49, 13.1 %, 2.241 GHz, 0 |
| ff_cold | 37, 15.8 %, 2.777 GHz, 6 | 45, 25.7 %, 2.554 GHz, 0 |

Among seeds 1 to 8 the same part-points fail as in the clean-clone CI run of acaecef, and over 50 seeds
about one part in seven fails at tt and ss_hot and two in five at ff_cold. So the ring's mode is the ring's
weakness and not a few unlucky seeds (the design note on the ring's latched state).

### The ring's frequency over fifty seeds, before the mode reading

`benches/seeds_sweep.py --seeds 50 --workers 2 --bench ring_seeds` (the ring half of `make seeds`) ran once on
commit 8c9e144, schematic, at tt, ss_hot and ff_cold. The loop half was not run: at about 25 minutes for 8 seeds
it would take over two hours a corner. In this run the bench keeps going past a seed that fails (`--keep-going`)
and gives the spread over the seeds that oscillate and settle. The sign-off bench stops on the first failed seed
instead.

| Corner | seeds failed | fast end: nominal, sigma, worst, lowest | fast ends under 4.0 GHz | slow end: nominal, sigma, highest | slow ends over 3.0 GHz |
|---|---|---|---|---|---|
| tt | 1 (25) | 5.235 GHz, 12.2 %, -34.0 %, 3.456 GHz | 10 of 49 | 2.252 GHz, 18.9 %, 2.974 GHz | 0 of 49 |
| ss_hot | 0 | 5.748 GHz, 8.9 %, -21.6 %, 4.509 GHz | 0 of 50 | 2.578 GHz, 12.7 %, 3.237 GHz | 6 of 50 |
| ff_cold | 6 (8, 19, 21, 25, 43, 50) | 5.036 GHz, 14.2 %, -47.5 %, 2.643 GHz | 12 of 44 | 2.160 GHz, 22.7 %, 2.908 GHz | 0 of 44 |

The budget is 4 % one sigma, so the ring misses it by three to five times over 50 seeds, which is more than the 8
seeds of the sign-off bench showed (8.7 to 17 %). Every failed seed failed in band 15 at 0.20 V. Seed 25 at tt,
and seeds 19, 43 and 50 at ff_cold, do not oscillate at all. Seed 25's ring at tt sits in the common-mode
latched state of the design review (R16): ph0 and ph4 at 0.449 V, ph1 and ph5 at 0.067 V, ph2 and ph6 at 0.55 V,
ph3 and ph7 at 0.045 V after 9.75 ns, although the bench starts it with ph0 at vdd and ph4 at vss. Along the
single-ended path ph0 to ph7 the crossed ring is a loop of eight inverters, which has a stable latched state
once the cross-coupled latches are too weak to pull each pair apart. Seeds 8 and 21 at ff_cold jump between two
frequencies within the window (1.45 and 1.70 GHz, 1.20 and 1.24 GHz), and seed 25 at ff_cold gave one edge.
A mismatched part can therefore come up dead at the bottom of the window, which makes the latched state a
failure of the ring and not only of one deck.

### The loop half

`benches/seeds_sweep.py --seeds 50 --workers 3 --bench loop_seeds --corner C` ran once at tt and once at
ff_cold on commit 285b396 (schematic), where loop_seeds first took `--keep-going` as ring_seeds does. It took
70 minutes at tt and 61 at ff_cold with three ngspice runs at once. ss_hot was not run.

| Figure | tt | ff_cold |
|---|---|---|
| seeds that failed | 3 (25, 43, 50) | 9 (6, 16, 18, 19, 21, 25, 42, 43, 50) |
| bands the search can leave that miss their channel | 15 (seeds 1, 8, 16, 21, 26, 30, 42, 48, 49) | 34 (seeds 1, 4, 8, 22, 26, 29, 30, 45, 46, 48, 49) |
| Icp, one sigma at the worst code | 2.45 % | 2.59 % |
| Icp, worst seed | +7.25 % | +6.82 % |
| crossover over locked channels and seeds | 5.03 to 18.61 MHz | not computed |
| least phase margin | 57.5 deg (seed 47) | not computed |

At tt seeds 25, 43 and 50 gave no or one edge in a ring run, as the ring half found for the same seeds at
ff_cold. At ff_cold seven seeds gave no edge or did not settle, seed 6's band curve does not rise with vctrl
(its second mode, as in the 8-seed run), and one of seed 42's ring runs stopped with "timestep too small".
The pump's spread is inside the 4 % budget at both corners. The lowest crossover at tt, seed 47, has 0.03 MHz
to spare against 5 MHz.

At ff_cold the bench stopped once every seed had run: the nominal part's charge against phase error at code 7
and 0.325 V, which gives the ratio of charge gain to held current, leaves its straight line by 0.242 fC, over
3 % of 7.317 fC, so the bench printed nothing. The sign-off bench at ff_cold has so far stopped before that
point, on a failed seed. The seeds' channels and currents in the table were then read again from that run's
own ngspice outputs, by running the bench's functions with each ngspice call answered from the deck and log it
had left (1265 decks the same to the letter, 37 that differed only in their stop time, where a run had been
repeated with the longer settling). The same nine seeds failed in that reading. Without the ratio the
crossovers at ff_cold were not computed. The bend was later traced to the charge run's bench: trap's ringing on the held source's
current drifted ngspice's integral by 0.02 fC a cycle at ff_cold. With the source through 10 Ohm onto 10 pF
(commit e37844f) the same point fits within 1.8 % (the design note on the pump, Failures on the way). The
ff_cold loop half has not been run again since, so its crossovers are still not computed.

## Run time

A ring run costs about 7 s, and a seed reads 11 to 45 of them, as many as its search leaves bands. The loop seed bench took 18.8 minutes at tt with two ngspice runs at once (32 minutes of processor time), and the ring seed bench 1.3 minutes.

The ring seed bench with the mode reading took 14.4 minutes at tt and at ff_cold alike (a0b0bc1, two workers, on a machine shared with other runs). The nominal part's search reads five bands in about 80 s. The rest is 27 points of 17 to 34 ns each, of which 6 to 12 ns are the bias settling after the release. Each run cost 2.5 to 3 s a simulated nanosecond at 2.5 ps. The slow point's 32 cycles at 1.2 to 1.9 GHz make it the longest run, and a part slower than the first run allows is run again (6 reruns at tt, 5 at ff_cold).
