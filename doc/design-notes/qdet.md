# Quadrature detector

The detector compares rising-edge spacings of the four clocks. Each of its two paths has a gate, an edge-set edge-reset latch whose output falls on a rising edge at its set input and rises on a rising edge at its reset input. Each gate output drives a two-pole RC averager, and a StrongARM comparator clocked by det_clk compares the two averages. The average of a path is vdd (1 - s / 360) for a set-to-reset spacing of s degrees, so it depends on the rising edges alone and a duty difference between the clocks does not move the null. The gate is still an exclusive-or of two rising-edge toggles, so the block works like the XOR detector it replaces, with half its gain (2 vdd / 360 a degree, 3.9 mV at tt).

The swap pin is a chop. It exchanges the clock assignments of the two gates at their inputs, so every decision inverts while the offsets of the gates, averagers and comparator keep their sign. The logic nulls each quantity once in each pass and keeps the mean code, and those offsets cancel in that mean. Only what sits ahead of the gate inputs is left (the splitters and mux legs), and those are built from many small instances.

## Ports and modes

`.subckt qdet clk0 clk90 clk180 clk270 sel0 sel1 duty0 duty1 short swap o0 o1 o2 o3 o4 det_clk det_en det_out vdd vss`

sel0 and sel1 are det_sel[0] and det_sel[1], duty0 and duty1 are duty_sel[0] and duty_sel[1]. The numbers below are the clocks whose rising edges drive each gate input.

| sel1 sel0 | swap = 0: set1, reset1 / set2, reset2 | swap = 1 | det_out = 1 with swap = 0 means | Calibration step |
|---|---|---|---|---|
| 10 | 0, 180 / 180, 0 | 180, 0 / 0, 180 | clk180 is more than half a period after clk0 (clk180 late) | first, trim_180 |
| 00 | 0, 90 / 90, 180 | 90, 180 / 0, 90 | clk0 to clk90 is longer than clk90 to clk180 (clk90 late) | second, trim_90 |
| 01 | 180, 270 / 270, 0 | 270, 0 / 180, 270 | clk180 to clk270 is longer than clk270 to clk0 (clk270 late) | third, trim_270 |
| 11 | duty mode | | the clock picked by duty1 duty0 has a duty above 50 % | duty searches |

det_out is high when the first average is below the second, that is when the first gate spends longer low. The first path therefore goes to the comparator's inverting side, and swap = 1 inverts every decision. In mode 10 both paths sit near vdd / 2, and in the pair modes near 3 vdd / 4, which keeps the NMOS input pair well inside its range.

In duty mode (sel1 sel0 = 11) each gate's output stage passes the duty clock instead of its latch. duty1 duty0 pick the clock (00 clk0, 01 clk90, 10 clk180, 11 clk270). The first path gets its complement and the second path the clock, exchanged by swap, so det_out = 1 means a duty above 50 %. The gates keep running on the mode 10 assignment, which sel1 selects alone. The duty mux takes the clock pins themselves through single-fin tristate legs, because the splitters are built to pass rising edges and delay falling edges by tens of picoseconds. The selected clock then passes three inverters, and transmission gates controlled by swap pick the clock or its complement for each path.

short = 1 joins the two averager outputs through a transmission gate for the offset search. A higher offset code raises the trip point (the second average minus the first at which det_out rises), so det_out = 1 with short set asks for a higher code. The comparator evaluates while det_clk is high, and a NAND latch holds det_out from one rising edge of det_clk to the next.

## Clock paths

Every clock drives one splitter and one leg of the duty mux, and the splitter drives one tristate leg into each of the four gate inputs. The legs are static loads, so each clock pin sees the same load in every mode and swap state, 82 fins (the splitter's first stage of 40 NMOS and 40 PMOS and the duty leg's two) against 12 on the XOR detector. A rising clock edge reaches a gate input through the splitter's first stage, its second-stage PMOS and the data NMOS of the enabled leg. Every matching device is an array of nfin=1 instances.

