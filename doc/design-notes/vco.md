# Ring oscillator and replica bias

The oscillator is a ring of four pseudo-differential current-starved stages. Each stage has two inverters, one for each half, and a cross-coupled latch. All six devices sit between a shared PMOS starve group on vtop and a shared NMOS starve group on vbot. The wrap is crossed (stage 3 drives ph4 and ph0 back into stage 0), so the ring inverts once and the eight nodes sit 45 degrees apart. A 4-bit band bank hangs on every node, and a replica bias sets both starve gates from vctrl. vctrl is referenced to vss, and a higher vctrl gives a higher frequency.

## Ports

| Cell | .subckt line |
|---|---|
| ring_stage | `.subckt ring_stage inp inn outp outn vpb vnb vdd vss` |
| band_cell | `.subckt band_cell node b0 b1 b2 b3 vdd vss` |
| replica_bias | `.subckt replica_bias vctrl vnb vpb vdd vss` |
| ring | `.subckt ring vctrl b0 b1 b2 b3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss` |

In ring_stage, outn is the inverse of inp and outp the inverse of inn. phK lags ph0 by K times 45 degrees. b3 is the MSB, and a high bit adds capacitance, so code 0 is the fastest band. The ring has no loads of its own. In the IP every node drives one buffer input (pmos_lvt and nmos_lvt, nfin=2, L=20n), and the ring testbench loads every node with exactly that inverter.

## Devices

