# Power-down of the pump and hold switch

The logic's power_down output is high in reset, in IDLE and after search failed. In the IP it drives pd, an input of pll and cinch_quad that reaches the pump (cp) and the hold switch (hold_switch). pd high stops every static current of both cells and leaves vctrl undriven. Every bench ties pd to vss, so the cells run as before.

The ring, the replica bias and its reference do not have the input yet, so in power-down they still draw their running current (4.49 mW at tt for ring and bias, from the supply bench in the README). They belong to another block. Their devices are listed in the design note on the logic, section Power-down.

## Pump

With pd high the pump is cut in three places, and the nodes that these cuts leave behind are clamped:

- A transmission gate between the iref pin and the diode opens, so the 20 uA from outside has nowhere to go and the pin rises to the source's compliance.
- An NMOS clamp pulls the mirror gate (iref_gate) to vss. That one node is the gate of the diode, of every sink and of the servo's tail, so the sinks and the servo amplifier stop together.
- A PMOS pull-up holds the up source's gate at vdd. This is needed because in power-down hold is low, so the PFD is not cleared, and with fb stopped up stays high after the next ref edge. Without the pull-up the servo's output would float and the up source could push into vctrl.
- Five small clamps hold the inner nodes that would otherwise sit on leakage alone. The dummy node goes to vss, and with it the sinks' drains through the dnb switches. The servo's two load nodes and its tail go to vdd, so every device of the servo's input stage has no voltage across it. The fold goes to vss. The tail is clamped to vdd and not to vss because at vss the pair's vctrl side would conduct from the clamped loads.