The first stage is balanced, so it switches near mid-swing, where the pin's edge is steepest and where the bench takes the 0.5 vdd crossing. The first design had 16 NMOS and 4 PMOS there, which switches near the NMOS threshold, low on the buffers' edge (32 ps from 20 to 80 % at tt), and the detector bench found that group alone made the spread of the chopped null (below). Each group was first sized from its sensitivity, found by shifting the group's threshold in a small deck of one clock path at tt (a splitter, five legs and a gate input load, driven by a 12 ps edge into 20 fF). The one-sigma spread of a group is its sensitivity times 15 mV / sqrt(N). The 12 ps edge made these estimates about three times too small for the first stage.

| Group | Instances | Sensitivity (fs/mV) | One sigma (fs) |
|---|---|---|---|
| Splitter first stage, NMOS | 16 | 17 | 64 |
| Splitter second stage, PMOS | 48 | 6.7 | 15 |
| Leg data NMOS | 24 | 8.7 | 27 |
| Leg enable NMOS | 8 | 3.0 | 16 |
| Others (first-stage PMOS, second-stage NMOS, leg PMOS) | 4, 8, 4 + 4 | 0.3 to 0.7 | 2 to 3 each |
| Whole path from one clock pin to one gate input | | | 72 |

The first stage dominates because its input is the slow clock pin. A splitter's spread acts like an error of its clock, while a leg's spread enters once in each pass and is halved by the mean. The estimate from the table was 80 fs one sigma of the middle clock in a pair mode, 0.12 degree at 4 GHz, and about 95 fs in mode 10. The detector bench measured about three times that (below).

Each disabled leg's stack node (between its data device at the rail and its enable device at the output) is held at
its rail by a single-fin clamp, gated by the leg's enable. Without the clamps those nodes floated under toggling
data gates, and their state decided where ngspice's time step collapsed (the design note on time steps). In the
enabled leg the clamp is off, and it adds only its drain's capacitance to a node that the data device drives.

det_en (high only while the calibration runs) gates each splitter's second stage: it is a NAND of the first stage's
output and det_en, with the second stage's 48 PMOS unchanged, an enable PMOS of two instances beside them, and an
enable NMOS of 16 instances under the 8 data NMOS. With det_en low every second stage holds its output high, so
nothing past the first stages switches in lock. The first stages keep running, so each clock pin's load is the
same in calibration as in lock, and a trim code found in calibration sees the load it will run with. The rising
edge still comes through the 48 PMOS alone. The falling edge, which the gates ignore, goes through the stack. det_en
passes two inverters, the second of 4 instances, before the 72 enable fins.

Each leg has its own pair of enable inverters. The decoder's enable nets first went to two legs each, and a static net driven by a minimum inverter bounces when the legs it drives switch. The clock driving two legs in a pair mode then arrived 0.9 ps late. The mode decode itself only sets static levels, so its mismatch moves no edge, and it uses minimum devices.

The detector has 1545 transistors, 435 once parallel instances are merged: 544 in the splitters, 640 in the gate legs, 64 in their enable inverters, 30 in the duty mux, its inverters and swap gates, 104 in the two gates and their output stages, 2 in the short switch, 17 in the comparator, 10 in the offset banks and 10 in their inverters, 8 in the decision latch and 116 in the mode, enable and duty decoders. The clamps and the splitter enable above added 40 clamps, 72 enable devices in the second stages and 10 in det_en's buffer, so the cell now has 1667 transistors.

## Gates

A falling gate input (the leg inverts, so this is the rising clock edge) drives an inverter and a chain of four inverters, and a NAND of the two gives a low pulse about three inverter delays long. The set and reset pulses drive a NAND latch. A pulse starts from the rising clock edge only, and a falling clock edge gives no pulse. The pulse is 16 ps at tt, 24 ps at ss_hot and 11 ps at ff_cold, and it reaches the rail at every corner. It must stay below the smallest spacing a gate sees (70 degrees at 4 GHz is 48 ps), because a set and a reset pulse that overlap leave the latch in neither state.

The latch output reaches the averager through a NAND mux that also carries the duty clock. The gates and the output stage sit past the chop, so they use single devices. The unused latch output drives a dummy NAND, so both latch nodes carry the same load.

## Averager and comparator

