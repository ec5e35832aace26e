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
out, and so are the quadrature rows, whose bench is not built.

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
past it. That is not done yet, and the rows stand on the pending list as project rows. The benches'
frequency windows now stretch to four periods on a slow band, so slow bands are measured instead of failing
(the design note on measurement windows), and the run of 931a3cf above is on those windows.