None of these devices sets a current while pd is low. The transmission gate sits on the drain side of the diode, so its drop moves only the pin voltage (0.383 V at tt against the diode's own drain). The clamps are off and leak a few pA into nodes that carry 20 uA or sit on the servo's output. The inner clamps leak into nodes that carry microamperes too (Icp through the dummy node at rest, 2.5 uA in each load and the fold, 5 uA in the tail). The two load clamps are equal, so their leakage adds no systematic offset, and a 15 mV shift of any clamp moves only its own leakage. A switch in series with a degenerated group would have added its own 15 mV threshold shift to that group, which is why none was placed there.

| Device | Size | Reason |
|---|---|---|
| pd inverter | pmos_lvt and nmos_lvt nfin=2, L=20n | makes pd_b for the gates below |
| iref transmission gate | pmos_lvt and nmos_lvt nfin=8 a side, L=20n | the pin sits near 0.4 V, where a single device has little gate drive |
| mirror gate clamp | nmos_rvt nfin=2, L=40n | the regular threshold keeps its leakage from the 20 uA small at ss_hot |
| up gate pull-up | pmos_rvt nfin=2, L=40n | the same, on the servo's output |
| dummy node and fold clamps | nmos_rvt nfin=1, L=40n | they hold a node against leakage only, so one regular-threshold fin is enough and leaks least into the running servo |
| load and tail clamps | pmos_rvt nfin=1, L=40n | the same, to vdd |

## Hold switch

pd gates hold in both driver stages. The input inverter and the P-gate driver are now NANDs of hold and pd_b, so pd high opens both legs even if hold is high. pd also turns off the two ties. Released with pd low, the ties hold each leg's middle node at the far rail so that the inner switch leaks almost nothing into vctrl, and the outer switch leaks from rail to rail through the tie. In power-down vctrl does not matter, so the ties are opened and each leg leaks through its two off switches in series. The device table is in the design note on the hold switch.

A hand run at ss_hot with the legs alone, before the cell was changed, showed what the ties cost: 5.66 uA from vdd with the ties on and vctrl at 0.325 V, and 0.51 uA with the ties off and vctrl left free, where it floated to 0.65 V.

## Measurement

`make powerdown` runs benches/blocks/powerdown_char.py at tt, ss_hot and ff_cold. It runs three operating-point decks a corner, each copy of a cell on its own supply meter:

- the pump at code 15 running (pd low, up and dn low) with vctrl at 0.325 V;
- three pumps powered down (pd high, up high, dn low) with vctrl forced to 0.20, 0.325 and 0.45 V;
- the hold switch released, holding into the filter, powered down with vctrl forced to the same three values, and powered down with hold high.

Each pump takes iref from a PMOS mirror on the bench supply fed by 20 uA, so an opened input sees a real source that stops at its rail. The pump's supply current is that of vdd, and its iref current is read at the pin. Powered-down figures are the worst over the forced values of vctrl, and the currents into vctrl are positive from the cell into the node. The script prints `corner.name = value` lines and exits with 1 on a simulation error or when power-down leaves either cell more than 1 % of its running current.

With the inner clamps the deck of three powered-down pumps converges by ngspice's dynamic gmin stepping, as the running pump's deck does, in 1.3, 0.7 and 1.5 s at tt, ss_hot and ff_cold. A whole `make powerdown` takes 7.3 s. Before the clamps it converged only through the transient start after gmin and source stepping had failed (48 s at tt), and not at all at ff_cold or in one deck with the running pump, which is why the groups have their own decks. One deck with every copy now converges at all three corners as well (11.6, 5.8 and 4.9 s, a hand run on 63a41c5). Before the clamps we also tried a larger rshunt, which made the operating point converge at once but added its own current: with 1e9 Ohm on every node the powered-down pump drew 150 nA at tt and with 1e10 Ohm 25 nA, against 11 nA at the project's 1e12 Ohm. The bench keeps 1e12 Ohm.

## Results

From the schematic with `make powerdown` on 63a41c5, the cell with its inner clamps. Supply currents are from vdd, iref is into the pin, and the figures in parentheses are those of e45ab97, before the inner clamps, where that run gave one.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| pump running, vdd | 153.2 uA (153.2) | 151.1 uA (151.1) | 155.2 uA |
| pump running, iref | 20.06 uA (20.06) | 19.94 uA (19.94) | 20.24 uA |
| pump running, iref pin voltage | 0.383 V (0.383) | 0.390 V (0.390) | 0.370 V |
| pump powered down, vdd | 8.08 nA (11.5) | 337 nA (368) | 0.82 nA |
| pump powered down, iref | 2.57 nA (2.6) | 67.0 nA (67) | 0.16 nA |
| pump powered down, vdd and iref | 10.7 nA (14.0) | 404 nA (435) | 0.99 nA |
| pump powered down, into vctrl | -30.3 nA (6.3) | -66.4 nA (186) | -3.11 nA |
| hold switch released (pd low) | 0.216 uA | 5.68 uA | 0.017 uA |
| hold switch holding (pd low) | 5.25 mA | 3.93 mA | 6.83 mA |
| hold switch powered down | 40.8 nA | 1700 nA | 0.90 nA |
| hold switch powered down with hold high | 40.8 nA | 1671 nA | 1.03 nA |
| hold switch powered down, into vctrl | 14.9 nA | 1170 nA | -1.47 nA |
| both cells powered down | 51.5 nA (54.8) | 2.10 uA (2.14) | 2.02 nA |

The hold switch's figures are the same as before to the digits shown, since the cell did not change. ff_cold is the corner of least leakage, and both cells together draw 2 nA there.

The pump's current from vctrl changed sign and is largest at vctrl 0.45 V at every corner. We have not split it by device, but its path is most likely the off steering switches (the dn switches from vctrl, and the dummy-side up switch from the source node, which the upb switch joins to vctrl while up is high) into the dummy node, which now sits at vss. Before the clamps the dummy node floated at 45 mV, and the pump drew only 0.8 nA from vctrl (a hand run of one pump at tt and 0.45 V). In power-down vctrl is undriven, so this current only moves where vctrl settles (see the open points), and the hold switch presets vctrl before the pump is used again.

The hold switch's powered-down figures are with vctrl forced. With vctrl free (the hand run above) the legs draw about a third of the forced figure at ss_hot, because vctrl floats close to vdd and only the lower leg carries the whole supply. The holding and released currents match the design note on the hold switch (5.25 and 3.93 mA, 0.22 and 5.7 uA), so pd low leaves the divider as it was.

### The hold switch with pd low

The NAND inputs add a little load to release and p_gate, which set the release timing. The operating-point and release decks of benches/blocks/hold_char.py were run at each corner on the files of e45ab97 (through its functions, by hand, because the script's settling deck with its two pumps had run 19 minutes at tt on a loaded machine without ending and was stopped). Against the hold switch's design note:

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| step of vctrl at release, settled | +0.067 mV (+0.08) | +0.467 mV (+0.48) | -0.386 mV (-0.37) |
| peak of vctrl at release | -3.41 mV (-3.3) | +9.52 mV (+9.8) | -8.85 mV (-8.5) |
| held value | 0.3250 V (0.3250) | 0.3024 V (0.3024) | 0.3450 V (0.3450) |
| leakage into vctrl at 0.45 V | -0.70 nA (-0.70) | -8.46 nA (-8.6) | -0.94 nA (-0.94) |
| load on hold | 1.88 fF (1.9) | 1.59 fF (1.6) | 2.31 fF (2.3) |

The settling figures (vctrl when the first count opens) were not rerun.

### The pump with pd low

`benches/blocks/cp_char.py --corner tt` on the files of 3c71c20 (before pd), of e45ab97 (with pd) and of 63a41c5 (with the inner clamps), schematic, nominal part:

| Figure | before pd | with pd | with the inner clamps |
|---|---|---|---|
| Icp at 0.325 V, codes 0, 7, 15 | 69.61, 104.2, 143.7 uA | 69.61, 104.2, 143.7 uA | 69.61, 104.2, 143.7 uA |
| largest held up/down mismatch | 0.781 % | 0.794 % | 0.794 % |
| largest tracking error (vctrl 0.20 V, code 0) | 1.658 mV | 1.583 mV | 1.583 mV |
| charge gain at code 7 | 110.1 uA | 110.0 uA | 110.0 uA |
| static offset at code 7 | -0.194 ps | -0.186 ps | -0.186 ps |
| charge nonlinearity | 0.509 % | 0.514 % | 0.514 % |

The inner clamps were also checked against a run of the same script on 370c30e, whose cell is that of e45ab97. Of the 58 figures it prints, the largest changes are 0.2 uV of tracking error and 0.0003 % of up/down mismatch, in the fourth digit.

With `--seeds 16` on the files of e45ab97 the spread over seeds is Icp 2.75 % one sigma (worst seed +5.48 %), tracking 7.17 mV one sigma, up/down mismatch 0.69 % one sigma (worst seed +1.87 %), the same to the digits shown as the run in the pump's design note. The tracking error at 0.20 V moved by up to 0.075 mV at codes 0 and 7 and by +0.034 mV at code 15. We have not traced that to one device. It is a tenth of a millivolt on a figure that the servo's 7 mV offset spread dwarfs.

The inner clamps leave the seeds and the loop as they were. The same comparison of 370c30e and 63a41c5 at ss_hot and ff_cold moves no figure by more than 2 uV of tracking error and 0.001 % of up/down mismatch, and one current at ff_cold (code 15, 0.20 V) rounds from 142.7 to 142.6 uA. With `--seeds 16` at tt on 63a41c5 the spread is Icp 2.75 % one sigma (worst seed +5.48 %), tracking 7.17 mV one sigma and up/down mismatch 0.69 % one sigma (worst seed +1.87 %), again the same to the digits shown (17 minutes on one core). `signoff sim signoff/cinch_quad.toml model --corner tt` on 63a41c5 (model, fed by the schematic benches) gave crossovers of 8.65 to 16.17 MHz, 61.5 deg of phase margin, a lock_time of 4.404 us and 2.973 ps of jitter, all as before (22 minutes on one core).

### How the inner clamps were chosen

The first try clamped only the dummy node and the fold to vss and the tail to vdd. At ff_cold the three-pump deck still failed after 181 s (gmin and source stepping, then the transient start), with NaN on every node. We then ran hand decks of one powered-down pump at ff_cold and vctrl 0.325 V on copies of the netlist, adding and removing ties. These runs have no commit of their own.

| Ties on the inner nodes | One pump at ff_cold |
|---|---|
| dummy, tail and fold clamps | failed, 44 to 56 s, also with the pin driven from the bench supply |
| the same and an ideal 1 MOhm from each load node to vdd | converged, 0.4 s |
| load clamps alone | failed, 56 s |
| load and dummy clamps | converged, 1.1 s, with the tail at 0.379 V and the fold at 12 mV on leakage |
| load, dummy and fold clamps | converged, 0.4 s, with the tail at 0.379 V |
| all five | converged, 0.5 s, every inner node within 15 uV of its rail |

The load nodes matter most. Each is a PMOS diode that carries no current in power-down, and at -40 C its conductance is most likely too small for Newton's method to find the node. With the loads clamped, the dummy node is the next one. We kept the tail and fold clamps as well, so that no node of the powered-down pump rests on leakage, at a cost of two fins. With all five the same deck at code 0, where the bit groups' drains sit between off devices, converged in 0.4 s with those drains at 10 uV. For comparison, the cell before the inner clamps converged in 0.4 s in the one-pump deck at tt and 0.45 V, so the trouble was at ff_cold and in the three-pump deck.

## Open points

- The ring, the replica bias and its reference are not powered down yet, and the IP in power-down still draws their running current.
- The hold switch's settling deck was not rerun with the new cell.
- No transient of pd has been run. The pump is not used until the release, at least 284 reference cycles after pd falls, so its servo has over a microsecond to pull the up gate down from vdd. The hold switch must hold from the bias step, when pd falls and hold rises on the same cycle, and its pd_b inverter drives only a few fins. Neither has been measured.
- The iref pin is opened in power-down, so the source outside the IP must stand an open load and settle again within the bias wait. Whatever feeds iref is outside the IP and not modelled beyond the bench's mirror.
- In power-down vctrl is undriven, and the pump's and the hold switch's leakages meet on it with the filter. With its inner clamps the pump draws up to 30 nA from vctrl at tt and 66 nA at ss_hot, against at most 15 and 1170 nA that the hold switch drives into it. Where vctrl settles and what the replica bias does with it have not been run.
- The bench powers the pump down at code 15 only. Code 0 was a hand run of one pump at ff_cold.

## Ring and replica bias: built, then taken out

A pd input on the replica bias and the ring (16 devices: clamps at the rails, a transmission gate into the master's vctrl gates, and two series PMOS of 512 fins on R7) was merged as ce42b08 and reverted in a1cd088, so the ring and its bias again have no pd. With pd low it left the ring bench unchanged at tt and moved the supply bench's TIE at tt from 1.776 to 1.676 ps, and with pd high the ring and bias drew 1.07 uA at tt, 33.8 uA at ss_hot and 53.8 nA at ff_cold (schematic, `benches/blocks/powerdown_char.py` on ba44561).

The clean-clone CI run of ce42b08 then gave no jitter figure at ff_cold. The model bench's ISF settling deck (band 0, vctrl 0.353 V, ff_cold) oscillated at full swing with vnb and vpb at 0.301 and 0.403 V, but ngspice reported -9 to -17 MA through the ring's supply, so its solution is not physical, and the bench found too few edges to judge the bias's settling. The same kind of false solution had shown up while the cell was built, with a single R7 switch of 1024 fins, whose internal drain converged at -5.8 kV at ff_cold. Splitting the switch in two did not remove it in every deck. The cause is most likely the node between the R7 switches and R7, which has no DC path but through those devices, but that was not run down. The next attempt should put R7's switch where the node it leaves is tied by the circuit (for example between R7 and the master), and run the model bench at ff_cold before it is merged.
