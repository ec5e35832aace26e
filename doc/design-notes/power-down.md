# Power-down of the ring, replica bias, pump and hold switch

The logic's power_down output is high in reset, in IDLE and after search failed. In the IP it drives pd, an input of pll and cinch_quad that reaches the ring (and through it the replica bias), the pump (cp) and the hold switch (hold_switch). pd high stops every static current of these cells and leaves vctrl undriven. Every bench ties pd to vss, so the cells run as before.

## Ring and replica bias

The ring's port list is `ring vctrl pd b0 b1 b2 b3 ph0 ... ph7 vdd vss`, and the replica bias's is `replica_bias vctrl pd vnb vpb vdd vss`. The stages and band banks have no devices of their own for power-down. With vnb at vss and vpb at vdd their starve devices are off, and the ring stands still.

The bias is stopped by clamping each of its loops at a rail. The reference, its amplifier and the replica OTA are all self-biased, so a weak clamp on one node loses against the loop that drives it. Our first version had only the clamps on pbias, vpb, nbias and vnb, each rvt with 2 fins, and its operating point with pd high stayed on at 2.0 mA at tt. Clamping the two mirror gates (ob and oa) took the sinks that drive pbias and vpb out of the loops, but pbias still stopped at 0.41 V and the cell drew 1.2 mA, until the pbias pull-up and the nbias clamp were made stronger. Then at ff_cold the cell still drew 13 uA. With vpb high and nbias low the OTA's pair conducted from vpb into oa, because the replica node floated low, and a pull-up on the replica node closed that path.

| Device | Size | Role |
|---|---|---|
| NQI1, NQI2 | pmos_lvt and nmos_lvt nfin=2, L=20n | pd inverter, makes pd_b |
| NQP1 | pmos_lvt nfin=8, L=20n | pbias to vdd: the reference's PMOS, the master's NPC and both amplifier tails turn off |
| NQN1 | nmos_lvt nfin=4, L=20n | nbias to vss |
| NQN5, NQN6 | nmos_lvt nfin=4, L=20n | ob and oa to vss: the amplifier's and the OTA's output sinks turn off |
| NQP2 | pmos_rvt nfin=2, L=40n | vpb to vdd |
| NQP3 | pmos_rvt nfin=2, L=40n | replica node to vdd, so the OTA's input pair is off |
| NQN2 | nmos_rvt nfin=2, L=40n | vnb to vss |
| NQN3, NQS1 | nmos_rvt nfin=2, L=40n, and pmos_lvt nfin=2, L=20n | start-up held off: start to vss, and R2 opened from start |
| NQS2 | nmos_lvt nfin=1024, L=20n | R7 opened from the master (vnb) |
| NQT1, NQT2, NQN4 | nmos_lvt and pmos_lvt nfin=16 a side, L=20n, and nmos_rvt nfin=2, L=40n | transmission gate from vctrl to the master's NNC gates (vcg), and vcg to vss |

None of these sets a current with pd low. The clamps are off and leak into nodes driven by an amplifier or carrying milliamps. The transmission gate feeds only gates, so it carries no DC current. Its channel's thermal noise does reach vnb, as noise on vctrl would, and with 4 fins a side it was 8.9 % of the bias's noise at 1 MHz in the model bench's ff_cold deck, which raised the jitter from 2.604 to 2.698 ps. With 16 fins a side the share is 2.4 % (the same bias noise deck with the gate resized by hand). 32 fins a side would give 1.2 %, but then one ring deck of the model bench at ff_cold (band 10, vctrl 0.321 V) found no operating point.

