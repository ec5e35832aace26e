# Quadrature detector

Two identical exclusive-or gates each drive a two-pole RC averager, and a StrongARM comparator clocked by det_clk compares the two averages. In the single-pair modes the second gate has its b pair crossed, so it is an XNOR of the same pair and the difference of the averages is zero at exactly 90 degrees. In pair mode the crossing is undone at its input, so both gates are XORs, one of (clk90, clk180) and one of (clk180, clk270), and the difference is zero when clk180 sits midway. Either way the gain is about 2 vdd / 180 per degree, 8 mV a degree at tt.

In duty mode the two gates pass one clock and its complement. The first gate is an XOR with one input tied low, so its output is the selected clock, and the second is an XNOR with one input tied low, so its output is the complement. The difference of the averages is vdd (2 D - 1) for a duty D, zero at exactly 50 %, and the gain is 2 vdd / 100 per % of duty, 14 mV at tt. The calibration nulls each buffer's duty this way before it measures any spacing.

Every clock is split into true and complement by its own inverter pair for every mux input it can reach, and each transmission-gate mux output carries exactly four gate pairs. Each enabled path from a clock to a gate input then carries the same load in every mode. The duty mode reuses the clock pairs of the other modes and adds only pairs that tie an input low (the true side to vss and the complement to vdd). The first and second a inputs had a spare pair that now does this, and each b input gained one. The a inputs also gained a pair that is always off, so that all four outputs carry four pairs. Each clock drives three splitter inputs, and clk0 and clk180 have a spare inverter to make up the third. The XOR is a static complementary gate of eight devices, nfin=2. The skew between a clock's true and complement shifts its two output pulses in opposite directions and cancels in the average.

The detector has 291 transistors: 44 in the splitters, 112 in the decoder and control inverters, 64 in the muxes, 16 in the gates, 10 in the short and swap switches, 17 in the comparator, 10 in the offset banks, 10 in their inverters and 8 in the output latch. The duty decoder makes a one-hot select for each clock and an enable with its complement for every mux pair. Its gates are static, so they are all nfin=1.

## Ports and codes

`.subckt qdet clk0 clk90 clk180 clk270 sel0 sel1 duty0 duty1 short swap o0 o1 o2 o3 o4 det_clk det_out vdd vss`

| sel1 sel0 | First averager | Second averager | det_out = 1 with swap = 0 means |
|---|---|---|---|
| 00 | XOR(clk0, clk90) | XNOR(clk0, clk90) | clk0 to clk90 is more than 90 degrees (clk90 late) |
| 01 | XOR(clk0, clk270) | XNOR(clk0, clk270) | clk270 to clk0 is more than 90 degrees (clk270 early) |
| 10 | XOR(clk90, clk180) | XOR(clk180, clk270) | clk180 is late, nearer clk270 than clk90 |
| 11 | the clock selected by duty1 duty0 | its complement | the selected clock's duty is above 50 % |

duty1 duty0 are ignored in the other modes. In duty mode they pick the clock, and each clock reaches the gates through inputs that the other modes already use:

| duty1 duty0 | Clock | First gate (XOR) | Second gate (XNOR) |
|---|---|---|---|
| 00 | clk0 | a = clk0, b low | a = clk0, b low |
| 01 | clk90 | a = clk90, b low | a low, b = clk90 |
| 10 | clk180 | a low, b = clk180 | a = clk180, b low |
| 11 | clk270 | a low, b = clk270 | a low, b = clk270 |

The pins map one to one onto the logic's outputs: sel0 and sel1 are det_sel[0] and det_sel[1], duty0 and duty1 are duty_sel[0] and duty_sel[1]. The logic's encoding (0 for clk0 up to 3 for clk270) and its reading of det_out high as a duty above 50 %, which moves the duty code down, are what the cell does, so no inversion or reordering is needed at the top. XOR(clk0, clk180) is flat at 180 degrees and gives no sign, so it is not offered. With swap = 1 the averagers reach the comparator the other way round and every decision inverts. short = 1 joins the two averager outputs through a transmission gate, so both comparator inputs see the same voltage near vdd / 2 for the offset search.

