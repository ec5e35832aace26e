# The corners' crossings

The locked corners pair slow transistors with hot, low supply and slow passives, and fast transistors with
cold, high supply and fast passives. The specification also asks for the crossings of those ranges. `make
crossings` writes a configuration of the locked rows at four crossing corners (tools/crossings_config.py,
into build/) and runs it through `signoff run`, outside CI. The corners are:

| Corner | Transistors | vdd | Temperature | rscale, cscale |
|---|---|---|---|---|
| ss_cold | ss | 0.665 V | -40 C | 1.15 |
| ff_hot_low | ff | 0.665 V | 125 C | 0.85 |
| ss_hot_fast_rc | ss | 0.665 V | 125 C | 0.85 |
| ff_cold_slow_rc | ff | 0.735 V | -40 C | 1.15 |

Rows set at the typical corner only (power, lock_typical, the known-answer, logic and flow rows) are left
out.

## The cold crossings' benches run again on f9e8e42 and 5ec793a

Two of the three causes below were looked into on their own benches, by `signoff sim
build/crossings/cinch_quad_crossings.toml BENCH --corner C` (schematic, not a sign-off), with the rest of the
crossings not run again.

- **agreement_peak.** The whole IP on transistors overshot the model at every crossing, and it corrected less
  than the model in its first cycle and more after, as a loop with more delay does. The ring's frequency trails
  vctrl through the replica bias by 0.6 to 1.2 ns, which the model did not carry. It now does, as a delay
  measured at each corner (the design note on the model bench, The ring's control lag). Attempt 1 on this row:

  | Crossing | lag at the preset | peak error before, after | rise error before, after | transistor and model overshoot |
  |---|---|---|---|---|
  | ss_cold | 0.845 ns (band 0, 0.413 V) | 27.33, 20.45 % (missed) | 7.39, 4.36 % | 9.252, 7.359 ps |
  | ff_cold_slow_rc | 0.634 ns (band 0, 0.438 V) | 20.22, 14.72 % | 5.33, 6.90 % | 9.937, 8.474 ps |

  The loop bench took 27.4 and 29.3 minutes, two runs side by side with one model bench. lock_corners and
  reference_spur were met in both (spur -80.65 and -81.66 dBc). ss_cold still misses by 0.45 points. What
  makes up the rest there was not found; an extra delay fitted to the whole IP's cycles wanted 1.25 to 1.5 ns.
- **Model bench at ss_cold.** The frozen bias point that failed (band 0 at 0.412 V, instant 12 of 16) went to NaN
  in its operating point with every node shunted by 1 TOhm; the ASAP7 cards set shmod=0, so the devices'
  thermal nodes have no path but that shunt. Run alone it failed the same way and solved with 1 GOhm, which
  moved the noise at three other instants by under 3e-5 (the design note on the noise inputs). The frozen decks
  now use 1 GOhm. The bench's first run after that stopped on the new control-lag run at 0.20 V, where a 10 mV
  step moved the ring by only 0.195 %; the lag is now read with 20 mV at the locked vctrl. Run again on 5ec793a (21.4 minutes, alone), the bench met every model row at ss_cold: crossover 9.64 to 12.52 MHz, least margin 59.41 deg, jitter 2.867 ps, lock time 4.368 us, with a lag of 0.989 ns at 0.291 V and 0.853 ns at 0.412 V (band 0).
- **Quadrature at ff_cold_slow_rc** was not run again; seed 1's ring wanders between modes there, as some
  mismatched parts do at ff_cold (the design note on the ring's latched state).

## What the run of b6b20e5 gave

The first design attempt below, the band bank at an 8 fF unit and 4 fins a fF, is now in the IP. It had been
held back because the model bench at ff_cold stopped on the pump's charge line, and that stop turned out to be
the charge run's own: trap's ringing on the held source's current drifted ngspice's integral (the design note
on the pump, Failures on the way). With the source through 10 Ohm onto 10 pF (e37844f) the charge line holds
within 1.8 % at that point. The ring bench's start-up check now reads the phase order over the last four
periods of a 16 ns run instead of the last nanosecond of 7 ns (the design note on the ring testbench's start).

`make crossings` on b6b20e5 (schematic, `signoff run` on 8 cores with one other ngspice run beside it) took
56 minutes and ended SIGNOFF FAIL with 6 of 13 rows passed. The ring_frequency retry of ef951b6 (a point that
has not settled runs again with 10 ns of settling) was committed while it ran, so the loop benches, which
started later, ran with it; it changes nothing for a point that settles.

| Row | Limit | ss_cold | ff_hot_low | ss_hot_fast_rc | ff_cold_slow_rc |
|---|---|---|---|---|---|
| range_low | at most 3.0 GHz | 1.029 | 2.781 | 2.827 | 1.007 |
| range_high | at least 4.0 GHz | 4.320 | 7.331 | 7.517 | 4.126 |
| band_overlap | at least 10 % | 80.50 | 82.62 | 70.05 | 87.38 |
| supply_tie | at most 6 ps | 2.044 | 2.794 | 2.277 | 2.388 |
| bandwidth_low | at least 5 MHz | no value (1) | 8.94 | 6.35 | 11.93 |
| bandwidth_high | at most 20 MHz | no value (1) | 11.72 | 8.80 | 14.52 |
| phase_margin | at least 45 deg | no value (1) | 60.25 | 55.44 | 60.60 |
| jitter | at most 4 ps | no value (1) | 2.182 | 2.796 | 2.370 |
| lock_time | at most 5 us | no value (1) | 4.380 | 4.408 | 4.384 |
| lock_corners | 1 | 1 | 1 | 1 | 1 |
| agreement_rise | at most 20 % | 7.39 | 10.98 | 8.30 | 5.33 |
| agreement_peak | at most 20 % | 27.33, missed | 12.31 | 11.57 | 20.22, missed |
| quadrature_before_trim, duty (stretch) | | measured | measured | measured | no value (2) |

Frequencies are in GHz. The start-up check passed at every crossing, and the range now holds at all four, with
the slowest band 7.3 and 5.8 % under 3.0 GHz at ff_hot_low and ss_hot_fast_rc and band 0 3.2 % over 4.0 GHz at
ff_cold_slow_rc. supply_tie also meets its 4 ps stretch goal at every crossing.

1. In the run, band 0 at 0.428 V drifted 0.07 % across its window ("not settled", 4.13985 against 4.14285 GHz).
   Run again by itself on ef951b6 (`signoff sim build/crossings/cinch_quad_crossings.toml model --corner
   ss_cold`, 22 minutes), the search got past that point, and the bench then stopped in the jitter's frozen
   bias points: at the 13th of 16 points of band 0 at 0.412 V the operating point with the ring nodes held
   failed ("Timestep too small", singular matrix at a tap buffer's thermal node). Not looked into further.
2. Seed 1 at the 3.0 GHz point (band 1 at 0.361 V) did not settle. Run again by itself on 94de2bc, which
   waits 30 ns instead of 10 before measuring an unsettled seed, it still drifted (2.719 against 2.753 GHz).
   Its clk0 period wanders from 307 to 460 ps from one cycle to the next for the whole 35 ns, around a mean of
   about 2.7 GHz, so the ring of that part does not run in one clean mode at that crossing. Not looked into
   further.

The transistor loop overshoots more than the model at every crossing (9.25 against 6.72 ps at ss_cold, 9.94
against 7.93 ps at ff_cold_slow_rc), and the two cold crossings miss agreement_peak. Why the model's
overshoot falls short most at cold was not looked into.

## What the run of 931a3cf gave

The run on the present cells (replica bias with its reference amplifier and R7, the degenerated pump) used
`signoff run build/crossings/cinch_quad_crossings.toml -j 4` beside other work and took 66 minutes. It ended
SIGNOFF FAIL with 0 of 13 rows passed, and the README's crossings table gives every figure. The slowest band
still starts at 3.72 GHz (ff_hot_low) and 3.90 GHz (ss_hot_fast_rc), and band 0 tops out at 3.945 GHz at
ff_cold_slow_rc, so the range misses by about as much as before (the reference amplifier did not change the
1/(RC) dependence). The windows now stretch with the period, so the ring bench gave its range at every
crossing, but at ss_cold it stopped on start_order_ok = 0: the ring did not come up in order from its bias
ramp there. Where a band for the channel exists (ff_hot_low and ss_hot_fast_rc) the loop locked, supply_tie
was 2.611 and 1.613 ps, and agreement_rise was 24.05 % (missed) and 18.77 %.

## What the run of 3967121 gave

One run on the schematic, with `signoff run ... -j 4` beside another sign-off run, took 28 minutes and ended
SIGNOFF FAIL: of the 12 rows it judges, none has a value at all four crossings.

| Row | Limit | ss_cold | ff_hot_low | ss_hot_fast_rc | ff_cold_slow_rc |
|---|---|---|---|---|---|
| range_low | at most 3.0 GHz | no value (1) | 4.046, missed | 4.064, missed | no value (2) |
| range_high | at least 4.0 GHz | no value (1) | 7.493 | 7.445 | no value (2); band 0 at 0.45 V gave 3.859 |
| band_overlap | at least 10 % | no value (1) | 92.17 | 86.89 | no value (2) |
| supply_tie | at most 6 ps | 1.345 | no value (3) | no value (3) | no value (3) |
| lock, agreement, spur | | no value (4) | no value (5) | no value (5) | no value (4) |
| bandwidth, margin, jitter, lock time | | no value (4) | no value (5) | no value (5) | no value (4) |

1. The ring bench's start deck had not started the ring 7 ns after the supply ramp: every phase sat near
   30 mV until 6 ns and rose together after, so the replica bias's start-up is slower than 7 ns at ss and
   -40 C with slow passives.
2. Band 5 at 0.20 V ran at 1.75 GHz, which leaves only four rising edges in the 2.5 ns window, and the bench
   stopped. The bench's windows are set in nanoseconds and hold too few cycles below about 2 GHz.
3. The supply bench's search did not find 4.0 GHz: at ff_hot_low and ss_hot_fast_rc the slowest band starts
   above it, and at ff_cold_slow_rc the fastest band ends below it.
4. The open-loop windows of the loop and model benches (2 ns and 2.5 ns) held four edges at the slow bands
   of the search, as in (2).
5. The band search ends at band 15, whose curve starts at 4.05 GHz, so neither 3.0 nor 4.0 GHz is inside
   the window.

## What it means

The tuning range does not cover 3.0 to 4.0 GHz at the crossings. The ring's current follows the replica
bias's resistors (the constant-gm reference's current goes as 1/R squared, and the replica sets the
starve current through R3), and the band capacitors are ideal capacitors that scale with cscale, so the
ring's frequency goes roughly as 1/(RC) of the passives. With R and C both at 0.85 and hot silicon the
slowest band's lowest point rose from 2.79 GHz (ss_hot, passives at 1.15) to 4.06 GHz (ss_hot_fast_rc), and
with both at 1.15 and cold fast silicon band 0 topped out at 3.86 GHz. The locked corners never pair fast
passives with hot silicon or slow passives with cold, which is why they pass with margin. A fix must take
the passives' spread out of the frequency (for example a ring current set from the iref pin instead of an
on-chip resistor, and band capacitors from devices rather than ideal capacitors) or widen the bands' span
past it. The first recorded attempt, below, widens the bands' span and is now in the IP. The rows stand on the pending list as project rows. The benches'
frequency windows now stretch to four periods on a slow band, so slow bands are measured instead of failing
(the design note on measurement windows), and the run of 931a3cf above is on those windows.

## Attempt 1: a wider band bank (taken)

This attempt was first kept out of the IP (branch bandbank, commits 577bff6 to dec8d9a, merged without its
changes in 75f12ba), because with it the model bench at ff_cold stopped on the pump's charge line (Supply and
model, below). That stop was the charge run's own, and the band cell went into the IP in bf1106a, the same
change as 577bff6. The figures below are from the branch.

The first design attempt against the crossings leaves the bias alone and widens the band bank
(cells/band_cell.sch) until its span covers the passives' spread. The unit capacitor goes from 4 to 8 fF, so
the slowest band carries twice the capacitance, and the switches go from 16 to 4 fins a fF, so band 0 carries
less off-state capacitance. Every bit keeps the same RC.

| Bit | Capacitor before | Capacitor now | Switch before | Switch now |
|---|---|---|---|---|
| b0 | 4 fF | 8 fF | nfin=64 | nfin=32 |
| b1 | 8 fF | 16 fF | nfin=128 | nfin=64 |
| b2 | 16 fF | 32 fF | nfin=256 | nfin=128 |
| b3 | 32 fF | 64 fF | nfin=512 | nfin=256 |

### Sizing

The sizes were worked out from single points of the ring bench's deck at the two points that bind, band 15
at 0.20 V at ss_hot_fast_rc and band 0 at 0.45 V at ff_cold_slow_rc. Each point was run by hand through the
bench's own ring_frequency at the crossing (corners.at_corner), on the schematic of 965f30a with the band
cell's values edited, about 9 s a point. The edited cells were not committed.

At ss_hot_fast_rc the period of band 15 grows in a straight line with the unit capacitor:

| Unit | 4 fF | 6 fF | 8 fF |
|---|---|---|---|
| band 15 at 0.20 V | 3.904 GHz | 3.275 GHz | 2.824 GHz |
| period | 256.2 ps | 305.3 ps | 354.2 ps |

That is 1.92 ps for every fF of band capacitance on a node (15 units at cscale 0.85), on top of about 158 ps.
Reaching 333 ps (3.0 GHz) takes 91 fF on a node, a unit of 7.1 fF, and 8 fF leaves 5.7 % of margin. At
ff_hot_low the same band ran at 3.716 GHz with the old bank, below ss_hot_fast_rc, so that crossing binds
less.

Band 0 is set by the switches' off-state capacitance, which sits in series with each capacitor. At
ff_cold_slow_rc, with the 4 fF unit, band 0 at 0.45 V gave:

| Switch fins a fF | 16 | 8 | 4 | 2 | about 0.26 (15 fins in all) |
|---|---|---|---|---|---|
| band 0 at 0.45 V | 3.945 GHz | 4.135 GHz | 4.251 GHz | 4.316 GHz | 4.377 GHz |

The 960 fins of the old bank cost 25 ps of a 254 ps period. Doubling the unit at the old 16 fins a fF would
have doubled that and moved band 0 further below 4.0 GHz, so the switches had to shrink. At 4 fins a fF the 8 fF bank has
480 fins, as the 4 fF bank at 8 fins a fF, and band 0 gave 4.124 GHz (3.1 % over 4.0). The on-resistance, four
times higher than before, costs little: band 15 at ss_hot_fast_rc went from 3.904 to 3.912 GHz when the 4 fF
bank went from 16 to 4 fins a fF. With
the chosen bank the hand points gave 2.830 GHz at ss_hot_fast_rc and 2.781 GHz at ff_hot_low.

### Results

Every figure below is from the schematic. The runs at 577bff6 are `signoff sim signoff/cinch_quad.toml ring
--corner C` at the locked corners and `signoff sim build/crossings/cinch_quad_crossings.toml ring --corner C`
at the crossings (configuration from tools/crossings_config.py), one bench at a time with two running side by
side, each about 6.5 to 7 minutes. The figures before are from the README's results table (clean-clone CI
run of 0964f47) at the locked corners and from the run of 931a3cf at the crossings.