Each averager is 30 kOhm, 70 fF, 350 kOhm, 7.5 fF, 100 kOhm, 10 fF. The first resistor is about ten times the output stage's resistance (nfin=4). The averager must settle to 0.1 degree in 8 reference cycles (32 ns) after a step of the whole delay trim range. The figure used here is 25 degrees, a little above the capacitor trim's 22.6 degrees at ss_hot and 4 GHz. The residual scales with the step, so an RC trim of +-8 ps at ff_cold, about twice that at ss_hot (46 degrees), would leave about 0.1 degree. Its ripple, as the comparator samples it at a fixed phase, does not cancel in the chop mean, because the two passes' waveforms differ.

These two needs conflict. A ladder of two RC sections has poles that split by the load of the second capacitor on the first resistor, so for a given slow pole it rejects most ripple when the first capacitor is large and the second small. A search over the four values, with the slow pole limited by the settling figure at ss_hot (rscale and cscale of 1.15 stretch both poles by 1.32), found no passive two-pole averager that gives less than 0.09 degree of ripple in mode 10 at 3 GHz, even with the residual allowed to reach 0.08 degree. The chosen values have poles at 1.7 and 3.3 ns at tt. With the output stage's resistance added to the first resistor, the linear model leaves 0.045 degree of a 25 degree step after 32 ns at ss_hot, and the bench measured 0.052. Mode 10 ripple is twice that of the pair modes, because its two gate outputs are complementary square waves.

The 7.5 fF second capacitor is small against the 40 fF used before, and the comparator's kickback is larger. The kickback is common to both sides and ends with the decision.

The two sections alone left 0.12 degree of mode 10 ripple at tt and 3 GHz and 0.23 degree at ff_cold, which the chop does not cancel, so a third section of 100 kOhm and 10 fF (1 ns) follows them into the comparator. It passes about a twentieth of the ripple at 3 GHz, by the linear model, and adds about 1 ns to the settling. The ripple and the settling have not been measured again with it.

The comparator is unchanged: the input pair is 4 x nmos_lvt nfin=2, L=40n on each side, with the latch, precharge and decision latch as before. The swap switches at its inputs are gone, since the chop now sits at the gate inputs.

## Offset trim

o0..o4 (o4 the MSB) switch series capacitors onto the drain node of the input pair that the second average drives, and their complements switch an identical bank onto the other side. The total load on the two nodes is the same at every code. The capacitors are those of the XOR detector (0.311 to 3.11 fF). Because the chop cancels the comparator's offset, the trim now only keeps each pass's search inside the delay trim's range. The offset search runs with det_sel = 00, where the averages sit near 3 vdd / 4, so the trim is characterised there.

## Figures

All figures are from the schematic, with `benches/blocks/qdet_char.py` run by hand on an uncommitted tree on top of 32f9942, three decks at a time at most on a shared machine. Clocks come from ideal 15 ps edges through tap_buffers, and det_clk also goes through a tap_buffer. Each run starts from an operating point with the averagers and latches held by .ic at their running levels (ff_cold needs `--zero-start`, since its operating point does not converge). The settled level of an averager is read as the mean of its gate output over six whole periods, because nothing draws a steady current from the averager, and the decision is taken at 3 ns (3.5 ns at 3 GHz). Gain and null come from the moved clock at -2 and +2 degrees, once with each swap. The null is the error of the moved clock at which the second average minus the first is zero. Ripple is the largest departure of the averaged difference from its trend over the last two periods, which bounds what the comparator can sample at any fixed phase. Power is the detector's supply alone.