The comparator evaluates while det_clk is high and precharges while it is low. A NAND set-reset latch holds det_out from one rising edge of det_clk to the next. det_out goes high when the comparator's plus input is above its minus input.

## Offset trim

o0..o4 (o4 the MSB) switch series capacitors onto the drain node of the plus input pair, and their complements switch an identical bank onto the minus side. The total load on the two nodes is therefore the same at every code, and the trim stays close to linear. The capacitors were sized like the qbuf delay trim to allow for the wire load on each trim node. A higher code raises the trip point, which is the first-minus-second difference at which det_out flips.

## Averager and comparator

Each averager is 50 kOhm, 15 fF, 20 kOhm, 40 fF. The first resistor must be large against the gate's output resistance (about 7 kOhm for two stacked fins). Otherwise the gate output does not swing rail to rail, each edge starts from a level set by the previous pulse, and the gain comes out 36 % high. The second capacitor absorbs the comparator's kickback. The slow pole is near 3 ns at tt and 4 ns at ss_hot, so a full-range trim step settles within 8 reference cycles at every corner. The input pair is 4 x nmos_lvt nfin=2, L=40n on each side, so each side averages four mismatch draws.

## Figures

All figures are from the schematic, measured with `benches/blocks/qdet_char.py --corner CORNER` at 4 GHz. Clocks come from ideal 15 ps edges through tap_buffers, and det_clk also goes through a tap_buffer. The averagers are preset by .ic to the ideal mean and run 12 ns before the decision. Gain and systematic offset come from the averaged difference at -2 and +2 degrees of the moved clock. In duty mode the selected clock's source is set to 48 % and 52 % duty, and the duty is read at the detector's pin over the last eight periods, so the tap_buffer's own duty error does not enter the offset. Settling starts with the averagers preset 12.8 degrees away (the full qbuf trim range at 4 GHz) and reads the residual after 32 ns. The offset trim is measured with the clocks held low and the averagers preset apart, bisecting the trip point to 1 mV.

Each column was made by one run of the whole script on the present cell, after the offset bank was widened (see the last item under the problems below), the three corners side by side on a shared machine.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Run (command and corner) | `--corner tt` | `--corner ss_hot` | `--corner ff_cold` |
| Duty gain, clk0 / clk90 / clk180 / clk270 (mV per %) | 14.28 / 14.29 / 14.26 / 14.28 | 13.71 / 13.71 / 13.67 / 13.69 | 14.89 / 14.91 / 14.88 / 14.89 |
| Duty systematic offset, clk0 / clk90 / clk180 / clk270 (% of duty) | 0.13 / 0.09 / 0.01 / -0.02 | 0.26 / 0.16 / 0.11 / 0.02 | 0.10 / 0.10 / -0.05 / -0.02 |
| Duty decision sign at +-2 %, direct and swapped, every clock | correct | correct | correct |
| Gain, modes 00 / 01 / 10 (mV per degree) | 8.05 / -8.04 / 8.03 | 7.91 / -7.90 / 7.90 | 8.22 / -8.26 / 8.19 |
| Systematic offset, modes 00 / 01 / 10 (degrees) | 0.34 / 0.17 / -0.03 | 0.30 / 0.15 / -0.03 | 0.37 / 0.22 / 0.02 |
| Decision sign at +-2 degrees, direct and swapped, modes 00 / 01 / 10 | correct | correct | correct |
| Residual 32 ns after a 12.8 degree step (degrees) | 0.004 | 0.039 | 0.000 |
| Offset trip point at code 0 / 15 / 16 / 31 (mV) | -80.1 / -1.1 / 2.5 / 81.5 | -90.0 / 0.1 / 3.7 / 92.0 | -66.0 / -0.5 / 2.1 / 67.7 |
| Offset step at mid code / mean (mV) | 4.0 / 5.2 | 4.5 / 5.9 | 3.5 / 4.3 |

