# Quadrature buffer and tap buffer

Each ring node drives exactly one inverter of pmos_lvt and nmos_lvt nfin=16 at L=20n, whichever buffer hangs on it, so every node carries the same load. In qbuf this inverter drives node drive, and a 3 kΩ resistor takes drive into inner, which carries the delay trim. inner feeds two half-stages. Stage A pulls gp up hard and down through 3 kΩ into a fixed 17.7 fF, so gp falls slowly and sets the rising edge at out. Stage B pulls gn down hard and up through 3 kΩ into the duty trim capacitors, so gn rises slowly and sets the falling edge at out. The driver has split gates (pmos on gp, nmos on gn), so each output edge has its own path and the duty trim moves only the falling edge. The buffer has three inversions, so its output is the complement of its ring node.

Both trims are now RC delays on ideal resistors and capacitors (which stand for poly resistors and MOM capacitors and scale with rscale and cscale), so their range in ps follows the RC corner rather than the devices. The range from ff_cold to ss_hot grows by about 2 times, where the old capacitor trim on the first inverter's output grew by 3.1 times.

tap_buffer is the same first inverter followed by a 3 / 3 fin inverter. It is non-inverting and drives the divider from ph1, and it is also the matching load on ph3, ph5 and ph7.

## Ports

| Cell | .subckt line |
|---|---|
| qbuf | `.subckt qbuf in out t0 t1 t2 t3 t4 t5 t6 t7 d0 d1 d2 vdd vss` |
| tap_buffer | `.subckt tap_buffer in out vdd vss` |

t7 and d2 are the MSBs. The mid codes are t = 128 and d = 4. A higher t delays both output edges. A higher d delays only the falling edge, so it raises the duty cycle.

## Sizes

Every transistor group that times an edge is built from nfin=1 instances, because each instance carries its own 15 mV of threshold offset. The trim switches are single multi-fin devices, since their offset only changes an on-resistance that is small against 3 kΩ.

| Group | Instances of nfin=1 | Reason |
|---|---|---|
| First inverter, pmos / nmos | 16 / 16 | Same ring node load as tap_buffer, must not change |
| Stage A pull-up (gp) | 16 | Resets gp quickly when inner falls |
| Stage A pull-down (through R2) | 32 | Times the rising edge on the slow edge of inner |
| Stage B pull-up (through R3) | 32 | Times the falling edge on the slow edge of inner |
| Stage B pull-down (gn) | 16 | Resets gn quickly when inner rises |
| Driver, pmos / nmos | 48 / 48 | Drive 20 fF and the serializer's gate, low offset on slow gates |
| Regeneration, pmos on gn / nmos on gp (gate out) | 2 / 2 | Finish gn and gp once out has switched |
| Keeper, forward / back-drive | 1 / 1 fin, back-drive at L=40n | Holds out while both driver halves are off |

qbuf has 243 transistor instances, which the decks merge into 25 devices, and 12 capacitors and 3 resistors. The netlister adds 18 wire loads.

## Delay trim

Each bit is a capacitor from inner to a trim node and an NMOS switch from that node to vss (2, 2, 2, 2, 4, 8, 16 and 32 fins). The capacitor sits on the signal side, because every local net carries 0.15 fF of wire load, which would be several LSBs on the switch side. A bit then changes the load by C^2 / (C + Cp), where Cp is the wire load plus about 0.005 fF for each fin of the switch, and each capacitor is solved from that expression for 2^k times 0.052 fF.

| Bit | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| Capacitor (fF) | 0.121 | 0.191 | 0.314 | 0.539 | 0.977 | 1.84 | 3.54 | 6.95 |
| Switch fins | 2 | 2 | 2 | 2 | 4 | 8 | 16 | 32 |

The delay grows a little less than linearly with the load, because inner does not settle fully at ss_hot and 4 GHz, so the range above mid code is about two thirds of the range below it.

## Duty trim

The duty capacitors hang on gn in the same way (effective 6.2, 12.4 and 24.8 fF, switches of 8, 16 and 32 fins). gn rises through R3, so each step adds the same R times C to the falling edge. The seven steps stay within 1.6 times of each other at every corner except ss_hot at 4 GHz (see the figures below). gp falls through R2 of the same value into 17.7 fF, which is about gn's load at mid code, so that the rising and falling paths have about equal delays at d = 4. In place they do not quite: at tt and 4 GHz the clocks sit at 54.5 % duty at mid code while the ring nodes sit at 49.6 % (the detector bench's deck and the ring check, by hand on b06cd29), so the falling path is about 11 ps the slower there. The duty search takes that out with about one code, and the cause was not traced. gn's reset device is strong and fast, so the capacitors on gn barely touch the rising edge.

## Figures measured in place