| Group | Devices | Why |
|---|---|---|
| starve, per stage | 4 x pmos_lvt and 4 x nmos_lvt, nfin=96, L=40n | matched groups, no bigger than needed, since charge left on vtop and vbot adds supply sensitivity |
| switches, per stage | nfin=512, L=20n | with full gate drive they carry over ten times the starve current |
| latch, per stage | nfin=128, L=20n | keeps outp and outn complementary, on the starved rails |
| band bank, per node | 8, 16, 32, 64 fF behind nmos_lvt nfin=32, 64, 128, 256 | the span covers passives at 0.85 and 1.15 on either silicon, and every bit has the same RC (the design note on the corners' crossings) |
| reference | constant-gm, 4 x nfin=32 against 4 x nfin=256, L=40n, 312.5 Ohm | a ratio of 8 puts about 0.1 V on the resistor |
| control | 4 x nmos_lvt nfin=64 on vctrl with 156.25 Ohm degeneration, PMOS mirror 4 x nfin=64 | adds to 4 x nfin=128 from the reference into the master |
| master | 4 x nmos_lvt nfin=128, L=40n, diode, 15.8 pF to vss | drives every NMOS starve gate |
| replica | a half-stage as large as one half of a stage (starve 4 x nfin=96, switches nfin=512), both switches on | same current density as the ring |
| OTA | pmos_slvt pair 4 x nfin=256 a side, tail 4 x nfin=96, NMOS mirror 4 x nfin=64, all L=40n | holds the replica node at nbias |
| decoupling | 8.3 pF from vpb to vdd, 1.23 pF from vpb to vss | dominant pole of the replica loop |
| ripple phase | 4.7 fF from pbias and from pc to vss | holds the reference's lag on supply ripple |

The ring holds 199 transistors: 64 in the stages, 32 in the band banks and 103 in the bias (counted in build/netlist). The common-mode detector and kicker of the design note on the ring's latched state is not in the IP.

The OTA drives vpb until the replica's PMOS current equals its NMOS current with the replica node at nbias, an NMOS gate voltage above vss. The stage and its replica share that condition, so the rising and falling edges are matched. The ring devices are 64 times the size at which the ring was first sized, so that the ring and bias draw about 2 mW at 4 GHz. Phase noise falls with power, and the smaller ring drew only 0.12 mW. The bias noise on vnb and vpb set the ring's phase noise even then, so every branch of the bias now runs at 32 times its first current, and the ring and bias draw about 4.6 mW (see the design note on the replica bias noise).

## Supply rejection

The ring's frequency follows vdd far less than a bare ring does, for three reasons. Every edge is set by the starve current. The next stage switches a threshold away from the rail that the edge starts from, so the swing does not enter the period. The NMOS current is mirrored from vctrl and a reference, both referenced to vss. The remaining terms, and the capacitor on vnb that removes the bias's edge shift at 100 MHz, are in doc/design-notes/ring-supply-rejection.md.

## Results

The ring testbench runs every band at vctrl 0.20, 0.325 and 0.45 V, each point its own 6 ns run read over its last 2.5 ns (longer for a band too slow to give four periods there), and a start-up from a 100 ps supply ramp in band 7, a 7 ns run checked from 6 to 7 ns. The supply testbench picks the band by the same binary search as the sequencer, counting at the vctrl that the hold switch holds, finds the vctrl that gives 4.0 GHz, and compares two 120 ns runs with and without 5 mV at 100 MHz on the ring and buffer supply.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| f_low_ghz | 2.322 | 2.778 | 2.065 |
| f_high_ghz | 5.240 | 5.842 | 4.872 |
| overlap_min_pct | 92.3 | 83.0 | 95.8 |
| start_order_ok | 1 | 1 | 1 |
| band, vctrl near 4.0 GHz | 2, 0.329 V | 7, 0.324 V | 0, 0.362 V |
| tie_added_pp_ps | 1.09 | 4.90 | 2.99 |
| supply_sensitivity (size at 100 MHz) | 0.045 | 0.177 | 0.131 |
| in-phase part | -0.011 | +0.170 | -0.097 |
| clk0 edge shift, ps per mV | -0.099 | +0.120 | -0.191 |
| ring node alone, tie pp ps | 0.29 | 5.20 | 2.54 |
| ring_power_mw | 1.94 | 1.92 | 2.28 |
| ring testbench, seconds | 74 | 67 | 72 |
| supply testbench, seconds | 195 | 199 | 214 |

The ring figures in the table above and the Kvco below came from the first ring bench, which read two of its three points before the replica bias had settled. The present bench reads settled points only: f_low, f_high and overlap are then 2.325, 5.380 GHz and 92.9 % at tt, and band 2's slope is 6.74 GHz/V rather than 6.18 (signoff sim of the ring bench, schematic). The first bench gave Kvco from 6.7 GHz/V in band 0 to 4.4 GHz/V in band 15 at tt. Each band spans about plus and minus 20 % of its middle, so adjacent bands overlap by far more than 10 %, and the loop must be designed for that gain. ss_hot is the fast corner of this ring and ff_cold the slow one, because the reference current rises with temperature and that outweighs the slower devices.

With the bias at 32 times its current, the ring bench gives 2.325 to 5.381 GHz and 92.85 % at tt, 2.786 to 6.075 GHz and 85.62 % at ss_hot, and 2.065 to 4.970 GHz and 96.02 % at ff_cold, with the start-up check passing at each. The supply bench gives 0.83, 4.863 and 2.84 ps of added TIE, with the ring and bias drawing 4.56, 4.69 and 5.18 mW (signoff sim of each bench at each corner, schematic).

With the band bank at an 8 fF unit and 4 fins a fF, the ring bench gives 1.604 to 5.467 GHz and 83.05 % at tt, 1.777 to 6.012 GHz and 69.35 % at ss_hot, and 1.604 to 5.241 GHz and 89.41 % at ff_cold, with the start-up check passing at each (`signoff sim signoff/cinch_quad.toml ring` at each corner on 577bff6, schematic). The design note on the corners' crossings gives the reasons and the figures at the crossings.

## Open

- At ss_hot the added TIE is 4.9 ps, inside the 6 ps limit but over the 4 ps goal. The in-phase part of S is +0.17 there, because the drift of vnb with vdd doubles at 125 C. ring-supply-rejection.md gives the fix we expect to need.
- Kvco is high (the model bench's local Kvco at the locked points runs from 3.3 to 10.7 GHz/V over the three corners, in the clean-clone CI run of b071d3a), because each band spans about plus and minus 20 %. A larger share of fixed reference current would narrow the bands, at the cost of more supply drift from the reference.
- The start-up check uses one kick on ph0 (ring-start-kick.md). Starts from other node patterns were run once at tt and are not part of the testbench.
- Mismatch moves this ring's frequency by 8.7 to 17 % one sigma (the design note on the ring under mismatch), four times the plan's budget. The 50-seed spread has not been run.
