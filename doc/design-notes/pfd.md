# PFD

The PFD (cells/pfd.sch) is a tri-state detector built from two flip-flops with D tied high and a delayed reset. Each flip-flop is a precharge node that is cleared by reset and held while its clock is high, followed by a clocked stage: the clock and the precharge node in series pull it down, and only the precharge node, through a PMOS, pulls it up. The rising edge of ref or fb pulls its stage low, and the output goes high. It stays high after the clock falls, because nothing pulls the stage up until reset clears the precharge node. Once both outputs are high, the reset NAND and its inverter clear both precharge nodes, and the outputs fall together. Every output is then an inverter, and a pass gate ahead of the inverter that makes up (and dn) matches the extra inverter that makes upb (and dnb). The cell has 38 transistors and one resistor.

```
.subckt pfd ref fb clear up upb dn dnb vdd vss
```

| Port | Direction | Description |
|---|---|---|
| ref, fb | in | reference and divided clock, rising edges compared |
| clear | in | high holds both flip-flops in reset, so up and dn stay low. Driven from hold in the IP |
| up, upb, dn, dnb | out | pump switch drives, each with its complement |
| vdd, vss | supply | |

## Clear

While hold is high, the hold switch sets vctrl and the pump must be idle, because during the band search ref and fb run at different frequencies and the pump's mean current would flow into the switch. In the IP (the pll level) clear is therefore tied to hold. The inverter that drives the reset node is a NAND of the delayed reset and the complement of clear, so clear high holds the reset node high and both precharge nodes low. up and dn then stay low and upb and dnb high whatever ref and fb do.

The NAND adds a foot device (nfin=8) in series with the pull-down of the old inverter and a pull-up (nfin=2) beside its pull-up. The foot only slows the fall of the reset node, which re-arms the flip-flops and ends no output pulse, and the extra pull-up adds a little drain capacitance to the reset node. The reset width grows by 0.1 to 0.15 ps. When clear falls, the flip-flops are armed and the next rising edge of each input starts a normal pulse, so the first cycle after the release already compares phase.

## Reset width

The reset pulse sets the shortest pulse on both outputs at lock, and it must stay between 30 and 50 ps at every corner. Gate delay alone moves by a factor of 1.8 between ff_cold and ss_hot, so about half of the pulse comes from R1 (36 k) into the input and Miller capacitance of the reset inverter. That part moves by only a few percent over corners, because the capacitance belongs to the transistors and cscale does not move it.

## Results

From `python benches/blocks/pfd_char.py --crossings` on ba2fdc3 (schematic, 13.8 minutes). The reference and feedback pass through an inverter pair and 1.5 fF of routing, and each output drives 1 fF. The up-minus-dn width is fitted over phase errors from -100 to +100 ps with clear tied low. The small-error gain is the fit over -5 to +5 ps only, so a dead zone would show there.

| Corner | Reset width (ps) | Gain | Nonlinearity (ps) | Small-error gain | Output skew (ps) | Input edge 20-80 % (ps) |
|---|---|---|---|---|---|---|
| tt | 39.1 | 1.000 | 0.04 | 1.001 | 1.6 | 14.6 |
| ss_hot | 47.0 | 1.006 | 0.32 | 1.040 | 3.0 | 25.6 |
| ff_cold | 33.4 | 1.000 | 0.03 | 0.995 | 0.8 | 8.7 |
| ss, -40 C, 0.665 V | 45.2 | 1.001 | 0.07 | 1.009 | 2.4 | 19.3 |
| ff, 125 C, 0.665 V | 36.5 | 1.001 | 0.08 | 1.002 | 1.1 | 12.2 |
| ss_hot, R and C at 0.85 | 39.3 | 1.005 | 0.30 | 1.038 | 2.0 | 20.8 |
| ff_cold, R and C at 1.15 | 41.8 | 1.000 | 0.05 | 0.993 | 1.1 | 10.9 |

Before the clear input and the change to the clocked stage the reset widths were 39.0, 47.0, 33.3, 45.0, 36.5, 39.2 and 41.8 ps in the same order, so they moved by at most 0.2 ps. The input edge is up to 1.3 ps faster, because the PMOS on the clock is gone from each input's load. The PFD and the lock sampler together draw 3.8 uW at tt.

