# Quadrature bench, before trim

The quadrature bench measures how far the four serializer clocks sit from quadrature under device mismatch. This first part of it runs the ring and buffers with every trim at its mid code and reports the error before any calibration. The detector characterisation, the calibration on those figures and the final run at the chosen codes are not built yet, so the bench prints no error_after_deg and the quadrature_after_trim row stays open.

## How it runs

For each of 3.0 and 4.0 GHz the bench first finds a band and vctrl without mismatch, by the sequencer's binary search with the neighbour check and vctrl solved on the band's three-point curve (openloop.ring_preset). Each point of that search is an open-loop run of the ring with its IP loads (ipdeck.ring_deck), so the bench shares no results with the loop bench. The replica bias's operating point at the chosen vctrl gives the start state.

At that band and vctrl the same deck is then run once without mismatch and once for each of seeds 1 to 4, with mismatch at 15 mV (spice.with_mismatch). Every run saves clk0, clk90, clk180 and clk270 and starts from the bias's operating point without mismatch. The bias inside the mismatched ring settles elsewhere, so we wait 10 ns (the open-loop runs wait 6 ns) and then read the next 8 cycles of clk0. The run fails when the two halves of that window differ by more than 0.05 % in period. In the first runs by hand at tt, seed 1 settled within about 5 ns.

Over those 8 cycles the bench averages the four rising-edge spacings clk0 to clk90, clk90 to clk180, clk180 to clk270 and clk270 to the next clk0, each in degrees of its own clk0 cycle. Each clock's duty is its total high time at half supply over its own first 8 periods after 10 ns. The run without mismatch shows the systematic part and does not enter the worst-case figures.

| Figure | Meaning |
|---|---|
| band_3ghz, vctrl_3ghz, band_4ghz, vctrl_4ghz | operating point from the search without mismatch |
| frequency_F_S_ghz | clk0 frequency of run S (nominal, seed1 .. seed4) at point F (3ghz, 4ghz) |
| spacing_F_S_P_deg | spacing P (0_90, 90_180, 180_270, 270_0) |
| duty_F_S_C_pct | duty of clock C |
| error_before_deg | worst distance of a spacing from 90 degrees, over seeds, both points and the four spacings |
| duty_min_pct, duty_max_pct | least and greatest duty, over seeds, both points and the four clocks |

## Mismatch moves the frequency

Mismatch moves the ring's frequency at a fixed band and vctrl by tens of percent. At tt the 4.0 GHz point runs at 2.894 GHz with seed 1 and 4.238 GHz with seed 3 (table below). Seed 5, in a run by hand of the same deck at tt, ran at 5.001 GHz. The replica bias's outputs move with it. In 8 ns runs by hand of the same deck at tt (band 2 at 0.329873 V) with vnb and vpb saved, vnb was 326.1 mV without mismatch and 313.9, 321.3 and 353.5 mV for seeds 1, 2 and 5. The reference in the bias is a constant-gm cell with about 0.1 V on its resistor, so a few millivolts of threshold offset in its pair move its current by several percent. That is the likely cause, but it was not isolated.

The first version of the bench failed on this at both points at tt. Its stop time allowed only 3 % below the target frequency, so seed 1 gave 8 clk0 edges after 10 ns where 9 are needed. The stop time now allows 8 cycles at 60 % of the target.

The bench keeps the band and vctrl found without mismatch, so each seed's figures are at that seed's own frequency, which it prints, and not at exactly 3.0 or 4.0 GHz. In the IP the loop would move vctrl, and the band if needed, to put the mismatched ring on its channel. The quadrature seed bench retunes every seed to its channel and splits its spread into the ring's and the buffers' share (the design note on the quadrature spread over seeds). This bears on the range rows, which are measured without mismatch.

## Search window at 3 GHz

The first run at ff_cold failed in the search for 3.0 GHz. The search chose band 7, whose curve at 0.20 V runs at 2.44 GHz there (read from the 3.33 ns run of the fixed bench), and the open-loop run's 2 ns window held only 4 clk0 edges where the settled check needs 5. The rerun at 1 ps that free_frequency makes on any failure could not help, since the count is set by the frequency. The bench now gives the search a window of 10 cycles of its target (3.33 ns at 3.0 GHz, 2.5 ns at 4.0 GHz) through ring_preset's window argument. The loop bench keeps 2 ns.

## Results

