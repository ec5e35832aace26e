# vctrl hold switch

While hold is high, hold_switch ties vctrl to a divider between vdd and vss whose tap is vctrl itself. The upper leg is two pmos_lvt switches in series with R1 (50 Ohm), and the lower leg is R2 (42 Ohm) with two nmos_lvt switches in series. The switches drop a quarter to a third of each leg, so the held value is set mostly by R1 and R2 and sits near 0.46 vdd, which is 0.325 V at tt. When hold falls, all four switches open and the divider draws no current. The cell has 20 transistors and two resistors, and the IP places it on vctrl in pll next to the loop filter.

The sequencer raises hold at the bias step after enable and drops it at the release, so the divider draws its current only during start-up (360 cycles, 1.44 us, at N = 16) and for the 32-cycle preset after a lock timeout. hold is low in reset, while the IP is disabled and after search failed. In pll hold also drives the PFD's clear input, which holds both PFD flip-flops in reset, so the pump is idle while the switch holds vctrl.

There is no separate transmission gate between a reference and vctrl. A switch at mid-rail has only vdd minus vctrl (NMOS) or vctrl (PMOS) of gate drive, while a switch at a rail has all of vdd. Putting the switches into the legs at the rails therefore gives the lowest resistance for a given width, and the same devices both form the reference and connect it.

Each leg's two switches have a small tie on the node between them. Released, the tie pulls that node to the far rail (the upper middle to vss, the lower middle to vdd). The inner switch then has its gate reverse biased by the whole distance between vctrl and the far rail, and its leakage into vctrl drops to a few nA at ss_hot, where a single switch of this width at the rail would leak its full off current into vctrl. The outer switches leak from rail to rail through the ties, which is the cell's static current.

pd, the IP's power-down, gates hold in both driver stages (each is a NAND of hold and the inverted pd), so pd high opens both legs whatever hold does. It also turns the ties off, and each leg then leaks through its two off switches in series, with vctrl left undriven. At ss_hot that brings the cell's current from 5.68 uA released to 1.70 uA powered down with vctrl forced, and to about 0.5 uA with vctrl free (the design note on power-down).

## Ports

| Port | Direction | Description |
|---|---|---|
| hold | in | high holds vctrl at the middle of the window, from the sequencer (vdd-high), and clears the PFD in pll |
| pd | in | high opens both legs and the ties, from the logic's power_down; tied low in the benches |
| vctrl | inout | control voltage |
| vdd, vss | supply | |

## Devices

| Group | Devices | Reason |
|---|---|---|
| input NAND | pmos_lvt and nmos_lvt nfin=4 on hold | makes release, the complement of hold while pd is low, and loads hold lightly |
| P-gate driver | NAND, pull-up nfin=20, pull-down nfin=8 on hold | its rise turns the P switches off at release, sized to line up with the N-gate driver |
| N-gate driver | pull-up nfin=8, pull-down nfin=16 | one stage after the input inverter, its fall turns the N switches off |
| P switches | 2 x pmos_lvt nfin=720 in series | small beside R1, so the tap follows R1 and R2 and the switches stay linear |
| N switches | 2 x nmos_lvt nfin=560 in series | small beside R2, as for the P switches |
| R1, R2 | 50 and 42 Ohm, scaled by rscale | set the tap and, with the switches, a source resistance of 34 to 44 Ohm |
| ties | nmos_lvt and pmos_lvt nfin=2 | hold each middle node at the far rail against the outer switch's leakage |
| pd inverter | pmos_lvt and nmos_lvt nfin=2 | makes pd_b |
| NAND devices on pd_b | pull-ups nfin=2, pull-downs nfin=8 and 16 in series with those on hold | the pull-ups only hold release and p_gate high in power-down, and the series pull-downs are twice the hold devices so the drivers keep their strength |
| tie gates | nmos_lvt and pmos_lvt nfin=2 in series with the ties | on while pd is low, off in power-down |

