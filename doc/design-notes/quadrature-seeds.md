# Quadrature spread over seeds

The four serializer clocks take their rising edges from the falling edges of ph0, ph2, ph4 and ph6, each through its quadrature buffer (qbuf), which inverts three times. Under mismatch both the ring and the buffers move those edges, and the buffer redesign needs to know how much of the spread each of them makes. The quadrature seed bench (benches/quadrature_seeds.py) measures this on many fixed seeds, each retuned to 3.0 and 4.0 GHz as the loop would retune it, and splits every spacing and duty error into the ring's share and the buffers' share. It runs under `make seeds` only and has no sign-off row.

## How a part is retuned

A part is one seed on the ring deck with the IP's buffers, taps and loads, vctrl forced (the deck of the quadrature bench). Every run of that part, for the search, for a band's curve and for the measurement, is that deck with the same seed. The runs differ only in the band tie-offs, the value of the vctrl source, the bias's start state, the stop time and the saved vectors. None of these adds or moves a device, so ngspice draws the same threshold shifts for every device in every run, and the part that is retuned is exactly the part that is measured. We did not retune on the ring-only deck of the other seed benches. ngspice makes the draws in the order it expands the instances, so a deck with other instances around the ring need not give the ring the same shifts, and its loads differ from the buffers' anyway.

For each target the bench then does what the loop does:

1. The band search (plant.search_bands) counts at the vctrl that the hold switch holds at that corner (blocks.held_vctrl). Each band it reads is one run at that vctrl.
2. Where a count lies within one count of the target the search can leave two bands. We take the one whose frequency at the held vctrl is nearer the target, because every count that could send the search the other way lies within a count of it. The other band is printed as `other_band`.
3. The chosen band is run at 0.20 and 0.45 V as well, and vctrl comes from the quadratic through the three points (plant.locked_vctrl).
4. A band whose curve does not reach the target inside 0.20 to 0.45 V is set to the window end nearer the target, and measured there. The seed is named as unreachable for that target.

A search or curve run reads clk0 over 2 ns after 6 ns, stretched to hold 6 cycles on a slow band. The bias starts from its operating point without mismatch, so a run whose two window halves differ by more than 0.05 % in period is run again with 10 ns before its window, and fails if it still drifts.

The measuring run then checks the retune. Its clk0 must lie within 2 % of the target, or of the window end's frequency for an unreachable seed. The quadratic left at most 1.2 % in the runs below, while a ring with other draws runs tens of percent away at the same band and vctrl (the design note on the quadrature bench, Mismatch moves the frequency). A seed outside 2 % is named as off target and the bench exits 1.

## How the spread is split

The measuring run starts from the bias's operating point, waits 10 ns (30 ns where clk0 has not settled, with the quadrature bench's settled check) and reads 8 cycles at a 2 ps step. It saves the four clk pins, each on its 20 fF and next-stage inverter, and the ring nodes ph0, ph2, ph4 and ph6 that feed the buffers. All crossings are taken at half the supply.

| Share | Spacings (deg) | Duty (%) |
|---|---|---|
| total | rising edges of clk0, clk90, clk180 and clk270, as the quadrature bench reads them | high time of each clk pin over its period |
| ring | falling edges of ph0, ph2, ph4 and ph6, the edges that make the pins' rising edges | low time of each ring node over its period |
| buffers | total less ring | total less ring |

The ring's window starts at the first falling edge of ph0 after the wait, and the pins' window at the pin edge that it makes, so both read the same ring cycles. The buffers' share of a spacing is then the difference of two buffers' rise delays, in degrees, and the buffers' share of a duty is a buffer's fall delay less its rise delay, as a share of the period. Spacing errors are from 90 deg and duty errors from 50 %. The buffers' shares are errors already.

For each target the bench prints the mean, the one-sigma and the worst error (with its sign, seed and position) of each share. Each is taken over every measured seed and the four spacings or four duties together. The four spacings of a seed add up to 360 deg, so their mean error is zero. The nominal part is run the same way, and its figures are printed but do not enter the spread.

| Figure | Meaning |
|---|---|
| `held_vctrl_v` | vctrl that the hold switch holds, where the search counts |
| `<part>_<F>_band`, `_other_band`, `_vctrl_v`, `_reached` | the retune of part (nominal, s1, s2, ...) at target F (3ghz, 4ghz) |
| `<part>_<F>_ghz`, `_offset_pct` | measured clk0 frequency and its distance from the retune's |
| `<part>_<F>_spacing_<P>_<share>_deg` | spacing P (0_90, 90_180, 180_270, 270_0) of each share |
| `<part>_<F>_duty_<C>_<share>_pct` | duty of clock C of each share |
| `<F>_<spacing or duty>_<share>_mean`, `_sigma`, `_worst`, `_worst_seed` | the spread over seeds |
| `failed`, `unreachable`, `off_target` | counts, each seed and target also named |
| `<part>_ngspice_minutes` | wall time of the part's own ngspice runs |

