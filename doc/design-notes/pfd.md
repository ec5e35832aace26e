# PFD

The PFD (cells/pfd.sch) is a tri-state detector built from two flip-flops with D tied high and a delayed reset. Each flip-flop is a precharge node that is cleared by reset and held while its clock is high, followed by a NAND with the clock. The rising edge of ref or fb pulls its NAND low, and the output goes high. Once both outputs are high, the reset NAND and its inverter clear both precharge nodes, and the outputs fall together. Every output is then an inverter, and a pass gate ahead of the inverter that makes up (and dn) matches the extra inverter that makes upb (and dnb). The cell has 40 transistors and one resistor.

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

From `python benches/blocks/pfd_char.py --crossings`, before the clear input was added. The reference and feedback pass through an inverter pair and 1.5 fF of routing, and each output drives 1 fF. The up-minus-dn width is fitted over phase errors from -100 to +100 ps. The small-error gain is the fit over -5 to +5 ps only, so a dead zone would show there.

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

With the clear input, `python benches/blocks/pfd_char.py` run at tt, ss_hot and ff_cold on c6b3667 (schematic) gives the rows below with clear tied low. A second deck of the same script holds clear high over the first five cycles, with fb at 0, +300, -300, +100 and -100 ps from ref, and drops it in the middle of a low phase. The cycles after it run at 0, 0, +50, -50 and 0 ps. The script fails when up or dn rises above 10 % of vdd while clear is high, when upb or dnb falls below 90 %, when a pulse after the release leaves 30 to 50 ps, or when up minus dn is more than 3 ps off the phase error.

| Corner | Reset width (ps) | Gain | Nonlinearity (ps) | Output skew (ps) | up, dn highest while cleared | upb, dnb lowest while cleared | Pulse width after the release (ps) | up minus dn against the error after the release (ps) |
|---|---|---|---|---|---|---|---|---|
| tt | 39.15 | 1.001 | 0.04 | 1.6 | 0.38 % of vdd | 100 % | 39.17 to 39.24 | 0.09 |
| ss_hot | 47.1 | 1.006 | 0.30 | 3.0 | 0.26 % | 100 % | 47.10 to 47.11 | 0.55 |
| ff_cold | 33.4 | 1.000 | 0.05 | 0.8 | 0.51 % | 100 % | 33.40 to 33.48 | 0.04 |

The reset width moved from 39.0, 47.0 and 33.3 ps to 39.15, 47.1 and 33.4 ps, and every other row of the sweep is as before. The crossed corners were not rerun.

## Design failures

The first version had nfin=2 on the whole reset path and gave 42, 55 and 34 ps at tt, ss_hot and ff_cold. A run with R1 shorted showed that the gates alone made 34 ps at tt and 46 ps at ss_hot, which left no room for any RC part. We widened the clear device, the pull-up from the precharge node, the first output inverter and the reset NAND to nfin=4. That cut the gate part to 18 ps at tt, and R1 supplies the rest.

Widening the first output inverter made upb lead up by up to 5 ps at ss_hot. The pass gate went from nfin=1 to nfin=2, and the worst skew is now 3 ps.

## Simulation

Two things made the bench abort before it gave any figures, and both apply to any deck with these cells:
- ngspice needs gmin stepping for the operating point of these dynamic flip-flops, and during it reports a singular matrix on the internal drain node of a MOS capacitor. cinchquad.spice treats that as an error. The bench skips the operating point (uic) and ramps both supplies from zero in 100 ps, so the circuit settles before the first edge.
- With a maximum step of 5 ps, runs stopped with a time step too small at PWL breakpoints. The bench builds its clocks from tanh edges, so the source sets no breakpoints, and it uses a maximum step of 2 ps.