The release edge sets the sizes of the gate drivers. The two legs each carry the holding current of about 5 mA, so if one leg opens before the other, the remaining leg moves vctrl by about 0.12 mV of settled step for every picosecond between them (5 mA for 1 ps over C1 + C2). The P-gate driver's pull-up and the N-gate driver's pull-down were sized so that the two legs open together at tt, and the step stays under 0.5 mV at the other corners.

## Source resistance and the loop filter

The requirement is that vctrl comes within 2 mV of its held value 36 reference cycles (144 ns) after hold rises, from any start between vss and vdd, with the filter on vctrl and the pump idle. vctrl is C2 and the top of R, and C1 sits behind R. Whatever source holds vctrl, C1 charges through R with a time constant of at least R C1, which is 64 ns at tt and 85 ns at ss_hot. After 144 ns C1 is therefore still tens of mV from the held value, and its current through R flows through the switch. vctrl is off by that current times the switch's source resistance. A hand estimate of the two-capacitor network from a full start at ss_hot puts the limit near 50 Ohm, so the divider was sized for about 44 Ohm there.

That resistance fixes the holding current, because a divider of source resistance Rs at a tap of 0.46 vdd draws about vdd / (4 Rs). This is 3.9 to 6.8 mA over the corners, drawn for the 1.44 us of bias, search and neighbour check at each start, and for 128 ns more after a lock timeout. A buffered reference could hold vctrl as firmly on far less current, but it brings an amplifier with its own offset and a loop that has to stay stable into C2 and the R-C1 branch at every corner. We kept the passive divider, which meets the requirement with no loop of its own.

## What the first count sees

The search does not need C1 charged. The ring follows vctrl, and R keeps C1's remaining error off vctrl except for the small share across the switch. When the first count opens, C1 is still 36 to 42 mV from the held value at tt and 58 to 69 mV at ss_hot, while vctrl is within 0.9 mV at tt and 1.6 mV at ss_hot. Over the 32 cycles of the first count, vctrl's mean error is 0.38 mV at tt and 0.85 mV at ss_hot. At the steepest local Kvco of the model bench (10.7 GHz/V) 1.6 mV is about 17 MHz, 0.4 % of 4 GHz, or about a seventh of one count of the 32-cycle window.

## Measurement

`make hold` runs benches/blocks/hold_char.py at tt, ss_hot and ff_cold in turn. It prints `corner.name = value` lines and exits with 1 on a simulation error, when vctrl is more than 2 mV off when the first count opens, when up or dn of the cleared PFD rises above 10 % of vdd, or when the held value leaves the window. Three decks are run at each corner, all with the lpf cell on vctrl.

- An operating point holds one cell into the filter (held value and holding current), a second with 20 uA into vctrl (source resistance), and three released cells with vctrl forced to 0.20, 0.325 and 0.45 V (leakage into vctrl and static current). A 1 MHz AC run on the same deck gives the released load on vctrl and the load on hold.
- The settling deck starts two cells released, with vctrl and C1 at vss in one and at vdd in the other, and raises hold at 1 ns through an inverter pair. Each copy also has the PFD with its clear on hold and the pump at code 15 (its largest current) on vctrl through a meter. ref runs at 250 MHz and fb 5 % fast from 2 ns, as in a band search. The deck reads vctrl and C1 against the held value 144 ns later and averages vctrl and the pump's current into it over the next 128 ns.
- The release deck starts held at its operating point and drops hold at 5 ns through the same inverter pair. The step is the mean of vctrl from 30 to 40 ns after the release against its mean over the nanosecond before, and the peak is its largest excursion in the first 10 ns.

Every transient runs with trap integration at a 2 ps maximum step. ref and fb are tanh functions of a sine, because the breakpoints of PULSE sources stopped the settling deck with a time step too small. A run of the three corners takes about 14 minutes, nearly all of it the settling deck with its two pumps.

## Results