With `--keep-going` a seed that fails at one target (an ngspice error, too few edges, or a run that does not settle) is named and counted, and its other target still runs. The message names the run that failed (its band and vctrl, or the measuring run), and a failed run is not run again when the other target's search reads the same band. The spread is taken over the others. The nominal part must not fail. `--workers` sets how many ngspice runs go at once. Every part has its own thread, and the runs wait for a free slot, so every slot stays busy while a part's search waits on its last run.

## Results

All figures are from the schematic, from `.venv/bin/python benches/seeds_sweep.py --seeds 8 --workers 2 --bench quadrature_seeds --corner C`, run at tt, ss_hot and ff_cold side by side on commit 3da80e9 (nominal and seeds 1 to 8, six ngspice runs at once on a machine shared with other work). The 50-seed run at tt was not run, because it would not have finished in the time we had.

Spacing error (deg from 90), one sigma and worst with its seed:

| Corner | Target | Seeds | Total | Ring | Buffers |
|---|---|---|---|---|---|
| tt | 3.0 GHz | 8 | 10.04, +22.14 (seed 4) | 9.28, -23.94 (seed 4) | 4.75, -8.62 (seed 6) |
| tt | 4.0 GHz | 7 | 9.68, +19.43 (seed 4) | 8.09, -21.44 (seed 4) | 4.92, +9.14 (seed 8) |
| ss_hot | 3.0 GHz | 8 | 7.69, +14.40 (seed 4) | 5.06, -14.15 (seed 4) | 4.48, +8.36 (seed 8) |
| ss_hot | 4.0 GHz | 8 | 8.96, +17.92 (seed 4) | 6.10, -16.30 (seed 4) | 5.10, +9.42 (seed 8) |
| ff_cold | 3.0 GHz | 5 | 17.99, +41.13 (seed 4) | 17.25, +39.75 (seed 4) | 5.07, +9.01 (seed 5) |
| ff_cold | 4.0 GHz | 5 | 13.35, +28.31 (seed 4) | 13.90, +32.36 (seed 4) | 5.30, +8.56 (seed 4) |

Duty error (% from 50), one sigma and worst with its seed:

| Corner | Target | Seeds | Total | Ring | Buffers |
|---|---|---|---|---|---|
| tt | 3.0 GHz | 8 | 7.07, +16.34 (seed 4) | 6.08, +15.61 (seed 6) | 2.00, -4.61 (seed 2) |
| tt | 4.0 GHz | 7 | 6.85, +16.93 (seed 4) | 5.45, +16.19 (seed 4) | 2.48, -5.42 (seed 2) |
| ss_hot | 3.0 GHz | 8 | 4.82, +11.49 (seed 4) | 3.79, +10.10 (seed 6) | 1.62, -3.66 (seed 2) |
| ss_hot | 4.0 GHz | 8 | 6.26, +14.68 (seed 4) | 5.26, +13.41 (seed 6) | 2.12, -4.54 (seed 2) |
| ff_cold | 3.0 GHz | 5 | 10.03, +25.23 (seed 4) | 8.38, +23.98 (seed 4) | 2.30, -5.14 (seed 2) |
| ff_cold | 4.0 GHz | 5 | 9.43, +20.66 (seed 4) | 8.01, +21.27 (seed 4) | 2.44, -5.33 (seed 2) |

The ring makes most of the spread at every corner and target. Its one sigma is 5 to 17 deg of spacing and 4 to 8 % of duty, against 4.5 to 5.3 deg and 1.6 to 2.5 % for the buffers. The two shares add roughly as independent errors (at tt and 3.0 GHz, the root sum of squares of 9.28 and 4.75 deg is 10.4 deg against 10.04 deg measured). A buffer redesign alone would therefore bring the spacing's sigma down only to the ring's share, about 8 to 9 deg at tt, which is still well outside the trim's 9.6 deg span at the worst seeds. The buffers' share of the duty leans low, by 0.5 % on average at tt and 1.4 to 1.5 % at ff_cold. The nominal part's spacings are within 0.003 deg of 90 at both targets at tt, and its duty is 49.98 % at 3.0 GHz and 50.15 % at 4.0 GHz. Seed 4 is the worst in total at every corner. Whatever its band (0 to 5), its clk0 to clk90 and clk180 to clk270 are long and the other two short (120.8, 51.9, 131.1 and 56.2 deg at ff_cold and 3.0 GHz), the pairing that the design note on the quadrature bench describes.