The averager was changed last, from 30 kOhm, 80 fF, 400 kOhm, 7.5 fF to the present 30 kOhm, 70 fF, 350 kOhm, 7.5 fF, after the settling run at ss_hot read 0.115 degree. Means, gains, nulls, common modes and power do not depend on the averager, and the phase-mode decks were not rerun. The ripple figures marked with an asterisk are from the earlier averager, and the present one passes about 1.3 times as much at 3 GHz in the linear model.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Gain at 4 GHz, modes 10 / 00 / 01 (mV per degree) | 3.892 / 3.846 / 3.838 | 3.740 / 3.724 / 3.713 | not run |
| Gain at 3 GHz, modes 10 / 00 / 01 (mV per degree) | 3.868 / 3.819 / 3.814 | not run | 4.011 / 3.955 / 3.949 |
| Null at 4 GHz, swap 0 and swap 1 alike, modes 10 / 00 / 01 (degrees) | 0.110 / -0.096 / 0.050 | 0.077 / -0.109 / 0.114 | not run |
| Null at 3 GHz, swap 0 and swap 1 alike, modes 10 / 00 / 01 (degrees) | -0.009 / -0.080 / 0.050 | not run | -0.049 / -0.095 / -0.017 |
| Decision sign at +-2 degrees, both swaps, every mode and frequency run | correct | correct | mode 01 at +2 degrees with swap 0 wrong, the rest correct (3 GHz) |
| Common mode at 4 GHz, modes 10 / 00 / 01 (V) | 0.376 / 0.551 / 0.551 | 0.365 / 0.533 / 0.532 | 0.385 / 0.568 / 0.568 (3 GHz) |
| Null move for the moved clock at 48 % and 52 % duty, modes 10 / 00 / 01 (degrees) | 0.016 / 0.011 / 0.011 | 0.029 / -0.013 / -0.013 | not run |
| Ripple at 4 GHz, modes 10 / 00 / 01 (degrees) | 0.049* / 0.023* / 0.031 | 0.027* / 0.013* / 0.014* | not run |
| Ripple at 3 GHz, modes 10 / 00 / 01 (degrees) | 0.091* / 0.048* / 0.048* | not run | 0.228 / 0.124 / 0.124 |
| Residual 32 ns after a 25 degree step (degrees) | not run | 0.052 | not run |
| Detector power at 4 GHz, modes 10 / 00 / 01 (uW) | 146 / 143 / 143 | 129 / 127 / 126 | not run |
| Duty gain at 4 GHz, clk0 / clk90 (mV per %) | 14.19 / 14.19 | not run | not run |
| Duty offset at 4 GHz, swap 0 / swap 1 (% of duty), clk0 | -0.63 / -0.67 | not run | not run |
| Duty offset at 4 GHz, swap 0 / swap 1 (% of duty), clk90 | -0.59 / -0.64 | not run | not run |
| Duty decision sign at +-2 %, both swaps, clk0 and clk90 | correct | not run | not run |
The null move is the chopped null at 52 % minus that at 48 % on the moved clock, with its rising edges at quadrature. That run started every node at zero and used the schematic with the duty mux still on the splitters, which does not change the phase paths. The XOR detector moved 1.8 degrees for each percent, 7.2 degrees over the same range.

The nulls are the same in both passes to 0.003 degree, so what remains is ahead of the chop or in the clocks' loading, not in the gates, averagers or comparator. They stay within 0.12 degree. The null of a run changed by up to 0.27 degree with the way the run started (see the last problem below), so figures from runs that start at zero carry about that much doubt. The wrong decision at ff_cold comes from a run that started every node at zero. In such a run at tt, the averaged difference was still about 3 degrees off its settled value at 3 ns, which is more than the 2 degree test step, so it has not been shown to be a fault of the cell. The common mode of mode 10 at ss_hot, 0.365 V, is the lowest the comparator sees, and every decision was correct there.

The duty offset is the other figure out of line. The duty path reads every duty about 0.6 % high, so the duty search would end about one duty step (0.55 % at tt) low. The swap does not remove it, because it comes from the duty mux leg and the inverters ahead of the swap gates, whose rise and fall differ. clk180 and clk270 were not run.

The ripple of mode 10 is out of line too. The present averager passes about 0.12 degree at 3 GHz and tt in mode 10 and about 0.06 degree in the pair modes (0.091 and 0.048 measured on the earlier averager, times 1.3). At ff_cold, where rscale and cscale of 0.85 shorten both poles, it reads 0.23 degree in mode 10 and 0.12 in the pair modes at 3 GHz. Meeting 0.05 degree in mode 10 would need a third pole or more settling time than 8 reference cycles. Offset trim and mismatch over seeds were not run on this design. The comparator and its banks are unchanged, so the trim's steps should stay near those of the XOR detector (5.2 mV at tt, now 1.3 degree at the halved gain, which the chop removes from the mean).

## Over seeds, through the buffers