From the schematic with `make hold` on ba2fdc3 (13.5 minutes). Leakage and pump current are positive into vctrl, and the settling figures are vctrl (or C1) minus the held value.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| held value | 0.3250 V | 0.3024 V | 0.3450 V |
| held value minus 0.325 V | -0.03 mV | -22.6 mV | +20.0 mV |
| vctrl when the first count opens, start at vss / vdd | -0.76 / +0.87 mV | -1.36 / +1.62 mV | -0.32 / +0.36 mV |
| C1 at the same time, start at vss / vdd | -36.0 / +41.6 mV | -57.6 / +69.1 mV | -16.4 / +18.5 mV |
| vctrl's mean over the first count, start at vss / vdd | -0.33 / +0.38 mV | -0.71 / +0.85 mV | -0.11 / +0.13 mV |
| pump current into vctrl, mean over the first count (worse copy) | -0.008 nA | +0.077 nA | -0.011 nA |
| pump current into vctrl, largest instant while held | 0.52 uA | 0.23 uA | 0.85 uA |
| up or dn of the cleared PFD, highest while held | 0.09 % of vdd | 0.08 % | 0.10 % |
| step of vctrl at release, settled | +0.08 mV | +0.48 mV | -0.37 mV |
| peak of vctrl at release | -3.3 mV | +9.8 mV | -8.5 mV |
| leakage into vctrl at 0.20 / 0.325 / 0.45 V | +0.02 / -0.18 / -0.70 nA | +3.9 / -0.26 / -8.6 nA | -0.02 / -0.25 / -0.94 nA |
| static current, released | 0.22 uA | 5.7 uA | 0.02 uA |
| current while holding | 5.25 mA | 3.93 mA | 6.83 mA |
| source resistance while holding | 34.3 Ohm | 44.3 Ohm | 27.4 Ohm |
| load on vctrl, released | 14.7 fF | 13.9 fF | 15.6 fF |
| load on hold | 1.9 fF | 1.6 fF | 2.3 fF |

The settling, release, leakage and load figures are those of the run before the PFD and pump were added, to the last digit shown, and a run on 3dbf6cf, with the PFD before its clocked stage was corrected, gave the same figures but for the pump's instant peaks (0.65, 0.36 and 1.60 uA). The cleared pump's mean current over the count is below 0.1 nA, and its largest instant values are the edges of ref and fb coupling through the pump's switches, which average out over a cycle. The held value stays at least 102 mV inside the 0.20 to 0.45 V window at every corner. The peak at release is on C2 alone and decays into C1 with R C2, about 3 ns, so the loop starts from the settled step. The worst leakage, 8.6 nA at ss_hot and 0.45 V, is about 1/8000 of the smallest pump current (70 uA), which by our estimate would shift the locked phase by about 0.5 ps. The released cell adds 0.7 % to C2.

`signoff sim signoff/cinch_quad.toml power --corner tt` gave power.total_mw = 2.298 before the cell was placed in the IP and 2.299 after, with hold tied low (band 2, clk0 at 4.0003 GHz in both runs).

## Failures on the way

**Pump running while held.** Until the PFD had its clear input, it kept running on ref and fb while hold was high, and during the search their frequencies differ. In a run by hand of the settling deck with clear tied low (tt, 3dbf6cf), the pump's mean current into vctrl over successive windows of 40 to 130 ns was -34, +46, +6.6 and -5.3 uA, and vctrl's mean over the first count moved from -0.33 / +0.38 mV to -0.50 / +0.21 mV. That PFD wrapped at half a period, which kept its mean current small (the PFD note, design failures). The PFD as corrected tells frequency, so the mean would approach half of Icp, about 70 uA at code 15, or 2.4 mV at 34 Ohm. With clear on hold the mean is under 0.1 nA (Results).

**Switches near saturation.** The first cell had no resistors. Two switches in each leg (2 x 244 and 2 x 208 fins) were sized from their on-resistance at 10 mV for 40 Ohm at ss_hot. Each switch then dropped about a quarter of vdd and worked close to saturation, so the source resistance for the C1 current was about 115 Ohm at ss_hot. vctrl was 5.0 mV off when the first count opened at ss_hot and 2.6 mV at tt, and the held value followed the ratio of P to N strength, down to 0.252 V at ss_hot. We moved about two thirds of each leg into R1 and R2 and widened the switches, so that they work deep in their linear region. The source resistance now follows R1 and R2, and the held value follows vdd. These figures are from runs by hand at each corner with an earlier form of the bench.