`benches/trims.py` runs the ring with the IP's buffers and loads, without mismatch, at the 3.0 and 4.0 GHz points that the band search finds. It moves the trims of clk90, clk180 and clk270 three codes a run against clk0 at mid code, and the duty trims of all four buffers four codes a run. The rising edges are compared with clk0 and the falling edges with each clock's own rising edge, at 0.5 vdd over 8 cycles after 4 ns, and a run whose clk0 has not settled is run again after 10 ns. Every figure is a move from mid code. The figures below are from the uncommitted tree on top of 5619131 (schematic of this note).

| Figure | tt 3.0 GHz | tt 4.0 GHz | ss_hot 3.0 GHz | ss_hot 4.0 GHz | ff_cold 3.0 GHz | ff_cold 4.0 GHz |
|---|---|---|---|---|---|---|
| Delay trim reach below / above mid code (ps) | 15.95 / 12.44 | 12.95 / 8.81 | 21.90 / 14.82 | 15.41 / 8.40 | 11.20 / 9.85 | 9.81 / 7.71 |
| Delay trim mean step (ps) | 0.111 | 0.085 | 0.144 | 0.093 | 0.083 | 0.069 |
| Largest carry step (ps) | 0.152 | 0.127 | 0.214 | 0.173 | 0.109 | 0.097 |
| Falling edge against rising edge, code 0 to 255 (ps) | -0.91 | -0.42 | -4.55 | -5.95 | +0.30 | +0.40 |
| Duty trim reach below / above mid code (ps) | 45.6 / 33.8 | 46.7 / 34.6 | 62.8 / 40.5 | 64.1 / 95.1 | 29.8 / 23.1 | 30.2 / 24.2 |
| Duty trim reach below / above mid code (% of the period) | 13.7 / 10.2 | 18.8 / 13.9 | 18.8 / 12.1 | 25.6 / 38.0 | 8.9 / 6.9 | 12.1 / 9.7 |
| Duty steps, smallest / largest (ps) | 10.5 / 13.6 | 10.9 / 13.7 | 13.5 / 20.8 | 13.6 / 56.0 | 6.9 / 7.8 | 7.0 / 8.1 |
| Largest rising edge move over the duty codes (ps) | -1.10 | -1.71 | -2.12 | -46.2 | +1.49 | -0.44 |
| Bench run time, both targets (minutes) | 6.66 | | 6.14 | | 7.55 | |

The carry steps measured in place scatter by a few hundredths of a ps from run to run, so they sit above the mean step at every corner. The largest is 0.21 ps at ss_hot and 3.0 GHz, against 0.25 ps.

## Against the spread

The trims are sized against 4 sigma of the clocks' spread over 50 seeds (the quadrature half of `make seeds` on
32f9942, the design note on matching by instance count), taken in ps at the target where it is larger. Those
cells still had the previous buffer, so the spread carries its share (1.15 to 1.40 deg of spacing and 0.35 to
0.45 % of duty one sigma). The smaller reach from mid code over both targets, from the table above:

| Corner | Spacing sigma, 3.0 / 4.0 GHz | 4 sigma | Delay trim reach | Duty sigma, 3.0 / 4.0 GHz | 4 sigma | Duty trim reach |
|---|---|---|---|---|---|---|
| tt | 1.613 / 1.899 deg | 5.98 ps | 8.81 ps | 0.803 / 1.437 % | 14.4 ps | 33.8 ps |
| ss_hot | 1.452 / 1.657 deg | 5.38 ps | 8.40 ps | 0.593 / 0.752 % | 7.9 ps | 40.5 ps |
| ff_cold | 1.902 / 2.222 deg | 7.05 ps | 7.71 ps | 1.081 / 2.268 % | 22.7 ps | 23.1 ps |

Both trims cover 4 sigma at every corner, with the least margin at ff_cold (9 % on the delay trim, 2 % on the
duty trim). The duty figures leave out the spread's mean, which is within 1.2 % at every corner and target, and
the new buffer's own duty at mid code, which the duty search removes as it does any other offset. Each of these
is a row of the sign-off (trim_delay_range and trim_duty_range at each corner, trim_delay_step and
trim_duty_steps), measured by `benches/trims.py` in CI.

At ss_hot and 4 GHz the duty trim fails at codes 6 and 7. gn reaches the driver's threshold only just before inner resets it, out does not fall fully, and the next rising edge comes 46 ps early (step of 56 ps from code 6 to 7). Codes 0 to 5 work there, and they cover 4 sigma of the duty spread at ss_hot (7.9 ps over 50 seeds) many times over, but the step from code 6 to 7 makes the steps' ratio 4.1 against 2 there. See the open problems below.

## Power and supply

One buffer draws 179 uW at tt and 4 GHz (162 uW at ss_hot, 192 uW at ff_cold), at delay code 0 and duty code 4 into 20 fF and a 2 / 2 fin inverter. This was measured in a design deck that drives the buffer from a 4 GHz sine from 0 to vdd, close to a ring node's edge (the deck is not kept). The four buffers take about 0.72 mW at tt, against 3 mW in the plan and about 0.48 mW for the previous cell. Most of the rise is the duty capacitors on gn and the 17.7 fF on gp.