Every figure here is from the schematic, from `signoff sim signoff/cinch_quad.toml quadrature --corner C --out build/signoff/dev-quadrature-C` at each corner, run on a machine shared with other sign-off runs. signoff sim exits 1 in every one, because the bench prints no error_after_deg and quadrature_after_trim is not measured. The other figures are:

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band, vctrl for 3.0 GHz | 12, 0.330669 V | 15, 0.277732 V | 7, 0.320203 V |
| band, vctrl for 4.0 GHz | 2, 0.329876 V | 7, 0.323842 V | 0, 0.366808 V |
| clk0 without mismatch, 3.0 and 4.0 GHz points | 3.004, 4.005 GHz | 2.984, 3.999 GHz | 2.994, 4.050 GHz |
| clk0 with seeds 1 to 4, 3.0 GHz point | 2.222 to 3.202 GHz | 2.468 to 3.150 GHz | 1.911 to 3.192 GHz |
| clk0 with seeds 1 to 4, 4.0 GHz point | 2.894 to 4.238 GHz | 3.384 to 4.204 GHz | 2.547 to 4.220 GHz |
| error_before_deg | 17.690 | 13.737 | 23.017 |
| where | 4.0 GHz, seed 3, clk270 to clk0 | 4.0 GHz, seed 2, clk90 to clk180 | 4.0 GHz, seed 3, clk270 to clk0 |
| duty_min_pct | 42.152 | 44.025 | 40.235 |
| duty_max_pct | 62.574 | 57.557 | 64.844 |
| quadrature_minutes (the bench's own timer) | 8.71 | 7.33 | 9.38 |

These figures are from the replica bias before its reference amplifier and R7. On the present cell the clean-clone CI run of b071d3a (schematic) gave error_before_deg 29.415, 19.449 and 35.083 degrees and duties from 38.908 to 63.466 % at tt, from 44.069 to 60.861 % at ss_hot and from 36.252 to 63.139 % at ff_cold, in 7.8, 7.3 and 8.0 minutes.

Without mismatch every spacing is within 0.03 degrees of 90 and the four duties agree within 0.01 %, at 49.3 to 50.7 %. The vctrl solved on the three-point curve puts the run without mismatch within 1.3 % of its target (4.050 GHz at ff_cold), since the bench takes no refining step as the loop bench does on the whole IP.

The spacings and duties at tt, from the same run:

| Point | Seed | clk0 (GHz) | 0 to 90 | 90 to 180 | 180 to 270 | 270 to 0 | clk0 duty | clk90 duty | clk180 duty | clk270 duty |
|---|---|---|---|---|---|---|---|---|---|---|
| 3.0 GHz | none | 3.004 | 90.00 | 90.00 | 90.00 | 90.00 | 49.98 | 49.98 | 49.98 | 49.98 |
| 3.0 GHz | 1 | 2.279 | 85.67 | 98.57 | 77.35 | 98.42 | 55.06 | 57.27 | 53.10 | 60.29 |
| 3.0 GHz | 2 | 2.974 | 79.73 | 103.51 | 78.30 | 98.46 | 45.49 | 48.94 | 43.20 | 48.89 |
| 3.0 GHz | 3 | 3.202 | 102.00 | 80.12 | 103.27 | 74.61 | 52.19 | 47.27 | 51.51 | 46.13 |
| 3.0 GHz | 4 | 2.222 | 97.63 | 79.42 | 100.21 | 82.73 | 58.67 | 49.59 | 58.51 | 50.44 |
| 4.0 GHz | none | 4.005 | 90.00 | 90.00 | 90.00 | 90.00 | 50.15 | 50.15 | 50.15 | 50.15 |
| 4.0 GHz | 1 | 2.894 | 84.53 | 99.73 | 74.84 | 100.89 | 56.97 | 58.93 | 55.07 | 62.57 |
| 4.0 GHz | 2 | 3.948 | 76.56 | 107.26 | 75.52 | 100.66 | 44.68 | 49.21 | 42.15 | 49.34 |
| 4.0 GHz | 3 | 4.238 | 103.50 | 78.58 | 105.61 | 72.31 | 53.13 | 47.79 | 52.49 | 46.30 |
| 4.0 GHz | 4 | 2.894 | 99.83 | 77.06 | 102.22 | 80.88 | 60.46 | 50.26 | 60.27 | 51.54 |

Spacings are in degrees and duties in percent.

The errors are far larger than the plan's 1.5 degree sigma and than the delay trim, which spans 9.6 degrees at 3 GHz at tt (the design note on the quadrature buffer). They come in pairs. clk0 to clk90 moves with clk180 to clk270, and clk0's duty with clk180's, so the even and odd stages of the ring and their buffers are mismatched as two groups. A run by hand of the seed 2 deck at tt (band 2 at 0.329873 V, the 4.0 GHz point of an earlier search) that also saved ph0, ph2, ph4 and ph6 gave spacings of 85.26, 97.09, 83.05 and 94.60 degrees at the ring nodes (their falling edges) against 76.56, 107.26, 75.52 and 100.66 at the buffer outputs, and duties of 47.8 to 51.4 % against 42.2 to 49.3 %. The buffers therefore add more error than the ring for that seed. Over eight seeds, each retuned to its channel, the ring's share is the larger at every corner (the design note on the quadrature spread over seeds). Their devices are single instances (2 to 28 fins), each with its own 15 mV, and the first inverter is driven by the ring's starved edges. Sizing them against the 50-seed spread is pending, as is the trim range that follows from it.

## Time step

The seed runs use the open-loop runs' 2 ps. One deck (tt, 4.0 GHz point, band 2 at 0.329873 V, seed 2) was run by the bench at 0.5, 2 and 3 ps with `.venv/bin/python benches/quadrature.py --target-ghz 4 --band 2 --vctrl 0.329873 --seed 2 --step-ps S`, outside sign-off. These runs skip the search, so the later change of its window does not enter them.

| Step | clk0 without mismatch | Seed 2: clk0 | Spacings (deg) | Duties (%) | Wall time |
|---|---|---|---|---|---|
| 0.5 ps | 4.00488 GHz | 3.94794 GHz | 76.545, 107.266, 75.523, 100.666 | 44.685, 49.215, 42.159, 49.348 | 201 s |
| 2 ps | 4.00457 GHz | 3.94787 GHz | 76.556, 107.263, 75.521, 100.660 | 44.682, 49.206, 42.152, 49.341 | 69 s |
| 3 ps | 4.00416 GHz | 3.94781 GHz | 76.569, 107.261, 75.519, 100.651 | 44.678, 49.196, 42.145, 49.332 | 49 s |

At 2 ps every spacing is within 0.011 degrees and every duty within 0.009 % of the 0.5 ps run. 3 ps is within 0.024 degrees and 0.019 %, but at ff_cold (a run by hand of the bench under that corner, band 0 at 0.362653 V, its first deck, without mismatch) ngspice stopped at 3 ps on "timestep too small", and the bench's fallback reran it at 1 ps. So the bench stays at 2 ps, which has run at every corner.
