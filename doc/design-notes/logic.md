# Control logic

The control logic is SystemVerilog in rtl/, one module a file, and runs on ref at 250 MHz. After enable the sequencer powers up the analog, waits for the bias, holds vctrl at the middle of its window, picks the band from fb counts, releases the loop and waits for lock. The calibration then nulls the comparator offset, the duty error of each buffer and the three phase errors, and ready rises when it is done. The register block holds N, the overrides and the status.

| Module | What it does |
|---|---|
| cinch_quad_logic | top, wires the blocks below and forms ready |
| reset_sync | rst_n asserted asynchronously, released on ref |
| bit_sync | two-flop synchroniser (en, phase_ok, and the count window into fb) |
| fb_counter | counts fb edges in fb's own domain while the window is open |
| sequencer | power-down, bias wait, band search, neighbour check, release, lock wait, one band step, relock |
| lock_detect | lock after 64 good cycles, loss after 4 bad ones |
| quad_cal | offset, duty and phase searches with the detector |
| registers | register port, N, overrides, sticky status bits |

## Ports

| Port | Direction | Description |
|---|---|---|
| ref_clk | in | the IP's ref (`ref` is a SystemVerilog keyword) |
| rst_n | in | asynchronous reset, synchronised inside |
| en | in | enable, synchronised inside |
| reg_addr[2:0], reg_wdata[7:0], reg_we, reg_rdata[7:0] | in, out | register port, written on ref, read combinationally |
| lock, ready | out | locked, and locked and calibrated |
| band[3:0], ndiv[2:0], hold | out | band code, N minus 12, vctrl preset switch (high holds vctrl and clears the PFD) |
| power_down | out | high stops the analog (ring, bias, pump and hold switch), see Power-down |
| trim_90, trim_180, trim_270 [7:0] | out | delay trims, mid code 128 |
| duty_0, duty_90, duty_180, duty_270 [2:0] | out | duty trims, mid code 4 |
| det_sel[1:0], duty_sel[1:0], det_short, det_swap, det_offset[4:0], det_clk | out | detector mode, duty clock select, input short and swap, offset trim (mid code 16), decision clock |
| det_en | out | detector enable, a flop high exactly while the searches run (from the start of a calibration to its end, failed or finished) |
| fb, phase_ok, det_out | in | divided clock, lock sampler, detector decision |

det_sel[1:0] and duty_sel[1:0] drive the IP's sel1 sel0 and duty1 duty0 pins bit for bit.

## Start-up sequence

Times are in reference cycles of 4 ns.

| Step | Cycles | hold | power_down | What happens |
|---|---|---|---|---|
| disabled (IDLE) | | 0 | 1 | en low, or in reset |
| bias | 32 | 1 | 0 | the analog powers up and the bias settles, band at 8 |
| search | 4 x (4 + 32 + 8) | 1 | 0 | one step per band bit from the MSB: settle, count fb over 32 cycles, let the count stand still |
| neighbour check | 2 x (4 + 64 + 8) | 1 | 0 | the chosen band and its neighbour towards the target, 64 cycles each |
| acquisition | up to 500 | 0 | 0 | the loop acquires and lock_detect needs 64 good cycles in a row |
| calibration | 71 x 9 | 0 | 0 | 5 offset, 24 duty and 42 phase decisions |

hold and power_down come from flops on the state, so each follows the state by one cycle. hold is high for exactly the 360 cycles from the bias step to the release at N = 16 on the typical plant (284 when the chosen band has no neighbour to count, and 64 with the band forced). In the IP hold also clears the PFD (its clear input), so the pump is idle while the hold switch sets vctrl.

At each search step the trial bit is kept when the count is above 32, because fb is then faster than ref and a higher code lowers the frequency. The search therefore ends on the highest code that still runs fast, and the neighbour checked is the code above it when its 64-cycle count is above 64 and the code below it otherwise. The nearer count wins, and a tie keeps the searched code. For example, at N = 16 on the typical plant band 1 runs at 4.16 GHz at the preset and band 2 at 3.975 GHz. The search ends on band 1, the neighbour check counts about 66.6 on band 1 against 63.6 on band 2, and band 2 is kept.

fb is counted in its own domain. The window is a level from the sequencer that crosses into fb through one two-flop synchroniser, so its opening and closing are delayed by the same two fb cycles and the window is as long in fb as in ref. The count is read 7 reference cycles (28 ns) after the window closes in ref. By then it has stood still for fb down to 71 MHz (a ring at 1.14 GHz with N = 16), well below the slowest band even with vctrl at vss, so no synchroniser is needed on the count itself.

## Lock, loss of lock and failure