| Corner | range_low before | now | range_high before | now | band_overlap before | now |
|---|---|---|---|---|---|---|
| tt | 2.252 | 1.604 | 5.235 | 5.467 | 92.94 | 83.05 |
| ss_hot | 2.578 | 1.777 | 5.748 | 6.012 | 86.86 | 69.35 |
| ff_cold | 2.160 | 1.604 | 5.036 | 5.241 | 95.70 | 89.41 |
| ff_hot_low | 3.716, missed | 2.781 | 7.064 | 7.332 | 92.87 | 82.63 |
| ss_hot_fast_rc | 3.904, missed | 2.830 | 7.222 | 7.525 | 87.48 | 70.05 |
| ff_cold_slow_rc | 1.422 | 1.005 (1) | 3.945, missed | 4.124 (1) | 94.73 | 87.40 (1) |
| ss_cold | 1.519 (2) | 1.030 (1) | 4.153 (2) | 4.324 (1) | 91.76 (2) | 80.52 (1) |

Frequencies are in GHz and overlaps in %.

1. The bench stopped in its start-up check, whose window held one edge of ph0, and gave no range. The
   figures are from the bench's own band curves (blocks.band_curve, the ring bench's band_summary) run by hand
   at the crossing on the schematic of 577bff6, 48 points as the bench runs them, without the start-up. The
   start is covered below.