`benches/detector.py` (the detector bench) runs the detector on the clk pins of the nominal ring and buffers at
the nominal part's 4 GHz point, with 15 mV on the detector's own devices alone, so the clocks sit at the nominal
part's quadrature. Each of seeds 1 to 8 is one deck: the ring from its bias's operating point, the four buffers
with their 20 fF and next stage, and one detector with det_en high, run with trap at 2 ps (1 ps at ff_cold,
where trap at 1.5 ps stopped every seed; the design note on time steps). The mode pins switch every three clk0 cycles, between the rising
edges of clk180 and clk270, so every gate input takes an edge of its new clock before the cycle that is read.
In that cycle the bench takes the true offset of the mode's own clock from the rising edges at the pins (0.5
vdd) and the detector's reading from the mean of its two averager inputs. The averagers are linear, so their
settled difference is that mean difference, and the bench does not wait for them. The null of a pass is where
the reading would balance, and the chopped null is the mean of the two passes. Seeds 1 and 2 also run with
clk90, clk180 and clk270 moved by their delay trims 2 degrees late with one duty code more, and 2 degrees early
with one code less (the duty code moves the duty by about 4.6 and 4.5 % at tt, from 54.5 % at mid code). The comparator's decisions are not
simulated, and its offset, like the averagers', is past the chop.

On the cells of b06cd29 at tt (run by hand, schematic), the per-pass nulls spread 0.92 degree one sigma and reach
2.33 degrees, and the chopped nulls spread 0.35 degree over 8 seeds, three modes and the three conditions, with a
worst of -0.75 degree (seed 1, mode 10, early clocks). Mode 10 sits at -0.35 degree on average and the pair modes
near zero. The moved and widened clocks move a seed's null by at most 0.27 degree. CI's figures at every corner are
in the README.

The spread came from the splitters. On seeds 1 to 6 at tt, with mismatch on one group at a time, the splitters
alone gave the chopped nulls of the whole detector to within 0.1 degree, their first-stage NMOS alone nearly as
much, and the legs and enables alone, like the gates, averagers and comparator alone, moved no seed by more than
0.1 degree from the nominal detector's -0.32, -0.14 and -0.02 degree in modes 10, 00 and 01. That nominal offset
is ahead of the chop too, since the chop cancels what lies past it, and its cause has not been found. Three
attempts on the splitters are recorded:

| Splitter first stage | Worst chopped null at tt | Spread of the chopped nulls |
|---|---|---|
| 16 NMOS, 4 PMOS, eight detectors sharing the pins | 1.23 deg | 0.46 deg |
| 64 NMOS, 4 PMOS, one detector a deck | 1.01 deg | 0.42 deg |
| 40 NMOS, 40 PMOS, one detector a deck | 0.75 deg | 0.35 deg |

The first was an early form of the bench in which eight detectors hung on one ring's pins, which slowed the edges,
so it overstates. The row asks for 0.5 degree, so it stays open.

## Problems found and fixed

- The enable nets of the first schematic each drove the legs of one clock into two gate inputs. In pair mode the middle clock drives two legs at once, and the enable net's bounce made its edges 0.9 ps late (about 1.2 degrees at 4 GHz, the same in both passes). A pair of enable inverters in every leg brought the spread of the four paths at the gate inputs to 0.04 ps.
- The first averager, two equal sections of about 3 ns (100 kOhm, 30 fF, 75 kOhm, 40 fF), settled far too slowly. The second capacitor loads the first resistor, and the slow pole was near 12 ns at ss_hot. The large-then-small averager replaced it.
- The duty mux first took the splitter outputs. The splitters pass rising edges in about 6 ps but falling ones in tens of picoseconds, and duty mode read every duty 9.5 % high at tt. Taking the duty legs from the clock pins brought this to 0.6 %.
- The averager of 30 kOhm, 80 fF, 400 kOhm, 7.5 fF left 0.115 degree of a 25 degree step after 32 ns at ss_hot, where the linear model without the output stage had promised 0.07. The output stage adds about 4 kOhm at ss_hot. 70 fF and 350 kOhm brought the residual to 0.052 degree, at about 1.3 times the ripple.
- Decks at a 2 ps maximum step stopped with "timestep too small" in a tap_buffer driving the detector, so the bench uses 1 ps.
- With every node starting at zero (uic), both pulse generators of a gate start active, the latch falls into either state, and the averagers carry that first wrong pulse for nanoseconds. The mode 10 null moved by 0.27 degree at ss_hot between that start and one from an operating point with the latches held by .ic in their running state, which the bench now uses.