phase_ok is synchronised by two flops, and lock_detect declares lock after 64 consecutive cycles with phase_ok high. Lock is lost after 4 consecutive low cycles. A loop that slips cycles never passes, because at a 3 % error the phase moves 120 ps a cycle and crosses the lock sampler's window in under 4 cycles.

If lock does not come within 500 cycles (2 us) of the release, the sequencer counts fb for 32 cycles with the loop still released, which tells whether the railed loop runs fast or slow, steps the band once in that direction, holds vctrl for the 32-cycle preset and releases again. A second timeout, or a step past band 0 or 15, ends in search failed with hold low and the analog powered down, and the sequencer stops until it is restarted (en low and high again, or a write of N).

Loss of lock sets the sticky bit. With auto-relock set the sequence restarts from the bias step, and otherwise the sequencer waits with the loop released until auto-relock is set. ready falls on every restart, since it is lock and calibration done (or trim override).

## Power-down

power_down is high in reset, in IDLE (en low) and in search failed, and low in every other state. It is active high so that a tie to vss in a testbench, or a logic output held low, leaves the analog running, while reset powers it down. It falls one cycle after the sequencer enters the bias step, so the analog has the 32 cycles (128 ns) of the bias wait to start before the first count. During the wait hold is already high, so vctrl is set while the ring and the bias come up. The sequencer does not power down on a loss of lock. Without auto-relock the loop stays released and running.

With power_down high the analog blocks must draw no static current: the replica bias and its reference, the ring's starve devices, the pump's mirrors and servo, and the hold switch's divider (hold is low then, so its legs are already open). The ring stands still and fb has no edges, which the sequencer ignores in these states. The devices that do this belong to each cell. pll and cinch_quad carry the output as their pd input, which reaches the ring, the replica bias, the pump and the hold switch (the design note on power-down). Each cell has:

| Cell | Port | Devices |
|---|---|---|
| replica_bias | pd (built, through the ring's pd) | a local inverter, PMOS pull-ups on pbias (the reference's PMOS gates and both amplifier tails), vpb and the replica node, NMOS clamps on nbias, vnb and both amplifiers' mirror gates, switches that open R7 and R2 at their lower ends, a transmission gate from vctrl to the master's vctrl gates with a clamp behind it (vctrl floats then), and the start-up device held off |
| cp | pd (built) | a transmission gate on the iref input, an NMOS clamp on the mirror gate, which also stops the servo's tail, and a PMOS pull-up on the up source's gate. The pump needs them because hold is low in power-down, so the PFD is not cleared, and with fb stopped up stays high |
| ring_stage, band_cell | none | off once vnb is at vss and vpb at vdd |
| hold_switch | pd (built) | hold is low, so only leakage flows, but pd also forces the legs open and turns the ties off, which cuts the leakage at ss_hot from 5.7 to 1.7 uA with vctrl forced |
| pfd, lock_sampler, divider, buffers, qdet, lpf | none | no static current once the ring stops |

## Calibration

Each search is a successive approximation with one comparator decision per bit. A decision takes 9 cycles: the code is applied, the detector settles for 8 cycles (32 ns, the averager's settling in the detector's design note), det_clk is high for one cycle and det_out is read on the next edge together with the next code. The searches run in this order:

| Search | det_sel | Other settings | Bits | Passes | det_out high (swap 0) means | Code moves |
|---|---|---|---|---|---|---|
| comparator offset | 00 | det_short | 5 | 1 | plus side above the trip point | up |
| duty of clk0, clk90, clk180, clk270 | 11 | duty_sel 0 to 3 | 3 each | 2 | duty above 50 % | down |
| clk180 half a period after clk0 | 10 | | 8 | 2 | clk180 late | down |
| clk90 midway between clk0 and clk180 | 00 | | 8 | 2 | clk90 late | down |
| clk270 midway between clk180 and clk0 | 01 | | 8 | 2 | clk270 late | down |

The detector reads rising edges only, so a phase search cannot compare one spacing with a quarter period. clk180 is therefore set first against half a period, and clk90 and clk270 are each centred between their neighbours after it. The second pass runs with det_swap high, which chops the detector at its gate inputs and inverts every decision, so the logic inverts it back. The rounded mean of the two passes is kept, which cancels the offsets of the detector's gates, averagers and comparator. The offset search runs once, since with the inputs shorted the swap changes nothing. The delay trims have eight bits since the trims were sized to the spread of the matched clock path, and each added bit costs 6 decisions, 0.22 us of the lock time.

A search whose every decision went up ends at its top code, and that code was itself the last trial, so the comparator is known to be one-sided there. A search that ends at code 0 has not tried 0, so one more decision is made there. Either case stops the calibration with calibration failed, keeps the range-end code and leaves lock asserted, and ready stays low.

### Duty search

