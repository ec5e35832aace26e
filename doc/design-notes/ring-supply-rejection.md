# Ring supply rejection

The plan's first estimate held that a ring with its NMOS starve current fixed from vss has a normalised sensitivity S near -1, because its nodes swing rail to rail and one cycle takes about C times vdd over I. We checked this on the ring before sizing anything else, with vnb held by an ideal source from vss and vpb held a fixed Vsg below vdd, and the estimate does not hold. S came out positive, between +0.1 and +1, and it fell as the stage was starved harder. In a strongly starved stage the next stage switches when its input is about a threshold from the rail the edge started from, so the edge time is close to C times Vt over I and does not grow with vdd. Starved harder still, S turns slightly negative.

The sizing steps below were made on a ring of one sixty-fourth of the final size. The final ring is that ring with every ring device and capacitor scaled by 64, which raises its power to about 2 mW for phase noise and leaves S much as it was. Static figures use vdd at 0.69 and 0.71 V, and figures at 100 MHz come from the supply testbench.

## The ring

The first ring (starve groups of 4 x nfin=4, switches nfin=4, latch nfin=1) gave a static S of +0.36 to +0.51 with the real bias. With ideal bias sources, two changes brought the ring itself to the slightly negative side.

| Ring, ideal bias | S over the window, bands 0 and 15 |
|---|---|
| first sizing | +0.08 to +0.48 |
| switches nfin=8 | -0.07 to +0.19 |
| switches nfin=8, starve groups 4 x nfin=2, latch nfin=2 | -0.22 to +0.07 |
| as above, starve devices at L=80n | +0.05 to +0.52 |

The switches must carry several times the starve current, or they share control of the edge and their drive rises with vdd. The shared starve drains also hold charge at the rail between edges, which is dumped into the node at the start of each edge. Smaller starve devices keep that charge small, and longer ones make it worse.

## The bias

Most of what was then left came from vnb. The constant-gm reference moved vnb by 0.5 mV for 10 mV on vdd, because drain-induced barrier lowering in the degenerated device changes its current, and the reference's own loop magnifies that by 1/(I R). A ratio of 8 and 10 kOhm bring I R near 0.1 V and the drift to 0.32 mV per 10 mV at tt. That drift is a positive term of about +0.35. The strongly starved ring with its replica loop is a negative term of about -0.3, so the two nearly cancel at tt. The static S of the final ring at tt is:

| vctrl | band 0 | band 2 | band 15 |
|---|---|---|---|
| 0.20 V | -0.009 | +0.013 | +0.109 |
| 0.325 V | -0.018 | +0.000 | +0.086 |
| 0.45 V | -0.008 | +0.010 | +0.091 |

## At 100 MHz

At 100 MHz the response splits into a part in phase with the frequency (S_in) and an edge shift that follows vdd itself. Before vnb had its own capacitor, we replaced the bias outputs by ideal sources one at a time in band 2 at 4.0 GHz.

| vnb | vpb | S_in | ring edge shift, ps per mV |
|---|---|---|---|
| ideal | ideal | -0.244 | -0.013 |
| real | ideal | -0.114 | -0.103 |
| real | real | +0.004 | -0.256 |
| ideal | real | -0.341 | -0.028 |

The ring alone responds almost entirely in phase, and its node capacitance to vdd adds little. The edge shift came from vnb, whose response to the ripple was ahead of the replica loop's. A capacitor from vnb to vss sets that phase. With 1 pF the shift reversed to +0.22 ps per mV at vctrl 0.20 V, and 400 fF brings it within 0.02 ps per mV of zero over the window, with S_in within 0.02 of zero. The vctrl to vnb response stays flat to 230 MHz, with 2.5 degrees of lag at 10 MHz, so the loop sees no new pole. A 1 pF capacitor from pbias to vdd was also tried and not kept, because it took the reference's in-phase term away and left S_in at -0.16.

What remains at clk0 is the quadrature buffers' own delay change, about -0.1 ps per mV.

| Point at tt | tie_added_pp_ps | size of S | S_in | ring node tie pp ps |
|---|---|---|---|---|
| band 2, vctrl 0.20 V | 1.22 | 0.050 | +0.020 | 0.45 |
| band 2 near 4.0 GHz (0.329 V) | 1.09 | 0.045 | -0.011 | 0.29 |
| band 2, vctrl 0.45 V | 0.71 | 0.029 | -0.002 | 0.22 |

## Over corners