Two more decks of the same script check the clear input and frequency detection. The first holds clear high over five cycles, with fb at 0, +300, -300, +100 and -100 ps from ref, and drops it in the middle of a low phase. The cycles after it run at 0, 0, +50, -50 and 0 ps. The second runs one detector with fb 5 % fast and one with fb 5 % slow over 20 reference cycles, about one beat, and takes the mean of up minus dn, as a fraction of the time. The script fails when up or dn rises above 10 % of vdd while clear is high, when upb or dnb falls below 90 %, when a pulse after the release leaves 30 to 50 ps, when up minus dn after the release is more than 3 ps off the phase error, or when the beat's mean is not below -0.25 with fb fast and above +0.25 with fb slow. An ideal detector gives -0.5 and +0.5.

| Corner | up, dn highest while cleared (of vdd) | upb, dnb lowest while cleared | Pulse width after the release (ps) | up minus dn against the error after the release (ps) | Beat mean, fb fast | Beat mean, fb slow |
|---|---|---|---|---|---|---|
| tt | 0.38 % | 100 % | 39.09 to 39.15 | 0.08 | -0.477 | +0.474 |
| ss_hot | 0.26 % | 100 % | 47.05 to 47.06 | 0.51 | -0.477 | +0.475 |
| ff_cold | 0.50 % | 100 % | 33.37 to 33.44 | 0.05 | -0.477 | +0.475 |
| ss, -40 C, 0.665 V | 0.32 % | 100 % | 45.14 to 45.41 | 0.11 | -0.478 | +0.475 |
| ff, 125 C, 0.665 V | 0.39 % | 100 % | 36.44 to 36.47 | 0.10 | -0.478 | +0.475 |
| ss_hot, R and C at 0.85 | 0.36 % | 100 % | 39.28 to 39.30 | 0.49 | -0.477 | +0.474 |
| ff_cold, R and C at 1.15 | 0.39 % | 100 % | 41.70 to 41.78 | 0.07 | -0.477 | +0.474 |

The means fall short of 0.5 mostly because the window is 80 ns (20 reference cycles), while the beat is 76 ns with fb fast and 84 ns with fb slow.

## Design failures

**No frequency detection.** Up to c6b3667 the clocked stage was a NAND of the clock and the precharge node, with a PMOS on the clock beside the one on the precharge node. When the clock fell before the other input's edge arrived, that PMOS pulled the stage up and the output fell without a reset, while the precharge node stayed set. The output was therefore ANDed with its clock's high phase, and the detector's range wrapped at about half a period (1.9 ns) instead of a whole one. We saw it in a run by hand of the hold bench's settling deck with clear tied low (tt, c6b3667): with fb 5 % fast, dn grew by 200 ps a cycle up to 1.84 ns, and the next cycle gave a 1.64 ns up pulse. Over a beat the mean current was close to zero, so the loop got no pull towards the right frequency from a frequency error, only a phase signal that changes sign every half beat. The sweep of plus and minus 100 ps never reached that range. We removed the PMOS on the clock in both flip-flops, which leaves the reset path as it was. The script's beat deck runs one detector with fb 5 % fast and one with fb 5 % slow over a whole beat and fails when the mean of up minus dn is not below -0.25 and above +0.25. In a run by hand at tt with the beat deck of c471f17 the mean was -0.026 and 0.000 with the PMOS and -0.477 and +0.475 without it.

The first version had nfin=2 on the whole reset path and gave 42, 55 and 34 ps at tt, ss_hot and ff_cold. A run with R1 shorted showed that the gates alone made 34 ps at tt and 46 ps at ss_hot, which left no room for any RC part. We widened the clear device, the pull-up from the precharge node, the first output inverter and the reset NAND to nfin=4. That cut the gate part to 18 ps at tt, and R1 supplies the rest.

Widening the first output inverter made upb lead up by up to 5 ps at ss_hot. The pass gate went from nfin=1 to nfin=2, and the worst skew is now 3 ps.

## Simulation

Two things made the bench abort before it gave any figures, and both apply to any deck with these cells:
- ngspice needs gmin stepping for the operating point of these dynamic flip-flops, and during it reports a singular matrix on the internal drain node of a MOS capacitor. cinchquad.spice treats that as an error. The bench skips the operating point (uic) and ramps both supplies from zero in 100 ps, so the circuit settles before the first edge.
- With a maximum step of 5 ps, runs stopped with a time step too small at PWL breakpoints. The bench builds its clocks from tanh edges, so the source sets no breakpoints, and it uses a maximum step of 2 ps.
