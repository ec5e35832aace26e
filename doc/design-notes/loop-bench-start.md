# Starting the closed loop

The loop bench must start the whole IP from a preset band, N and vctrl with a known phase error. Three ways of doing that failed before the one in use.

## The operating point of the whole IP does not converge

With every block in one deck, ngspice's operating point ended in "timestep too small" after gmin and source stepping, at some band codes and control voltages and not at others. Each block converges alone. The divider's dynamic nodes were the first cause (a legal counter state set by `.ic` fixed that alone), but the result stayed fragile as cells changed. Every IP deck therefore starts with `uic` from zero, with the ring nodes set to a snapshot just after ph0 rises (so it starts in its wanted mode), the divider in a legal state, and vctrl and the filter capacitor at the preset. The replica bias then needs about 8 ns to settle (the period is within 0.05 % of its final value at 10 ns), so every open-loop measurement started 10 ns in. Since the bias carries 32 times its first current it settles more slowly after a start from zero (944 ppm from its final frequency at 10 ns at ss_hot, against 393 ppm before), and the preset's window at ss_hot failed its settling check, so every open-loop measurement now starts 14 ns in. Since then the start also holds the supply and the bias (below), and the measurement starts 6 ns in.

## Holding the reference low until the first fb edge

The first bench held ref low and placed its first edge 60 ps before the first fb edge of a pre-run. After a `uic` start the first fb edge comes while the bias is still settling, with the ring far from its preset frequency, and any fb edge before the first reference edge leaves dn set, so the pump runs for nanoseconds. We stopped using this.

## Restarting from a saved state

The next bench saved every node voltage of a settled open-loop run and restarted the loop from it with `.ic`. The ring restarted from scratch (periods of 650, 384, 281 ps) and the first fb edge came 2.4 ns late at tt and not at all within 4.5 ns at ss_hot. BSIM-CMG's internal drain and thermal nodes are not reachable by `.ic` (ngspice ignores them with a warning), so they start at zero and kick the high-impedance bias nodes through the devices' capacitances (vpb went to 1.0 V in the first femtoseconds). Saving only the last points with a `tstart` also made ngspice take its maximum step from that short span, 17 times slower, until the step was given.

## What the bench does now

One deck runs from the `uic` start with vctrl preset from an ideal source through 1 Ohm at the IP's vctrl pin, which stands in for the hold switch. A timing run of the same deck gives the fb edges, and the reference follows each of them by 100 ps while the preset holds, so the detector and pump cycle as they do near lock. After a reference edge has reset the detector, ngspice stops, the preset resistor is set to 1 TOhm, and the run resumes. The next reference edge comes 60 ps before the next fb edge, a phase step of 160 ps, and the reference runs at 250 MHz from there. At tt the first measured error is 60.9 ps.

## Starting the bias at its operating point

Two things made the uic start slow and fragile on the scaled bias. vdd was not in the `.ic` list, so the 8.3 pF from vpb to vdd (C1) started with zero across it and vpb was carried up with vdd at the first point. In a ring deck at ff_cold that held vpb's operating point (0.375 V) in the list but not vdd, vpb's first point was 1.01 V, and it was still 0.44 V at 1.2 ns. The restart above saw the same 1.0 V. And every bias node started at zero and had to come up through the start-up path. Every deck of the loop and power benches now puts vdd and vbench at their value, and every node of the replica bias at its operating point, in the `.ic` list. The operating point comes from a DC run of replica_bias alone at the corner and the deck's vctrl (ipdeck.bias_state, under a tenth of a second), which converges where the whole IP's does not; the bias's nodes drive only gates in the ring, so that is the point it holds in the IP. The ring still starts from its snapshot.

Runs by hand on the schematic (pll deck, vctrl forced through 1 Ohm, 2 ps, frequency of clk0 in 1 ns windows), on this machine with other runs sharing it:

| Corner | Band, vctrl | Within 0.01 % of the final frequency, start from zero | Same, start at the bias's operating point |
|---|---|---|---|
| tt | 2, 0.3301 V | from 9 ns | from 3 ns |
| ss_hot | 7, 0.3253 V | from 13 ns | from 6 ns |
| ff_cold | 0, 0.3626 V | from 6 ns (at 1.5 ps; 2 ps stopped) | from 2 ns |

The open-loop window therefore starts at 6 ns (openloop.LEAD), and every window still fails its run when its two halves differ by more than 0.05 % in period. An operating point of the whole IP without uic, with the ring, divider and vctrl held by `.ic`, converged at tt and ss_hot but gave NaN on every node at ff_cold, so the decks keep uic.