The two bias terms do not track over corners. At ss_hot the drift of vnb doubles to 0.65 mV per 10 mV, and at ff_cold the ring is starved harder, so S_in at 100 MHz moves to +0.17 at ss_hot and -0.10 at ff_cold. The added TIE is then 4.9 ps at ss_hot and 3.0 ps at ff_cold, inside the 6 ps limit but over the 4 ps goal at ss_hot. A reference with its two branch drains held equal by an amplifier, and cascoded mirror outputs into the master, would take the drift of vnb out at every corner. The ring's own negative term could then be set against an explicit resistor from vdd into the master, whose share does not move with temperature.

## The bias at 32 times its current

The steps above were made with the bias at its first current. Every branch of the bias now carries 32 times that current, for noise (see the design note on the replica bias noise). The 400 fF on vnb became 15.8 pF, and the 200 fF on vpb became 8.3 pF to vdd and 1.23 pF to vss, so each bias node has 32 times its first capacitance with the ring's gate load counted in. 4.7 fF from pbias and from pc to vss keep the reference's lag on the ripple, which the wire load gave at the first current. The supply bench (`signoff sim signoff/cinch_quad.toml supply --corner CORNER`, schematic) gives:

| Corner | tie_added_pp_ps, first bias | tie_added_pp_ps now | S_in now | edge shift at clk0 now, ps per mV |
|---|---|---|---|---|
| tt | 1.112 | 0.83 | -0.036 | -0.010 |
| ss_hot | 5.163 | 4.863 | +0.156 | +0.157 |
| ff_cold | 3.061 | 2.84 | -0.121 | -0.086 |

The first-bias figures are from the clean-clone CI run with the present OTA. The stretch goal of 4 ps is still missed at ss_hot.

## Holding the reference's drains

