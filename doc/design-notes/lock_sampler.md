# Lock sampler

The lock sampler (cells/lock_sampler.sch) tells the logic whether the loop is in phase. It samples up on ref delayed by about 250 ps and dn on fb delayed by the same amount, because each PFD pulse starts on its own edge. A pulse that is still high when its delayed edge arrives is longer than the delay, and phase_ok goes low. With both samples low, phase_ok is high. Each sample is held in a TSPC flip-flop, and a NAND and an inverter combine the two inverted samples. The cell has 34 transistors and two resistors.

```
.subckt lock_sampler ref fb up dn phase_ok vdd vss
```

phase_ok changes about 0.3 ns after the later of the ref and fb edges and then holds for the rest of the cycle, so the logic should read it on the next ref edge. The sampled pulse includes the PFD reset width, so at tt phase_ok goes low for phase errors above about 200 ps (237 ps of delay minus 39 ps of reset).

## Delay

Each delay is R1 (or R2, 82 k) into the gate capacitance of an nfet (nfin=80, L=40n), followed by two inverters that give the flip-flop a sharp clock. Because the capacitance belongs to the transistor, cscale does not move it, and the delay follows R alone.

| Corner | Delay (ps) | phase_ok at 0 and +-100 ps | phase_ok at +-300 ps | Dip on phase_ok (% of vdd) |
|---|---|---|---|---|
| tt | 236 to 238 | high | low | 0.3 |
| ss_hot | 267 to 269 | high | low | 0.3 |
| ff_cold | 221 | high | low | 0.5 |
| ss, -40 C, 0.665 V | 231 to 234 | high | low | 0.3 |
| ff, 125 C, 0.665 V | 240 to 242 | high | low | 0.6 |
| ss_hot, R and C at 0.85 | 204 to 205 | high | low | 0.5 |
| ff_cold, R and C at 1.15 | 290 to 294 | high | low | 0.3 |

The figures come from `python benches/blocks/pfd_char.py --crossings`, which runs the PFD and the lock sampler together.

## Design failures

The first delay used nfet and pfet capacitors with every terminal on a rail. During the operating point, ngspice reported a singular matrix on the internal nodes of the pfet capacitors. We then used the input and Miller capacitance of a long inverter (nfin=8, L=40n) instead. It gave 245 to 270 ps at the three corners, but only because its transistor part shrank at ss_hot and grew at ff_cold, which partly cancelled R. Once R was crossed against the transistors, the delay went to 197 ps (ss_hot, R at 0.85) and 336 ps (ff_cold, R at 1.15). The nfet capacitor moves by only 2 to 10 % over corners, so R alone sets the spread. We chose 82 k so that every case stays between 200 and 300 ps.

At ss_hot, with ref and fb edges together, phase_ok dipped to 0.45 V for about 20 ps at each sampling edge. The output stage of each flip-flop pulled down while the evaluate node was still falling, and the two dips coincided at the NAND. The evaluate stage went from nfin=2 to nfin=4, and the dip is now below 1 % of vdd at every corner.

## Open points

The nfet capacitor still adds a singular-matrix warning to the gmin stepping of an operating point. No run failed to converge because of it, but cinchquad.spice stops on the message, so a deck that contains this cell should start with uic.
