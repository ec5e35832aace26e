# Starting the closed loop

The loop bench must start the whole IP from a preset band, N and vctrl with a known phase error. Three ways of doing that failed before the one in use.

## The operating point of the whole IP does not converge

With every block in one deck, ngspice's operating point ended in "timestep too small" after gmin and source stepping, at some band codes and control voltages and not at others. Each block converges alone. The divider's dynamic nodes were the first cause (a legal counter state set by `.ic` fixed that alone), but the result stayed fragile as cells changed. Every IP deck therefore starts with `uic` from zero, with the ring nodes set to a snapshot just after ph0 rises (so it starts in its wanted mode), the divider in a legal state, and vctrl and the filter capacitor at the preset. The replica bias then needs about 8 ns to settle (the period is within 0.05 % of its final value at 10 ns), so every open-loop measurement started 10 ns in. Since the bias carries 32 times its first current it settles more slowly after a start from zero (944 ppm from its final frequency at 10 ns at ss_hot, against 393 ppm before), and the preset's window at ss_hot failed its settling check, so every open-loop measurement now starts 14 ns in.

## Holding the reference low until the first fb edge

The first bench held ref low and placed its first edge 60 ps before the first fb edge of a pre-run. After a `uic` start the first fb edge comes while the bias is still settling, with the ring far from its preset frequency, and any fb edge before the first reference edge leaves dn set, so the pump runs for nanoseconds. We stopped using this.

## Restarting from a saved state

The next bench saved every node voltage of a settled open-loop run and restarted the loop from it with `.ic`. The ring restarted from scratch (periods of 650, 384, 281 ps) and the first fb edge came 2.4 ns late at tt and not at all within 4.5 ns at ss_hot. BSIM-CMG's internal drain and thermal nodes are not reachable by `.ic` (ngspice ignores them with a warning), so they start at zero and kick the high-impedance bias nodes through the devices' capacitances (vpb went to 1.0 V in the first femtoseconds). Saving only the last points with a `tstart` also made ngspice take its maximum step from that short span, 17 times slower, until the step was given.

## What the bench does now

One deck runs from the `uic` start with vctrl preset from an ideal source through 1 Ohm at the IP's vctrl pin, which stands in for the hold switch. A timing run of the same deck gives the fb edges, and the reference follows each of them by 100 ps while the preset holds, so the detector and pump cycle as they do near lock. After a reference edge has reset the detector, ngspice stops, the preset resistor is set to 1 TOhm, and the run resumes. The next reference edge comes 60 ps before the next fb edge, a phase step of 160 ps, and the reference runs at 250 MHz from there. At tt the first measured error is 60.9 ps.