With det_sel = 11 the detector compares the average of the clock picked by duty_sel with the average of its complement (the detector's design note gives the encoding and the figures). The search costs 24 decisions, 0.86 us of the lock time.

## Register map

| Address | Name | Bits | Reset | Access |
|---|---|---|---|---|
| 0 | control | 0 auto-relock, 1 band override, 2 trim override | 0x01 | read, write |
| 1 | divider | N, 12 to 16 | 16 | read, write. Another value is refused, sets bad write and keeps N. An accepted write restarts the sequence in any state |
| 2 | status | 0 lock, 1 loss of lock (sticky), 2 search failed, 3 calibration done, 4 calibration failed, 5 bad write (sticky), 6 ready | 0x00 | read. Writing 1 clears bits 1 and 5 |
| 3 | band | band in use. A write sets the forced band | 8 | read, write |
| 4, 5, 6 | trim_90, trim_180, trim_270 | trim in use, 8 bits. A write sets the forced trim | 128 | read, write |
| 7 | offset | det_offset in use | 16 | read |

With band override the search is skipped and the forced band is released directly, and a lock timeout then reports search failed. With trim override the forced delay trims drive the buffers, the calibration is skipped and ready follows lock. Search failed, calibration done and calibration failed clear when the sequence restarts.

## Reset

Every flop has an asynchronous reset. det_clk, det_en, hold, power_down, lock and the count window come straight from flops, because a decode of several state bits can glitch, and a glitch on det_clk makes a decision while one on the window reaches another clock domain. ready is the AND of lock and a flop that follows it, which cannot glitch either. The fb-domain flops take the reset that is released on ref, which is safe because the count window is low for several cycles after release. Outputs after reset: hold 0, power_down 1, band 8, N 16 (ndiv 4), trims 128, duty 4, det_offset 16, and all else 0.

## Lint and synthesis

`make lint` runs `verilator --lint-only -Wall` and fails on any warning, and `make synth` runs yosys with read_slang and fails on any latch (select -assert-none on latch cells). On the RTL of 76cce0c both are clean, and the generic synthesis has 1278 cells, 187 of them flip-flops and no latches.

## Verification

`make logic` runs lint, synthesis and benches/logic.py, which is also the logic bench of the sign-off. It runs the cocotb cases in tests/logic/ in Icarus against a plant built on the model's acquisition, then the reset test, and prints failures, cases and reset_unknown_outputs. The plant advances one reference cycle at a time. While power_down is high the ring stands still, so fb has no edges, and it starts again at an arbitrary phase. While hold is high the ring runs at its band's frequency at the preset vctrl. At release the model's acquire runs the loop, fb edges follow its fb-minus-ref error, and phase_ok is high when that error plus the PFD reset is within 250 ps. det_out comes from the quadrature errors, the detector gain, the comparator offset and its trim, and 0.3 mV of seeded comparator noise.

The typical plant has bands from 2.38 to 5.72 GHz with Kvco from 10.7 GHz/V (band 0) to 3.3 GHz/V (band 15), the ends of the local Kvco that the model bench measures over the three corners (ff_cold at band 0, ss_hot at band 15). Each band is a straight line over 0.20 to 0.45 V through a fit of its middle frequency, and the plant has Icp of (14 + band) x 5 uA, R 1.6 kOhm, C1 40 pF, C2 2 pF and a 40 ps PFD reset. Its quadrature defaults are:

| Figure | Default | From |
|---|---|---|
| clk90, clk180, clk270 rising-edge errors | +1.2, -0.9, +0.7 ps | about one sigma of the planned 1.5 degree spread |
| duty errors of clk0 to clk270 | +0.6, -0.4, +0.3, -0.7 % | a draw of the same size |
| delay trim step | 0.085 ps | quadrature buffer note, tt at 4 GHz, in place |
| duty trim step | 10 ps on the falling edge | quadrature buffer note, tt at 4 GHz, in place |
| detector gain | 3.9 mV a degree of the moved clock, 14 mV per % of duty | detector note, tt |
| detector's own offset, modes 00, 01, 10 | 1.1, -0.8, 1.4 degrees, the same in both passes | about the per-pass spread of the detector bench's seeds |
| comparator offset | 10 mV (63 mV in the 3 sigma cases) | design review, 21 mV sigma |
| offset trim | 5.2 mV a code (mean over the range), trip point 0 between codes 15 and 16 | detector note, tt |

The plant scores the rising-edge spacings, as the serializer and the detector's gates see them, and its detector chops at the gate inputs, so its own offsets keep their sign while the signal inverts. Results of `make lint synth logic` with the plant's Kvco at the model bench's measured range and the hold cases (RTL simulation, model plant, 22 of 22 cases, on a4e30f3 with these defaults). The outside-bands and hold-after-failure cases scale every band by 0.45, because with that plant band 0 runs on to 8.4 GHz at the rail and half of it still reaches 4 GHz:

| Case | Result | Figures |
|---|---|---|
| channel N = 12, 13, 14, 15, 16 | pass | lock time 4.528, 4.528, 4.496, 4.500, 4.572 us, quadrature after trim 0.03 to 0.11 degree, duty 2.7 to 3.7 % (one duty code is 4 %) |
| target at a band edge (narrow bands, channel at the top of band 6) | pass | band 5 chosen, 4.46 us |
| target outside every band | pass | search failed read by 3.71 us (status polled every 0.4 us), no lock, hold low and power_down high |
| 3 % frequency error | pass | no lock, search failed |
| loss of lock and relock | pass | sticky bit set and cleared, relocked |
| loss of lock without auto-relock | pass | no relock until auto-relock is set |
| bad write (N = 11, 17, 0, 255) | pass | N kept, bad write set and cleared, no restart |
| write of N during calibration | pass | restart, trims at mid, ready again on N = 13 |
| comparator offset +63 mV and -63 mV | pass | offset codes 27 and 3 |
| trim at its range end (clk90 a fifth beyond the trim's reach below mid code) | pass | calibration failed, trim_90 at 0, lock held, ready low |
| reset in every state | pass | bias, search, count, read, forced-band preset, acquisition, calibration, ready, lost and search failed |
| band and trim overrides | pass | |
| band step after a lock timeout | pass | band 2 cannot reach 4.0 GHz, band 1 locks, 6.72 us |
| hold through bring-up | pass | hold and power_down at 0 and 1 in reset and IDLE, hold high for exactly the 360 cycles from the bias step to the release, both checked against the state every cycle, and back at 0 and 1 once en falls |
| hold after a failure | pass | hold low and power_down high over 100 cycles in search failed, and a write of N powers up and holds again |
| hold on a retry | pass | hold low for 540 cycles from the release (timeout and retry count), high for exactly the 32-cycle preset on band 1, then released, with power_down low throughout, and lock on band 1 |

The lock time splits into 0.13 us of bias, 0.70 us of search, 0.61 us of neighbour check, 0.28 to 0.36 us of acquisition and lock detect, and 2.78 us of calibration, so at least 0.43 us is left against the 5 us limit. The eighth delay bit added 0.22 us to every channel (4.312 to 4.356 us with seven bits); the time came out of the margin the measured acquisition leaves, which is 0.28 to 0.36 us against the plan's 1.0 us. The lock times differ from the earlier run by up to 0.07 us because the plant's ring now stands still until the bias step, so fb starts from another phase at the release. Reset from an all-unknown start leaves no output unknown. The bench took 14 s on this run and 45 to 55 s before on a loaded machine (8 cores, load 8), most of it Python start-up in the simulator.

`cinchquad.logicsim.lock_time_us(plant, ndiv)` runs the same bench from enable to ready on one channel and returns the time in us. It fails when ready does not come within 5000 cycles (20 us). One call takes 20 to 30 s on a loaded machine.

## Problems found and fixed

- hold was high in reset, IDLE and search failed, and the IP had no power-down. The hold switch's divider then drew 3.9 to 6.8 mA for as long as the IP was disabled or had failed, and the PFD kept the pump running against it. hold is now high only from the bias step to the release, it clears the PFD, and power_down marks the states in which the analog can stop.
- With hold low before the bias step, the cases that waited for hold to fall as the sign of the release returned at once (the band-step case then saw band 8 instead of 2). They now wait for hold to rise and then fall.

- The first calibration spent 10 cycles a decision, with a spare strobe state between settling and det_clk. Against a small stand-in loop, used before the model's acquire existed, the lock time was 4.65 us at N = 16 and 5.07 us at the band edge. Raising det_clk straight after the 8 settling cycles brought these to 4.36 and 4.78 us on the same stand-in.
- The first plant let vctrl run to the rail and extrapolated every band past 0.45 V, so the case meant to be outside every band (bands at 0.6 of the typical ones) locked at 0.67 V. The case scaled the bands to half, which no vctrl reached until the plant took the measured Kvco. Band 0 at 10.7 GHz/V runs on to 8.4 GHz at the rail, so the case now scales the bands to 0.45, which leaves band 0 at 3.78 GHz there.
- The model's acquire lets vctrl run past the rails when the loop cannot lock. The plant clips vctrl to its limits (0 to 0.7 V) before it starts the next block of the run.
- On one start (band 5, N = 14, 2048 cycles) the model's acquire stopped on a root search that lost its bracket after the loop had locked. The plant now runs the model in blocks of 512 cycles, and retries a failed block with the phase moved by 0.1 ps (counted as model_retries, 0 in the runs above).