The drift of vnb comes from the reference, not from the mirrors after it. On the bias alone at vctrl 0.325 V (a DC sweep of vdd by 20 mV around the corner's supply, and an .ac from vdd at 100 MHz, by hand, schematic), nbias moves with vdd by as much as vnb does:

| Corner | dvnb/dvdd | dnbias/dvdd | vnb per volt of vdd at 100 MHz |
|---|---|---|---|
| tt | 0.0329 | 0.0323 | 0.0307 - 0.0055j |
| ss_hot | 0.0672 | 0.0660 | 0.0538 - 0.0234j |
| ff_cold | 0.0228 | 0.0228 | 0.0233 - 0.0005j |

Set against the supply bench's S_in (-0.036, +0.156, -0.121), these say that the ring with its replica loop, less the reference, sits near -0.3 to -0.4 at all three corners. A reference that does not move with vdd, plus a supply term that moves little over corners, should therefore hold S_in near zero everywhere.

### Longer reference devices

We first tried L=80n and L=160n on NPA, NPB, NNA and NNB (and L=160n on NPA and NNB alone), to cut DIBL and output conductance. Every variant made the drift worse, for example 0.061, 0.161 and 0.031 at tt, ss_hot and ff_cold with L=80n on all four. The longer devices need more gate drive, so pbias falls by about 60 mV and NNB loses the drain headroom it had. This was judged on the bias alone and went no further.

### An amplifier on the reference, and R7 from vdd

NPB is no longer a diode. Its drain and NNB's drain (x) are held at nbias by a small amplifier that drives pbias (tail 4 x nfin=16 from pbias, slvt pair 4 x nfin=48, mirror 4 x nfin=12), so the two PMOS devices see the same drain voltage, and NNB's drain-source voltage no longer follows vdd. The start-up is unchanged. On the bias alone, dnbias/dvdd falls to 0.0014, 0.0061 and 0.0007 at tt, ss_hot and ff_cold.

R7 (1.3 kOhm) from vdd into the master then carries about a fifth of the master's current. Its share follows vdd and is the same at every temperature. NPC went from 4 x nfin=128 to 4 x nfin=90, which keeps vnb within 2 mV of its old value at tt (0.3234 V against 0.3254 V). At ss_hot vnb is 7 mV lower than before and at ff_cold 2 mV higher, because R7's share follows vdd and rscale. R7 was sized on the bias alone for vnb per volt of vdd near 0.033 to 0.036 at 100 MHz at every corner. The cell then gives 0.0327 - 0.0119j, 0.0355 - 0.0181j and 0.0315 - 0.0075j at tt, ss_hot and ff_cold. From a 100 ps supply ramp, vnb settles as fast as before at every corner, to within 6 mV of its final value at 6 ns, and pbias is flat from 10 ns on.

The supply bench (`benches/supply.py` under the corner environment of cinchquad.corners.at_corner, the same deck that `signoff sim signoff/cinch_quad.toml supply` runs, schematic) gives:

| Corner | band, vctrl | tie_added_pp_ps | S_in | edge shift at clk0, ps per mV | ring node tie pp ps | ring_power_mw |
|---|---|---|---|---|---|---|
| ss_hot | 5, 0.3219 V | 1.480 | +0.021 | +0.073 | 2.252 | 4.504 |
| tt | 1, 0.3260 V | 1.742 | -0.030 | +0.144 | 2.680 | 4.489 |
| ff_cold | 0, 0.3517 V | 1.353 | -0.021 | +0.116 | 2.075 | 5.179 |

S_in is now within 0.03 of zero at every corner. What is left is mostly the edge shift, which is now positive at every corner, because the ripple reaches vnb through R7 and the master's pole, 13 to 27 degrees behind vdd. At tt the added TIE is twice what it was (1.742 ps against 0.83 ps), and it is under 1.8 ps at all three corners.

The ring bench (`benches/ring.py` under the same corner environment, schematic) gave f_low 2.2562 GHz, f_high 5.2413 GHz and an overlap of 92.93 % at tt, and 2.5781 GHz, 5.7488 GHz and 86.86 % at ss_hot, with the start-up order correct at both. At ff_cold it stopped at band 11, vctrl 0.325 V, where the operating point failed (see the design note on the reference amplifier's operating point), so no ff_cold ring figures were measured for this version.

### R8 on the amplifier's input

R8 (100 kOhm) from x to pbias gives x a DC path, and with it the operating point of every ring deck (16 bands at 0.20, 0.325 and 0.45 V) converges at tt, ss_hot and ff_cold. On the bias alone, R8 moves nbias by 0.2 mV at tt, and vnb per volt of vdd at 100 MHz becomes 0.0310 - 0.0111j, 0.0341 - 0.0172j and 0.0298 - 0.0070j at tt, ss_hot and ff_cold.

The amplifier's tail keeps a drain-source voltage of 204, 202 and 217 mV at tt, ss_hot and ff_cold, and 126 mV at the slow-cold crossing, close to the replica OTA's own tail, and x sits 3.0 to 3.2 mV above nbias (0.15 to 0.21 mV at the crossing). These are operating points of the bias alone at vctrl 0.20 and 0.45 V with R8 in the cell, run by hand, schematic.

With R8 in the cell, the supply bench (run as above, schematic) gives:

| Corner | band, vctrl | tie_added_pp_ps | S_in | edge shift at clk0, ps per mV | ring node tie pp ps | ring_power_mw |
|---|---|---|---|---|---|---|
| ss_hot | 5, 0.3221 V | 1.195 | +0.012 | +0.057 | 2.041 | 4.504 |
| tt | 1, 0.3268 V | 1.774 | -0.048 | +0.124 | 2.634 | 4.487 |
| ff_cold | 0, 0.3529 V | 1.459 | -0.044 | +0.100 | 2.099 | 5.176 |

The ring bench (run as above, schematic) gives f_low 2.1598 GHz, f_high 5.0364 GHz and an overlap of 95.70 % at ff_cold, with the start-up order correct. At ss_hot it gives 2.5776 GHz, 5.7482 GHz and 86.86 %, also with the start-up order correct.

### Where it stands

The cell now carries the amplifier, R7, R8 and NPC at 4 x nfin=90. Every figure below is from the schematic. The figures before are from the clean-clone CI run of the cell without the amplifier, and the figures now are from the supply and ring benches run as above.

| Corner | tie_added_pp_ps before | tie_added_pp_ps now | f_low / f_high GHz now | overlap now | ring_power_mw now |
|---|---|---|---|---|---|
| tt | 0.83 | 1.774 | 2.2516 / 5.2351 | 92.94 % | 4.487 |
| ss_hot | 4.863 | 1.195 | 2.5776 / 5.7482 | 86.86 % | 4.504 |
| ff_cold | 2.84 | 1.459 | 2.1598 / 5.0364 | 95.70 % | 5.176 |

The stretch goal of 4 ps is met at all three corners, and the worst corner is now tt. Ring and bias power is 0.07 mW lower than before at tt and unchanged to within 0.01 mW at ff_cold. The loop, power and crossing benches were not run on this cell, and neither was the model bench at ss_hot or ff_cold. The model bench at tt (`benches/model.py` under the corner environment, schematic) gave a least crossover of 8.62 MHz and a least phase margin of 61.65 degrees, and then stopped in its lock step, because the copy of the design it ran in held the benches and netlists but not the RTL that the lock step simulates. The jitter row was therefore not measured on this cell, and `signoff sim signoff/cinch_quad.toml model --corner C` at each corner is still to be run.
