# Feedback divider

The divider gives one fb cycle for every N = 2P + S clock cycles, with P = 6 and S from 0 to 4, so N runs from 12 to 16. A TSPC divide-by-2/3 prescaler clocks a three-bit Johnson counter, which steps once per prescaler cycle, so every fb cycle holds exactly six prescaler cycles. A static decode holds the prescaler's mc low in S of the six counter states, and the prescaler divides by 3 in each of those cycles and by 2 in the others. There is no separate swallow counter and nothing to reload, so no fb cycle depends on the one before it.

## Prescaler

tspc_23 is two TSPC flops with their logic folded into the input latch: u next = NOR(u, v) and v next = NOR(mc, out), where out = not u. With mc high, v stays low and u toggles (divide by 2). With mc low, (u, v) runs 00, 10, 01 and back to 00 (divide by 3). mc is sampled on the clock edge that ends the cycle in which u is high, and the same edge makes out rise and steps the counter. The counter and the decode therefore have two clock periods (333 ps at 6 GHz) before the next sample.

u is never high for two cycles in a row. A TSPC output that stays high across a clock edge dips while its precharged node discharges, and because u never does this, out carries no false edge into the counter clocks. Both flops leave any start state within two clock cycles (11 goes to 00 or 01, and 01 goes to 00).

## Counter

The counter is three tspc_dff flops on out, with d1 = q0, d2 = q1 and d0 = not(q0b q1 + q2) from aoi21. Its states (q0 q1 q2) run 000, 100, 110, 111, 011, 001. The q0b q1 term sends the two states off the cycle back into it (010 goes to 001, and 101 goes to 010 and then 001). A counter of bare inverting TSPC stages cannot be made self-starting this way, because an antitone next-state map always keeps a fixed point or a two-state loop. This is why tspc_dff carries its q buffer.

fb follows q2, the q buffer of the last flop, through a tap_buffer, and rises once per cycle (from 110 to 111). Its rising edge is the one that the PFD uses, and its duty cycle is 50 % of the prescaler cycles, not of the clock cycles.

## Mode decode

swallow_decode gives mc = not(s0 q0 q1b + s1 q0b q1b + s2 (q0 + q2b)), a single complex gate of 16 devices.

| Bit | Counter states with mc low | Count |
|---|---|---|
| s0 | 100 | 1 |
| s1 | 000, 001 | 2 |
| s2 | 000, 100, 110, 111 | 4 |

The s0 and s1 sets are disjoint, so S = 3 swallows three states. The s2 set overlaps both, which is harmless because S never exceeds 4. By the same logic, codes 5, 6 and 7 would give N = 16, 17 and 17, and the register block refuses them.

## Ports and devices

| Cell | .subckt line | Devices |
|---|---|---|
| divider (spice/divider.sp) | `.subckt divider clk s0 s1 s2 fb vdd vss` | 79 |
| tspc_23 | `.subckt tspc_23 clk mc out vdd vss` (mc low selects divide by 3) | 24 |
| tspc_dff | `.subckt tspc_dff d clk q qb vdd vss` | 11, used 3 times |
| aoi21 | `.subckt aoi21 a1 a2 b y vdd vss` | 6 |
| swallow_decode | `.subckt swallow_decode s0 s1 s2 q0 q0b q1b q2b mc vdd vss` | 16 |

s0 to s2 are static, with s2 as the MSB of S = N - 12. Every device is lvt at L=20n and nfin=2, except the prescaler's out inverter at nfin=3, which clocks the three counter flops. No device in the divider needs matching, so none is built from repeated instances. clk drives eight gates of nfin=2, four in each prescaler flop.

## Results

`benches/blocks/divider_char.py` drives clk through an inverter pair (nfin 2 and 4) from a 10 ps-edge pulse, loads fb with 2 fF, and starts each run with the counter in an illegal state (010 or 101) and both prescaler flops set. It counts clk rising edges between fb rising edges, discards two fb cycles and requires the next eight to equal N. The clk-to-fb delay runs from the clk edge that launches the prescaler output edge to the fb edge that follows. Power is the mean current of the divider's own supply over the eight cycles.

`.venv/bin/python benches/blocks/divider_char.py --corner CORNER` on the divider with its fb buffer gives:

| Corner | Counts, N = 12 to 16 at 4 GHz, 16 at 6 GHz, 12 at 1.5 GHz | Start-up | clk-to-fb delay | Power at 4 GHz |
|---|---|---|---|---|
| tt | all eight cycles equal N in every case | at most 1 fb cycle | 42.3 ps | 6.0 to 6.5 uW |
| ss_hot | all equal N | at most 1 | 59.3 ps | 5.7 to 6.1 uW |
| ff_cold | all equal N | at most 1 | 31.6 ps | 6.8 to 7.4 uW |

The delay changes by less than 0.4 ps with N and frequency, and by under 1 fs from cycle to cycle. The counted fb period is exactly N clock periods in every case. A run takes 4 to 17 s here, and the three corners take about 4 minutes.

fb leaves through a tap_buffer (inverter pair, nfin 2 and 3) from the last flop's output q2, which also closes the counter's loop. Without it, fb rose slowly near the rail, and the PFD read that as a few ps of extra phase (see the design note on closing the loop in two runs). The buffer added 4 to 5.5 ps to the delay. The further runs below were made before the buffer was added, and their delays are from the divider without it.

Further runs of the same script:

| Command options | Result |
|---|---|
| `--all-states --corner tt` | all 32 start states of the five flops count N = 13 from the first or second fb cycle |
| `--corner ss_cold --corner ff_hot` | every case counts right, delay 46.1 ps (ss_cold) and 34.5 ps (ff_hot) |
| `--netlists DIR --corner ss_hot --corner ff_cold`, cells netlisted with `tools/wireload.py --factor 2` | every case counts right, delay 61.0 ps (ss_hot) and 30.1 ps (ff_cold) |
| `--corner ss_hot --ratio 16 --frequency 6 --clock-load 6` | counts right with clk edges of 44 ps (20 to 80 %) |
| `--corner ss_hot --ratio 16 --frequency 20`, and `--ratio 12` | counts right at 20 GHz |
| `--corner ff_hot --ratio 12 --frequency 0.5`, and ss_hot | counts right |
| `--corner ff_hot --ratio 12 --frequency 0.2`, and ss_hot | fails: 8 clock cycles per fb cycle |

The lower limit comes from leakage. At 0.2 GHz the TSPC nodes float for 2.5 ns and more and lose their state, so fb comes every 8 clock cycles, while at 0.5 GHz they hold. This leaves a factor of 3 below the 1.5 GHz floor at 125 C.

## Not run

No mismatch run was made, since the divider has no matched devices. The clk edges at the divider come from the bench's inverter pair, not from the ring's tap buffer, and the divider has not been simulated inside the loop or from an extracted layout.