2. The bench printed these but stopped on start_order_ok = 0, so the rows took no value.

The range now holds at ff_hot_low and ss_hot_fast_rc, with the slowest band 7.3 % and 5.7 % under 3.0 GHz,
and band 0 reaches 4.124 GHz at ff_cold_slow_rc, 3.1 % over 4.0 GHz. That crossing is now the tightest: only
band 0 reaches 4.0 GHz there, at about 0.436 V, near the top of the 0.20 to 0.45 V window, and band 1 tops out
at 3.774 GHz. The ring's spread under mismatch (the design note on the ring under mismatch) is far larger than
that margin.

The span is wider everywhere, so fewer bands serve 3.0 to 4.0 GHz at each corner: bands 0 to 9 at tt, 2 to 9
at ss_hot, 0 to 11 at ff_cold, 6 to 15 at ff_hot_low and 7 to 15 at ss_hot_fast_rc. The period grows by about
the same step from code to code, so the least overlap is now between bands 0 and 1 at every corner. It fell to
69 % at ss_hot, still far above 10 %. The bands' gain spreads more than before, from 7.39 GHz/V in band 0 to
3.30 GHz/V in band 15 at tt (the bench's fit over the window), where the old bank gave about 6.7 to 4.4.

### Start-up at the cold crossings

At ff_cold_slow_rc and ss_cold the ring bench stopped in its start-up check with "frequency needs two edges
or more", before it measured any band. The check runs band 7 at 0.325 V for 7 ns from a supply ramp and reads
the phase order from 6 to 7 ns. The bench's start deck, run by hand to 12 ns at each crossing on the schematic
of 965f30a (old bank) and 577bff6 (new bank), gives these rising edges of ph0:

| Crossing | Bank | First edges of ph0 | Order from 11 to 12 ns |
|---|---|---|---|
| ff_cold_slow_rc | old | 4.81, 5.65, 6.19, 6.69, 7.16 ns | in order |
| ff_cold_slow_rc | new | 4.88, 5.79, 6.43, 7.02, 7.58 ns | in order |
| ss_cold | old | 7.20, 8.13, 8.65, 9.09 ns | in order |
| ss_cold | new | 7.29, 8.30, 8.89, 9.45 ns | in order |

The ring starts, in order, with either bank. The replica bias takes about 4.8 ns after the ramp to start it at
ff_cold_slow_rc and 7.2 ns at ss_cold, and the old bank passed at ff_cold_slow_rc with two edges in the window.
Band 7 of the new bank settles at 1.82 GHz at ff_cold_slow_rc (0.325 V), a period of 549 ps, so a window of
1 ns cannot hold the two edges the check needs even once the bias has settled. The check's window would have
to stretch with the period, as the settled windows already do (the design note on measurement windows), and
the bias's start at ss_cold is later than the check's 7 ns. Both belong to the bench and the bias rather
than the band bank, and neither was changed here.

### Supply and model

The bands' gain and the bands that the search chooses both move with the bank, so the supply and model benches
were run at tt and ss_hot, and the model bench at ff_cold, on 577bff6 (`signoff sim signoff/cinch_quad.toml supply --corner C` and
likewise model, schematic, one at a time beside one other bench). The figures before are from the README's
results table.

| Row | Limit | tt before | tt now | ss_hot before | ss_hot now | ff_cold now |
|---|---|---|---|---|---|---|
| supply_tie | at most 6 ps | 1.776 | 1.752 | 1.093 | 1.016 | not run |
| bandwidth_low | at least 5 MHz | 8.65 | 9.48 | 8.32 | 7.05 | no value |
| bandwidth_high | at most 20 MHz | 16.17 | 11.86 | 13.49 | 10.07 | no value |
| phase_margin | at least 45 deg | 61.5 | 63.5 | 61.4 | 63.8 | no value |
| jitter | at most 4 ps | 2.973 | 2.874 | 2.733 | 2.921 | no value |
| lock_time | at most 5 us | 4.404 | 4.324 | 4.380 | 4.416 | no value |

At tt the supply bench's search chose band 1 at 0.3287 V for 3.998 GHz, with the ring and bias at 4.505 mW,
and at ss_hot band 2 at 0.2766 V, with 4.230 mW. The model's channels sit in bands 1 to 5 at tt, with local
gains of 5.85 to 7.87 GHz/V, and in bands 2 to 7 at ss_hot, with 3.61 to 5.33 GHz/V. At tt the crossover now spreads
over 9.48 to 11.86 MHz instead of 8.65 to 16.17 MHz. We read this as the pump's current, which steps with
the band code, following the wider spread of the bands' gain more closely, but that was not checked band by
band. At ss_hot the lowest crossover fell to 7.05 MHz (N = 16, band 2), and the jitter rose to 2.921 ps in
that channel, still inside their limits.

The model bench at ff_cold gave no figures. It stopped after 13 minutes with "charge leaves its line by
0.166 fC, over 3% of 4.737 fC": the PFD and pump's charge against phase error, run at the top channel's band
and vctrl (band 0 at 0.337 V on the new bank), is not straight enough for the bench. The run of 931a3cf stopped
the same way at ss_cold (0.177 fC). The pump is not part of this attempt, so bandwidth, margin, jitter and
lock time at ff_cold are not known for the new bank.

### What is left

When the branch was written, the wider bank met the range at ff_hot_low and ss_hot_fast_rc and kept it at
every corner run, and these were left (the first two and the fourth are answered in the run of b6b20e5 above):

- `make crossings` had not been rerun on it.
- The ring bench stopped in its start-up check at ff_cold_slow_rc and ss_cold.
- 4.0 GHz at ff_cold_slow_rc is reached only by band 0, near the top of the window, with 3.1 % of margin.
- The model bench stopped on the pump's charge line at ff_cold.
- The ring under mismatch still misses 4.0 GHz for some seeds. ring_seeds on 577bff6 (`signoff sim
  signoff/cinch_quad.toml ring_seeds --corner C`, schematic) gave a fast end of 3.696 GHz at tt (3.588 GHz
  in the run of 3840db1) and 3.326 GHz at ff_cold, against at least 4.0, with the fast end spreading 11.4 and
  12.9 % one sigma. Its slow end is met at both (1.965 and 2.026 GHz).
- loop_seeds and the quadrature, power and loop benches were not run on the new bank.

The ring's frequency still goes as about 1/(RC) of the passives. The bank now spans that spread rather than
removing it, at the cost of five or more bands that no channel uses at each corner.