The earlier reading of the quadrature bench, that the buffers add more error than the ring, came from seed 2 at tt at a fixed band and vctrl. Retuned in the tt run above, seed 2 at 4.0 GHz runs band 0 at 0.335 V, and its ring alone gives spacings of 82.99, 96.70, 86.07 and 94.24 deg against 77.48, 103.19, 83.72 and 95.61 deg at the pins. For that seed the buffers do add most of the error, but over the eight seeds they do not.

### Retune

| Corner | Target | held vctrl | nominal part | seeds' bands | seeds that can leave two bands (kept / other) | largest offset from the retune |
|---|---|---|---|---|---|---|
| tt | 3.0 GHz | 0.3250 V | band 5 at 0.3205 V, 2.997 GHz | 0 to 7 | 2 (4/5), 5 (7/8), 7 (2/3) | 0.30 % (seed 6) |
| tt | 4.0 GHz | 0.3250 V | band 1 at 0.3293 V, 4.004 GHz | 0 to 2 | 5 (2/1) | 1.22 % (seed 4) |
| ss_hot | 3.0 GHz | 0.3024 V | band 6 at 0.2780 V, 2.991 GHz | 3 to 8 | 2 (6/7), 3 (8/7), 4 (5/4), 5 (8/9), 8 (3/4) | 0.37 % (seed 4) |
| ss_hot | 4.0 GHz | 0.3024 V | band 2 at 0.2737 V, 3.986 GHz | 0 to 4 | 1 (0/1), 5 (4/3) | 0.33 % (seed 1) |
| ff_cold | 3.0 GHz | 0.3450 V | band 5 at 0.3359 V, 2.991 GHz | 0 to 8 | 2 (2/3), 5 (8/7) | 0.16 % (seed 2) |
| ff_cold | 4.0 GHz | 0.3450 V | band 0 at 0.3354 V, 3.987 GHz | 0 to 2 | none | 0.61 % (seed 2) |

No seed came out more than 2 % from its retune, so every measured part is the part that was retuned.

Seeds that cannot reach 4.0 GHz in band 0 inside the window are measured at band 0 and 0.45 V:

| Corner | Seed | clk0 at band 0 and 0.45 V |
|---|---|---|
| tt | 1 | 3.966 GHz |
| tt | 8 | 3.754 GHz |
| ff_cold | 8 | 3.000 GHz |

Every seed that was measured reaches 3.0 GHz, and every seed at ss_hot reaches both targets. The failing seeds and targets are the following, each with the run that stopped it. On 3da80e9 the bench's messages named only the seed and the target, so the runs were found from their own outputs in the run's folder.

| Corner | Seed | Target | Run | What happened |
|---|---|---|---|---|
| tt | 6 | 4.0 GHz | band 1 at 0.325 V (search) | clk0 stops high after 4 ns, no edge in the window |
| ff_cold | 1 | 3.0 and 4.0 GHz | band 0 at 0.345 V (search) | not settled after 10 ns, window halves at 3.544 and 3.704 GHz |
| ff_cold | 6 | 3.0 and 4.0 GHz | band 4 at 0.345 V (search) | no edge after 6 ns |
| ff_cold | 7 | 3.0 GHz | band 2 at 0.20 V (curve) | not settled after 10 ns, window halves at 2.900 and 2.888 GHz |
| ff_cold | 7 | 4.0 GHz | band 1 at 0.20 V (curve) | no edge in the stretched window, the ring having run before it |

These are the parts that the ring seed bench finds latched or out of order (the design note on the seed benches), seed 6 latched at tt and ff_cold and seeds 1 and 7 out of order or beating at ff_cold. The quadrature bench's seed 1 at ff_cold does not settle either. A part that stops in the search fails both targets when both searches pass the same band, as seed 1 and seed 6 at ff_cold do. The spread at ff_cold is therefore over five seeds only, and it leaves out the parts whose ring misbehaves.

### Run time

Each part's own ngspice runs took 7.0 to 13.1 minutes (10.4 on average) at tt and ss_hot and 8.6 to 14.1 minutes at ff_cold, apart from seed 6 there (2.6 minutes, failing early), with six runs on the machine at once. A part that runs both targets needs 9 to 17 runs of 8 to 15 ns, most of them search runs at the held vctrl. Each corner took 46 to 48 minutes with two ngspice runs at once, so 50 seeds at one corner take about 85 minutes with six.

## On the matched clock path

The figures above are of the ring and buffers before their groups were built from one-fin instances. On 3d61643
the same bench at 16 seeds and every corner gives 1.52 to 2.23 deg of spacing and 0.51 to 2.06 % of duty one
sigma, the ring's share 0.55 to 1.28 deg and 0.33 to 1.93 % and the buffers' 1.14 to 1.47 deg and 0.28 to
0.35 %, with every seed retuned to both targets and none failing (the design note on matching by instance count,
which has the table). Its decks run on merged groups, and a part's own ngspice runs took 3.4 to 5.5 minutes against 7.0 to 14.1 above.