The two resistors that hang from vdd, R2 (start-up) and R7 (a fifth of the master's current), are opened at their lower end. R7 runs from vdd to r7bot, and NQS2 connects r7bot to vnb with its gate on pd_b. Each node of the switch then keeps a DC path that is not a switch, r7bot through R7 to vdd and vnb through the master's diode. In power-down r7bot sits at vdd and vnb at vss, and NQS2 leaks across the full supply. R2 is opened in the same way by NQS1, a PMOS from r2bot to start with its gate on pd. A PMOS passes start's full swing at start-up, and while the bias runs it sits with start near vss and only carries R2's few microamps, so its drop just lowers start (0.037 V against 0.080 V at tt), which keeps NS2 further off.

NQS2 is the one device in series with a current that matters. It conducts with vnb at its source, so its gate drive is vdd minus vnb, and it has 10.6 Ohm at tt, 17.8 Ohm at ss_hot and 6.5 Ohm at ff_cold (3.1, 4.0 and 2.4 mV). R7 was shortened from 1.3k to 1.289k to make up the tt figure. A 15 mV threshold shift of NQS2 moves vnb by 8, 13 and 4 uV at tt, ss_hot and ff_cold (bias deck by hand, schematic), against 0.32 V.

NQS2's gate sits on pd_b, which follows vdd, and its gate capacitance couples vdd's ripple into vnb. At 100 MHz the bias's vnb per volt of vdd goes from 0.0310 - 0.0111j without pd to 0.0321 - 0.0102j at tt (the bias alone by hand, schematic), and a switch of 2048 fins moves it further. This is why the supply bench's TIE moved (see Results). Feeding the gate from pd_b through 100k with 100 fF to vss brought the figure back to 0.0311 - 0.0112j, but then the switch lags a supply ramp by tens of nanoseconds, and the supply bench, which starts from a 100 ps ramp of vdd, settled in band 0 at 4.656 GHz instead of band 1 at 4.0 GHz (on a962c8a). We expect its search decks ran with R7 still open, but that was not run down. The filter was taken out again.

The bias's operating point with pd low, against the cell before pd was added (the bias alone at vctrl 0.20, 0.325 and 0.45 V, schematic, on 00488fe): vnb and vpb are within 0.015 mV at tt, 0.055 and 0.084 mV at ss_hot and 0.042 and 0.051 mV at ff_cold, from the switch's resistance at the vctrl values away from the one R7 was trimmed at. nbias and pbias move by 7 uV at ss_hot, from the stronger pbias pull-up's leakage, and by 0.2 uV at tt and ff_cold. The bias draws 2.5 uA less at tt, because R2 now carries less current.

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

`make powerdown` runs benches/blocks/powerdown_char.py at tt, ss_hot and ff_cold. It runs five operating-point decks a corner, each copy of a cell on its own supply meter:

- the ring at band 8 and the replica bias alone, both running (pd low) with vctrl at 0.325 V;
- three rings and three biases powered down with vctrl forced to 0.20, 0.325 and 0.45 V;

- the pump at code 15 running (pd low, up and dn low) with vctrl at 0.325 V;
- three pumps powered down (pd high, up high, dn low) with vctrl forced to 0.20, 0.325 and 0.45 V;
- the hold switch released, holding into the filter, powered down with vctrl forced to the same three values, and powered down with hold high.

The running ring's operating point is its balanced state, where every stage sits at mid-supply and draws what its starve devices allow, so it stands for the running current and is not the oscillating ring's (the supply bench gives 4.49 mW for ring and bias at tt while oscillating). The ring and bias decks are the first part of a corner and the pump and hold switch decks the second. A part that does not run is reported with its error and fails the corner, but the other part's figures are still printed, so that the pump's missing operating point at ff_cold does not hide the ring's.

Each pump takes iref from a PMOS mirror on the bench supply fed by 20 uA, so an opened input sees a real source that stops at its rail. The pump's supply current is that of vdd, and its iref current is read at the pin. Powered-down figures are the worst over the forced values of vctrl, and the currents into vctrl are positive from the cell into the node. The script prints `corner.name = value` lines and exits with 1 on a simulation error or when power-down leaves any of the ring, the bias, the pump or the hold switch more than 1 % of its running current.

With the inner clamps the deck of three powered-down pumps converges by ngspice's dynamic gmin stepping, as the running pump's deck does, in 1.3, 0.7 and 1.5 s at tt, ss_hot and ff_cold. A whole `make powerdown` takes 7.3 s. Before the clamps it converged only through the transient start after gmin and source stepping had failed (48 s at tt), and not at all at ff_cold or in one deck with the running pump, which is why the groups have their own decks. One deck with every copy now converges at all three corners as well (11.6, 5.8 and 4.9 s, a hand run on 63a41c5). Before the clamps we also tried a larger rshunt, which made the operating point converge at once but added its own current: with 1e9 Ohm on every node the powered-down pump drew 150 nA at tt and with 1e10 Ohm 25 nA, against 11 nA at the project's 1e12 Ohm. The bench keeps 1e12 Ohm.

## Results

### Ring and replica bias

From the schematic with `make powerdown` (benches/blocks/powerdown_char.py) on 27b0112, the present cells. Supply currents are from vdd, and the vctrl figures are positive from the ring into vctrl. The bias's figures are of the bias alone, and the ring's include it.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| ring running (balanced operating point) | 6.934 mA | 7.437 mA | 7.073 mA |
| bias running | 3.825 mA | 4.210 mA | 3.770 mA |
| ring powered down | 1.05 uA | 35.3 uA | 65.4 nA |
| bias powered down | 0.95 uA | 23.4 uA | 63.9 nA |
| ring powered down, into vctrl | -1.76 nA | -31.7 nA | -0.11 nA |

Powered down, the ring and bias draw 0.47 % of their running current at ss_hot and less at the other corners. Most of it is the off-state leakage of the bias's wide devices, mostly lvt and slvt with hundreds of fins each, and NQS2, which leaks across the whole supply. The rest, 11.9 uA at ss_hot and under 0.1 uA at tt and ff_cold, is the ring's own stages and band banks with their pd clamps; it has not been split by device. The vctrl figure is the leakage of the transmission gate and of the master's NNC gates, and it is the same with the bias alone. It is four times that of the first attempt, because the gate has four times the fins.

### The ring and the loop with pd low

Every figure below is from the schematic, run with `signoff sim signoff/cinch_quad.toml BENCH --corner CORNER` on 00488fe. The figures before pd are those of the README's results table (clean-clone run of 0964f47, cells without pd), except the ring bench's, which are from the design note on ring supply rejection, and the supply bench's ring_tie_added_pp_ps and ring_delay_ps_per_mv, which are from the run of fe7ff53 that the first attempt was compared with.

| Bench and figure | before | 00488fe |
|---|---|---|
| model at ff_cold, jitter | 2.604 ps | 2.624 ps |
| model at ff_cold, bandwidth | 10.06 to 18.92 MHz | 10.04 to 18.90 MHz |
| model at ff_cold, phase margin | 61.24 deg | 61.25 deg |
| model at ff_cold, lock_time | 4.388 us | 4.376 us |
| model at tt, jitter | 2.973 ps | 3.004 ps |
| model at tt, bandwidth | 8.65 to 16.17 MHz | 8.65 to 16.16 MHz |
| model at tt, phase margin | 61.5 deg | 61.51 deg |
| model at tt, lock_time | 4.404 us | 4.404 us |
| ring at tt, range_low | 2.2516 GHz | 2.2520 GHz |
| ring at tt, range_high | 5.2351 GHz | 5.2346 GHz |
| ring at tt, band_overlap | 92.94 % | 92.94 % |
| ring at tt, start_order_ok | 1 | 1 |
| supply at tt, tie_added_pp_ps | 1.776 ps | 1.405 ps |
| supply at tt, ring_tie_added_pp_ps | 2.635 ps | 2.297 ps |
| supply at tt, ring_delay_ps_per_mv | 0.2197 | 0.1973 |
| supply at tt, f_clk0 and ring power | 3.9992 GHz, 4.487 mW | 3.9992 GHz, 4.486 mW |
| supply at ff_cold, tie_added_pp_ps | 1.475 ps | 1.020 ps |

The model bench printed every figure at both corners. Its ISF decks at ff_cold (band 0, vctrl 0.3526 V) drew 4.59 to 7.34 mA from the ring's supply with every saved node between -0.037 and 0.775 V, and those at tt (band 1, vctrl 0.327 V) drew 4.47 to 6.60 mA with every saved node between -0.031 and 0.733 V. No operating point printed in any ngspice log of these runs holds a current over 1 A or a node voltage outside -0.1 to 0.8 V. The jitter is 0.8 % higher than without pd at ff_cold and 1.0 % at tt. We expect the rest of the rise to be the transmission gate's noise, 2.4 % of the bias noise, but the model bench was not run without it. The model bench at ss_hot was not run.

The supply bench's TIE is 21 % lower than without pd at tt and 31 % lower at ff_cold. We attribute it to NQS2's gate, which couples vdd into vnb (see the device section), but the supply bench itself was never run with that gate filtered and a valid band search. The ring and the loop still meet the supply rows, but the ring's cancellation at 100 MHz was balanced without this term, and the supply bench has not been run at ss_hot on this cell.

### Ring released from power-down

`.venv/bin/python benches/blocks/ring_release.py --corner CORNER` (schematic, on 00488fe) starts the ring at band 7 and vctrl 0.325 V from its powered-down operating point and lets pd fall at 2 ns. A 0.3 fC kick into ph0 just after the release breaks the simulated ring's balance, as in the ring bench's start.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| supply current before the release | 1.25 uA | 25.9 uA | 65.9 nA |
| vnb within 1 % of its final value, after the release | 5.5 ns | 6.6 ns | 4.2 ns |
| final vnb, vpb | 0.3233, 0.3495 V | 0.3286, 0.3141 V | 0.3198, 0.3800 V |
| phases in order from 10 ns | yes | yes | yes |
| ring frequency | 3.297 GHz | 3.743 GHz | 3.124 GHz |

The supply current before the release includes the load inverters on the ring's still phases. vnb settles far inside the 128 ns bias wait, and at tt the ring runs at the ring bench's figure for band 7 at 0.325 V (3.2965 GHz).

### Pump and hold switch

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

The same script on 27b0112, the present cells, gives every figure of this table to the digits shown or within 1.2 %, except the powered-down pump at ff_cold, which draws 0.70 nA from vdd and 0.86 nA with iref, so that both cells draw 1.90 nA there. The README's leakage table gives the figures of 27b0112.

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

- The supply bench's TIE moved from 1.776 to 1.405 ps at tt and from 1.475 to 1.020 ps at ff_cold with pd low, most likely from NQS2's gate on pd_b, and from 1.093 to 1.125 ps at ss_hot (clean-clone CI of 82da8da). The ring's cancellation at 100 MHz was not balanced again for it.
- The false point of the first attempt did not reproduce on this machine with either cell. In the clean-clone CI run of 82da8da, with this cell, the model bench printed every figure at every corner (jitter 3.004, 2.760 and 2.624 ps at tt, ss_hot and ff_cold) and the ring, supply, loop and power rows were met. That run is one run, not a proof that no deck can reach the false point.
- The hold switch's settling deck was not rerun with the new cell.
- No transient of pd has been run. The pump is not used until the release, at least 284 reference cycles after pd falls, so its servo has over a microsecond to pull the up gate down from vdd. The hold switch must hold from the bias step, when pd falls and hold rises on the same cycle, and its pd_b inverter drives only a few fins. Neither has been measured.
- The iref pin is opened in power-down, so the source outside the IP must stand an open load and settle again within the bias wait. Whatever feeds iref is outside the IP and not modelled beyond the bench's mirror.
- In power-down vctrl is undriven, and the pump's, the hold switch's and the ring's leakages meet on it with the filter. With its inner clamps the pump draws up to 30 nA from vctrl at tt and 66 nA at ss_hot, against at most 15 and 1170 nA that the hold switch drives into it. Where vctrl settles has not been run. The replica bias no longer draws current from it, since its vctrl input is opened.
- The bench powers the pump down at code 15 only. Code 0 was a hand run of one pump at ff_cold.

## First attempt and its false operating point

The first pd of the ring and replica bias (16 devices, with two series PMOS of 512 fins between vdd and R7) was merged as ce42b08 and reverted in a1cd088. With pd low it left the ring bench unchanged at tt and moved the supply bench's TIE at tt from 1.776 to 1.676 ps, and with pd high the ring and bias drew 1.07 uA at tt, 33.8 uA at ss_hot and 53.8 nA at ff_cold (schematic, `benches/blocks/powerdown_char.py` on ba44561).

The clean-clone CI run of ce42b08 then gave no jitter figure at ff_cold. The model bench's ISF settling deck (band 0, vctrl 0.353 V, ff_cold) oscillated at full swing with vnb and vpb at 0.301 and 0.403 V, but ngspice reported -9 to -17 MA through the ring's supply, so its solution is not physical, and the bench found too few edges to judge the bias's settling. The same kind of false solution had shown up while the cell was built, with a single R7 switch of 1024 fins, whose internal drain converged at -5.8 kV at ff_cold. Splitting the switch in two did not remove it in every deck. The likely cause was taken to be the node between the switches and R7, which reached vdd only through those switches, but that was not run down.

## Second attempt

The present cell starts from the first (reapplied as a630224) and moves both resistor switches to the lower ends of their resistors, as described above. On this machine (ngspice-45) the first attempt's cell did not reproduce the false point: the ISF settling deck at ff_cold, at the CI run's vctrl of 0.352577 V and at 0.351 to 0.354 V, converged with vnb at 0.3235 V and 4.6 to 7.3 mA through the ring's supply. The fix can therefore be judged only by the next clean-clone CI run.

The steps, each run from the schematic:

| Commit | Change | Result |
|---|---|---|
| 6bd9ea5 | R7 from vdd, NQS2 (1024 fins) between R7 and vnb | no run of its own |
| 22044d5 | R2 from vdd, NQS1 between R2 and start | model bench at ff_cold gives every figure, jitter 2.698 ps against 2.604; ring bench at tt as before; supply TIE at tt 1.341 ps against 1.776 |
| a962c8a | transmission gate at 32 fins a side, NQS2's gate through 100k and 100 fF | model bench at ff_cold stopped at band 10, vctrl 0.321 V (no operating point); supply bench in band 0 at 4.656 GHz |
| 00488fe | filter taken out, transmission gate at 16 fins a side | see Results |

The jitter rise at 22044d5 was traced to the transmission gate's noise (8.9 % of the bias noise at 1 MHz, read from the bias noise deck of that run), and the TIE change to NQS2's gate, as described above. Before the model bench was run on 00488fe, the initial point of each of its 86 ring decks at ff_cold was run by hand with the gate at 16 and at 32 fins a side. With 32 the deck of band 10 at 0.321 V failed as in the bench, and with 16 none failed.