**Legs opening apart.** On legs of 47 and 41 Ohm with 740 and 570 fins, and with the P-gate pull-up and the N-gate pull-down both at nfin=16, the N switches opened first, the P leg pulled vctrl up alone for some 10 to 20 ps, and the settled step was +1.2, +1.4 and +1.1 mV at tt, ss_hot and ff_cold (peaks of 22 to 29 mV). A pull-up of 32 against a pull-down of 12 overshot the other way (-2.8, -1.9 and -4.1 mV). The final 20 against 16, on the final legs, gives the steps in the table above. These runs were also made by hand, with an inverter pair of nfin=2 on hold.

## Held value and the band search

The held value is a fraction of vdd (0.455 to 0.469 vdd at the three corners), so it sits 22.6 mV low at ss_hot and 20.0 mV high at ff_cold, while the model bench and the model search the bands at 0.325 V. We keep the divider and let the search use the held value measured at each corner: 0.3250 V at tt, 0.3024 V at ss_hot and 0.3450 V at ff_cold (the Results table).

A held value of 0.325 V against vss at every corner needs a voltage reference, and the IP has none. A divider gives only a ratio of vdd, and a stack of device thresholds moves more over the corners than vdd does. iref into a resistor would give 0.325 V at tt, but the resistor follows rscale, and 15 % of it is 49 mV. Any of these would also need a buffer to drive the filter, which is the amplifier set aside in the section on source resistance.

## Holding current

The current while holding is set by the source resistance, and the source resistance by C1's current at the first count, so a weaker divider alone cannot meet the 2 mV at 144 ns. We scaled both legs by hand at ss_hot (R1 and R2 times k, switch fins divided by k) and read the settling deck with the PFD and pump in place, at 36 cycles after hold rises (the present first count) and at 68 cycles (the first count if the bias wait were 64 cycles).

| Legs | Holding current | Source resistance | vctrl at 36 cycles, start at vss / vdd | vctrl at 68 cycles, start at vss / vdd |
|---|---|---|---|---|
| as built (k = 1) | 3.93 mA | 44.3 Ohm | -1.36 / +1.62 mV | |
| k = 2 | 1.97 mA | 88.5 Ohm | -2.75 / +3.30 mV | -0.65 / +0.78 mV |
| k = 4 | 0.98 mA | 177 Ohm | -5.67 / +6.80 mV | -1.43 / +1.71 mV |

The error at the first count grows with the source resistance, as expected, and already k = 2 misses 2 mV. At k = 4 the current falls to a quarter but vctrl is 6.8 mV off at the present first count. It would meet 2 mV if the bias wait grew from 32 to 64 cycles, which costs 128 ns of the lock time (0.60 us of margin today) and leaves C1 further off after the 32-cycle preset of a retry. We kept the legs as built. Because hold is now high only during start-up, the 3.9 to 6.8 mA lasts 1.44 us at each start instead of as long as the IP is disabled or has failed. These runs were made by hand on 3dbf6cf with the bench's own decks and a scaled copy of the cell's netlist (schematic).

## Open points

After a retry the sequencer presets vctrl for only 32 cycles before the next release. vctrl is then held, but C1 can still be several tens of mV away (69 mV at ss_hot 144 ns after a start at vdd, and more after 128 ns), and after the release vctrl moves to C1's voltage within a few ns.

The release also takes 4 to 7 mA off vdd at one edge. No bench covers that step on the supply yet, and every IP deck still ties hold low and presets vctrl from a source, so the PFD's clear is low in all of them.

When the IP is powered down, hold is low and the PFD is not cleared. With fb stopped, up stays high after the next ref edge until hold clears it at the bias step. The pump's power-down therefore keeps its up source off on its own, by a pull-up on its gate (the design note on power-down).

Random mismatch between the two gate drivers moves the release step by about 0.12 mV a picosecond of skew. It has not been run with seeds.
