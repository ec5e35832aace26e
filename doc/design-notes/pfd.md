# PFD

The PFD (cells/pfd.sch) is a tri-state detector built from two flip-flops with D tied high and a delayed reset. Each flip-flop is a precharge node that is cleared by reset and held while its clock is high, followed by a NAND with the clock. The rising edge of ref or fb pulls its NAND low, and the output goes high. Once both outputs are high, the reset NAND and its inverter clear both precharge nodes, and the outputs fall together. Every output is then an inverter, and a pass gate ahead of the inverter that makes up (and dn) matches the extra inverter that makes upb (and dnb). The cell has 36 transistors and one resistor.

```
.subckt pfd ref fb up upb dn dnb vdd vss
```

## Reset width

The reset pulse sets the shortest pulse on both outputs at lock, and it must stay between 30 and 50 ps at every corner. Gate delay alone moves by a factor of 1.8 between ff_cold and ss_hot, so about half of the pulse comes from R1 (36 k) into the input and Miller capacitance of the reset inverter. That part moves by only a few percent over corners, because the capacitance belongs to the transistors and cscale does not move it.

## Results

From `python benches/blocks/pfd_char.py --crossings`. The reference and feedback pass through an inverter pair and 1.5 fF of routing, and each output drives 1 fF. The up-minus-dn width is fitted over phase errors from -100 to +100 ps. The small-error gain is the fit over -5 to +5 ps only, so a dead zone would show there.

| Corner | Reset width (ps) | Gain | Nonlinearity (ps) | Small-error gain | Output skew (ps) | Input edge 20-80 % (ps) |
|---|---|---|---|---|---|---|
| tt | 39.0 | 1.001 | 0.04 | 1.002 | 1.6 | 15.4 |
| ss_hot | 47.0 | 1.006 | 0.31 | 1.042 | 3.0 | 26.9 |
| ff_cold | 33.3 | 1.000 | 0.05 | 0.996 | 0.8 | 9.3 |
| ss, -40 C, 0.665 V | 45.0 | 1.001 | 0.07 | 1.011 | 2.4 | 20.2 |
| ff, 125 C, 0.665 V | 36.5 | 1.001 | 0.05 | 1.002 | 1.1 | 13.2 |
| ss_hot, R and C at 0.85 | 39.2 | 1.006 | 0.30 | 1.040 | 2.1 | 22.2 |
| ff_cold, R and C at 1.15 | 41.8 | 1.000 | 0.04 | 0.994 | 1.2 | 11.6 |

The PFD and the lock sampler together draw 3.8 uW at tt.

## Design failures

The first version had nfin=2 on the whole reset path and gave 42, 55 and 34 ps at tt, ss_hot and ff_cold. A run with R1 shorted showed that the gates alone made 34 ps at tt and 46 ps at ss_hot, which left no room for any RC part. We widened the clear device, the pull-up from the precharge node, the first output inverter and the reset NAND to nfin=4. That cut the gate part to 18 ps at tt, and R1 supplies the rest.

Widening the first output inverter made upb lead up by up to 5 ps at ss_hot. The pass gate went from nfin=1 to nfin=2, and the worst skew is now 3 ps.

## Simulation

Two things made the bench abort before it gave any figures, and both apply to any deck with these cells:
- ngspice needs gmin stepping for the operating point of these dynamic flip-flops, and during it reports a singular matrix on the internal drain node of a MOS capacitor. cinchquad.spice treats that as an error. The bench skips the operating point (uic) and ramps both supplies from zero in 100 ps, so the circuit settles before the first edge.
- With a maximum step of 5 ps, runs stopped with a time step too small at PWL breakpoints. The bench builds its clocks from tanh edges, so the source sets no breakpoints, and it uses a maximum step of 2 ps.