The cell before the duty mode read 8.05 / -8.03 / 8.02 mV a degree and 0.44 / 0.29 / -0.08 degrees at tt. The fourth pair on each mux output left the gains within 0.01 mV a degree and moved the offsets by 0.12 degree at most, each toward zero. With the detector idle, `signoff sim signoff/cinch_quad.toml power --corner tt` read 2.299 mW for the whole IP on the present cell, the same as before the duty mode. A whole corner run of the script now takes about 24 minutes on one thread on a shared machine, most of it in the seven decks with four detectors.

The gain of mode 01 is negative because a late clk270 shortens the spacing that its XOR measures. The systematic offset is not removed by swapping, so it adds to the quadrature error after trim. It comes from the unequal pull-up and pull-down stacks of the gates and from the different loads of true and complement. The mean offset step of 5.2 mV at tt is 0.65 degree, so half a step, the residual after nulling, is about 0.3 degree, and 0.37 degree at ss_hot (5.9 mV against 7.9 mV a degree). The range covers 3.8 sigma of the 21 mV input-pair offset from the design review at tt, 4.3 sigma at ss_hot and 3.1 sigma at ff_cold, so the logic's 3 sigma case stays inside it at every corner, with less than one step to spare at ff_cold.

The duty gain is close to the ideal 2 vdd / 100. The duty offset has a cause of its own. The first gate's output follows the clock through one splitter inverter and the second gate's through two, so the rise-fall imbalance of one inverter stays in the difference. The offset also differs between clocks, because clk0 uses the a inputs of both gates, clk270 both b inputs, and the rail-side and output-side devices of the XOR stacks are not alike. The duty trim step is about 0.55 % at tt and 0.84 % at ss_hot (the quadrature buffer's duty range over seven steps). The largest offset measured, 0.26 % for clk0 at ss_hot, is under a third of that corner's step, so it moves the duty search by one code at most.

## Problems found and fixed

- With 10 kOhm into the averagers and nfin=1 splitters, the gate outputs swung only 0.1 to 0.54 V and the gain was 10.6 mV a degree against 7.8 ideal. Raising the first resistor to 50 kOhm and strengthening the splitters brought it to 8.0.
- One splitter per clock, shared by every mux, left clk180 carrying two enabled paths in pair mode while clk90 and clk270 carried one. clk180 arrived late at both gates, and mode 10 read -2.7 degrees at zero error. A splitter for every mux input brought this to -0.1 degree.
- With 20 fF and 50 fF in the averager, the residual at ss_hot was 0.13 degree after 32 ns, because rscale and cscale of 1.15 stretch the time constants by a third. 15 fF and 40 fF brought it to 0.04 degree.
- A single offset bank against a fixed replica at code 16 gave -41 to +19 mV with a 7 mV carry step. The complementary bank doubled the range and made it symmetric. Sizing the capacitors for the wire load evened out the carry steps.
- The offset bank of 0.239 to 2.39 fF spanned only -58 to +60 mV at ff_cold, 2.8 sigma. Each bank capacitor sits in series with its switch's node, so the range grows more slowly than the capacitance. Raising every capacitor by 1.3 times (0.311 to 3.11 fF) brought ff_cold to -66 to +68 mV. 1.6 times gave -72 to +74 mV at ff_cold (offset trim alone), but its larger steps at ss_hot would have left the residual near the 0.5 degree budget, so 1.3 was kept. The gain, duty and settling figures did not move.
- After duty0 and duty1 were added, the first power run on the whole IP stopped with "Too many parameters for subcircuit type cinch_quad". The cell's netlist had been rebuilt but the top's had not, and the sign-off tool reads the built netlists without rebuilding them. `make netlists` after every edit of the SPICE levels fixed it.