The supply bench (`signoff sim signoff/cinch_quad.toml supply --corner tt`) on this cell gives 1.416 ps of added TIE peak to peak at 4.0 GHz, against 1.585 ps for the previous cell and a limit of 6 ps. The same run gives 2.402 ps at the ring node, so the buffers do not add to the ring's own supply error at tt.

## Mismatch

The rising edge now passes two RC edges (inner and gp), and the devices that sense them are groups of 32 and 48 instances. The buffers' share of the spacing error has not been measured on these sizes. `benches/quadrature_seeds.py` at tt should be run before the sizes are frozen, and compared with the 1.09 and 1.28 degrees of the previous cell (buffers' share at 3.0 and 4.0 GHz, seeds 1 to 8).

## Problems found and fixed

- A capacitor trim on the first inverter's output scaled with the devices (3.1 times from ff_cold to ss_hot), so a range of ±8 ps at ff_cold would give steps of about 0.2 ps at ss_hot with no margin. We moved both trims to RC sections of ideal resistors and capacitors.
- The first duty trim delayed only the fall of a single node (pull-up through a resistor, strong pull-down) in front of an ordinary driver. At mid code it added 25 ps or more to the falling edge alone, so the duty sat far from 50 %. We split the second stage into a rising path and a falling path with equal RC at mid code and gave the driver split gates.
- Large resistors (6 kΩ on gp and gn) with the capacitors to match left gn crossing the driver's threshold only just before inner reset it at ss_hot and 4 GHz, so out did not fall fully at duty codes 6 and 7 and the next rising edge came 45 ps early in the design deck. Lowering both resistors to 3 kΩ with the capacitors scaled by two and adding the regeneration devices (gate on out) brought this to 26 ps in the design deck, but in place it is still 46 ps, so this problem stays open (below).
- Heavier weights on the upper delay bits, meant to undo their small shortfall, gave carry steps of up to 1.5 ps at ff_cold, since a carry is the difference of a bit and all bits below it. The bits are now plain binary.
- With the split driver, out floats while both halves are off (between the fast reset of one gate and the slow edge of the other). A keeper of one fin holds it.

## Open problems

- At ss_hot and 4 GHz, duty codes 6 and 7 do not work (above). The duty steps grow with the RC corner, while the range needed at ss_hot is small, so the top codes ask gn for more delay than half a period allows. Candidates are a smaller fixed delay on gn, stronger regeneration, or lower resistors with the capacitors to match. A block-deck variant with 2 kΩ into inner (0.078 fF LSB) and a 5.6 fF duty unit brought the early rising edge at code 7 down to 7.9 ps, but it doubled the falling-edge move of the delay trim, so it was not taken.

  Those are the two recorded attempts. The limit is in the kind of trim. The duty trim moves the falling edge
  alone, by the RC of gn. The smaller reach from mid code must cover 4 sigma at ff_cold (22.7 ps), so:
  - gn must carry about that much delay at mid code, and about twice it at code 7;
  - at ss_hot the RC corner and the slower devices stretch that delay to about 40 ps a side.

  The buffer's own falling delay at mid code is already 132 ps at ss_hot and 4 GHz. That leaves too little of the
  125 ps half period for the added delay.

  The block deck at ss_hot and 4 GHz (`benches/blocks/qbuf_char.py --corner ss_hot --frequencies 4e9`, by hand on
  the cell of ba44d47, schematic, ideal clock through a tap buffer) gives:
  - the falling edge moves by -61.8 to +44.6 ps over the codes;
  - codes 6 and 7 pull the next rising edge 10.3 and 39.9 ps early;
  - the steps of the duty are 13.4 to 49.4 ps, 3.7 times apart.

  Other values of R and C with the same reach keep the same RC, so they do not help. Moving part of the trim onto
  the rising path would move the rising edge by up to the whole reach, about three times what the delay trim can
  take back. A fix needs a duty trim whose range does not come from gn's RC, for example one that moves the
  driver's switching threshold. That trim is not built.
- The delay trim moves the falling edge against the rising edge by up to 6.0 ps over its range at ss_hot and 4 GHz (the previous cell moved it by 2.5 ps). inner does not settle at ss_hot and 4 GHz, and stages A and B sense it at different levels. Because the calibration sets the duty first, a delay trim near an end code shifts the duty again by up to about 3 ps at ss_hot.
- The delay trim covers ±7.7 ps at ff_cold and 4 GHz, short of the ±8 ps we aimed at, though above 4 sigma of the 50-seed spread (7.05 ps).
- The buffers' share of the spacing and duty error has not been measured on these sizes (see Mismatch). `benches/blocks/qbuf_char.py` has been moved to eight delay bits and the new duty checks, but it has not been run on this cell.
- The figures above come from `benches/trims.py` run directly under each corner's settings (`cinchquad.corners.at_corner`). The sign-off now has the trims bench, and CI's figures are in the README.
