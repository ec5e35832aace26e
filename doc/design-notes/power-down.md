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
| NQN3, NQS1 | nmos_rvt nfin=2, L=40n, and pmos_lvt nfin=2, L=20n | start-up held off: start to vss, and R2 opened from vdd |
| NQS2, NQS3 | pmos_lvt 2 x nfin=512, L=20n | series switch on R7 |
| NQT1, NQT2, NQN4 | nmos_lvt and pmos_lvt nfin=4 a side, L=20n, and nmos_rvt nfin=2, L=40n | transmission gate from vctrl to the master's NNC gates (vcg), and vcg to vss |

None of these sets a current with pd low. The clamps are off and leak into nodes driven by an amplifier or carrying milliamps. The transmission gate feeds only gates, so it carries no DC current. R7's switch is the only device in series with a current. Its current is set by R7 and vnb, the switch has 7 Ohm at tt (6 to 10 Ohm over the corners) and drops 2 mV, and R7 was shortened from 1.3k to 1.293k to make up for it. A 15 mV threshold shift moves the switch's resistance by about 3 %, which is 0.02 % of R7's current. A single switch of 1024 fins gave a false operating point at ff_cold (ngspice converged with its internal drain at -5.8 kV), and two devices of 512 fins do not.

The bias's operating point with pd low, against the cell before pd was added (benches ipdeck bias deck at vctrl 0.20, 0.325 and 0.45 V, schematic): vnb and vpb are within 1 uV at tt, and within 0.025 mV (vnb) and 0.04 mV (vpb) at ss_hot and ff_cold. nbias and pbias move by 6 uV at ss_hot, from the stronger pbias pull-up's leakage, and not at all at tt and ff_cold.

## Pump

With pd high the pump is cut in three places:

- A transmission gate between the iref pin and the diode opens, so the 20 uA from outside has nowhere to go and the pin rises to the source's compliance.
- An NMOS clamp pulls the mirror gate (iref_gate) to vss. That one node is the gate of the diode, of every sink and of the servo's tail, so the sinks and the servo amplifier stop together.
- A PMOS pull-up holds the up source's gate at vdd. This is needed because in power-down hold is low, so the PFD is not cleared, and with fb stopped up stays high after the next ref edge. Without the pull-up the servo's output would float and the up source could push into vctrl.

None of these devices sets a current while pd is low. The transmission gate sits on the drain side of the diode, so its drop moves only the pin voltage (0.383 V at tt against the diode's own drain). The clamps are off and leak a few pA into nodes that carry 20 uA or sit on the servo's output. A switch in series with a degenerated group would have added its own 15 mV threshold shift to that group, which is why none was placed there.

| Device | Size | Reason |
|---|---|---|
| pd inverter | pmos_lvt and nmos_lvt nfin=2, L=20n | makes pd_b for the gates below |
| iref transmission gate | pmos_lvt and nmos_lvt nfin=8 a side, L=20n | the pin sits near 0.4 V, where a single device has little gate drive |
| mirror gate clamp | nmos_rvt nfin=2, L=40n | the regular threshold keeps its leakage from the 20 uA small at ss_hot |
| up gate pull-up | pmos_rvt nfin=2, L=40n | the same, on the servo's output |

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

The powered-down pumps' inner nodes (the dummy node, the sinks' drains, the servo's tail and mirrors) sit on leakage alone. Their operating point converges only through ngspice's transient start after gmin and source stepping fail (48 s at tt), and it would not converge at all in one deck with the running pump, so each group has its own deck. A larger rshunt makes the operating point converge at once but adds its own current: with 1e9 Ohm on every node the powered-down pump drew 150 nA at tt and with 1e10 Ohm 25 nA, against 11 nA at the project's 1e12 Ohm. The bench keeps 1e12 Ohm.

## Results

### Ring and replica bias

From the schematic with `.venv/bin/python benches/blocks/powerdown_char.py` (the script behind `make powerdown`) on the files of ba44561. Supply currents are from vdd, and the vctrl figures are positive from the ring into vctrl. The bias's figures are of the bias alone, and the ring's include it.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| ring running (balanced operating point) | 6.935 mA | 7.440 mA | 7.072 mA |
| bias running | 3.827 mA | 4.213 mA | 3.771 mA |
| ring powered down | 1.07 uA | 33.8 uA | 53.8 nA |
| bias powered down | 1.00 uA | 29.0 uA | 52.4 nA |
| ring powered down, into vctrl | -0.44 nA | -7.95 nA | -0.028 nA |

Powered down, the ring and bias draw 0.45 % of their running current at ss_hot and less at the other corners. What is left is the off-state leakage of the bias's wide PMOS devices, mostly lvt and slvt with hundreds of fins each, and at ss_hot it also holds vpb 43 mV below vdd and vnb 45 mV above vss against the rvt clamps. The vctrl figure is the leakage of the transmission gate and of the master's NNC gates, and it is the same with the bias alone. The script exits with 1 on this run because the pump's powered-down operating point at ff_cold still does not converge (see below), and it printed the ring's figures at ff_cold all the same.

With pd low the ring bench at tt (`signoff sim signoff/cinch_quad.toml ring --corner tt`, on ba44561 and on 777da77) gives range_low 2.2516 GHz, range_high 5.2351 GHz, band_overlap 92.94 % and start_order_ok 1, the same as before pd was added (3c71c20). One ring bench deck (band 8 at 0.325 V, band 0 at 0.20 V and band 15 at 0.45 V, one after another on a shared machine) took 9.2, 9.2 and 8.2 s on ba44561 against 8.7, 7.8 and 10.4 s on fe7ff53 in the same session, so the 16 added devices do not change the run time beyond the machine's own spread. The frequencies of those decks agree to 0.001 %.

The supply bench is the one figure that moved with pd low. `signoff sim signoff/cinch_quad.toml supply --corner tt` gives tie_added_pp_ps 1.676 ps on ba44561 against 1.776 ps on fe7ff53, run in the same session, and the ring's own figures moved with it (ring_tie_added_pp_ps 2.522 against 2.635 ps, ring_delay_ps_per_mv 0.2109 against 0.2197). f_clk0 (3.9992 GHz) and ring power (4.487 mW) are unchanged. The bias's DC operating point is unchanged to 1 uV at tt, so the change is in its response to supply ripple. We expect it comes from the new devices whose gates sit on pd_b, which follows vdd, and from the R7 switch and the transmission gate, but we have not traced it to a device. The TIE is 6 % lower, and the ring's cancellation at 100 MHz depends on the lags of pbias and pc, so any later change to these devices must be checked on this bench.

### Ring released from power-down

`.venv/bin/python benches/blocks/ring_release.py --corner tt` (schematic, on the files of ab8b9e4; the run was made just before the script's argument handling was simplified for that commit, which does not touch the deck) starts the ring at band 7 and vctrl 0.325 V from its powered-down operating point and lets pd fall at 2 ns. A 0.3 fC kick into ph0 just after the release breaks the simulated ring's balance, as in the ring bench's start. Before the release the deck draws 1.34 uA, the ring's leakage plus the load inverters on its still phases. vnb is within 1 % of its final 0.3233 V 5.4 ns after the release, far inside the 128 ns bias wait, and vnb and vpb end where the bias's operating point puts them. The eight phases rise in order from 10 ns on, and the ring runs at 3.296 GHz, the ring bench's figure for band 7 at 0.325 V (3.2964 GHz).

### Pump and hold switch

From the schematic with `make powerdown` on the files of e45ab97 (the run was made on the working tree that was committed as e45ab97 before this note). Supply currents are from vdd, iref is into the pin.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| pump running, vdd | 153.2 uA | 151.1 uA | no value |
| pump running, iref | 20.06 uA | 19.94 uA | no value |
| pump running, iref pin voltage | 0.383 V | 0.390 V | no value |
| pump powered down, vdd | 11.5 nA | 368 nA | no value |
| pump powered down, iref | 2.6 nA | 67 nA | no value |
| pump powered down, vdd and iref | 14.0 nA | 435 nA | no value |
| pump powered down, into vctrl | 6.3 nA | 186 nA | no value |
| hold switch released (pd low) | 0.216 uA | 5.68 uA | no value |
| hold switch holding (pd low) | 5.25 mA | 3.93 mA | no value |
| hold switch powered down | 40.8 nA | 1700 nA | no value |
| hold switch powered down with hold high | 40.8 nA | 1671 nA | no value |
| hold switch powered down, into vctrl | 14.9 nA | 1170 nA | no value |
| both cells powered down | 54.8 nA | 2.14 uA | no value |

At ff_cold the powered-down pumps' operating point did not converge (gmin and source stepping failed, then ngspice's transient start stopped with a time step too small), so the script exited with 1 there and printed nothing for that corner. Driving the pin from the bench supply instead of the mirror, a deck with one pump, and ngspice's optran settings did not help in the time we had. ff_cold is the corner of least leakage, but it has no figure.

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

`benches/blocks/cp_char.py --corner tt` on the files of 3c71c20 (before) and of e45ab97 (after), schematic, nominal part:

| Figure | before | after |
|---|---|---|
| Icp at 0.325 V, codes 0, 7, 15 | 69.61, 104.2, 143.7 uA | 69.61, 104.2, 143.7 uA |
| largest held up/down mismatch | 0.781 % | 0.794 % |
| largest tracking error (vctrl 0.20 V, code 0) | 1.658 mV | 1.583 mV |
| charge gain at code 7 | 110.1 uA | 110.0 uA |
| static offset at code 7 | -0.194 ps | -0.186 ps |
| charge nonlinearity | 0.509 % | 0.514 % |

With `--seeds 16` on the files of e45ab97 the spread over seeds is Icp 2.75 % one sigma (worst seed +5.48 %), tracking 7.17 mV one sigma, up/down mismatch 0.69 % one sigma (worst seed +1.87 %), the same to the digits shown as the run in the pump's design note. The tracking error at 0.20 V moved by up to 0.075 mV at codes 0 and 7 and by +0.034 mV at code 15. We have not traced that to one device. It is a tenth of a millivolt on a figure that the servo's 7 mV offset spread dwarfs.

## Open points

- No figure of the pump and hold switch at ff_cold (see Results).
- The ring's release from power-down has been run at tt only.
- The change of the supply bench's TIE with pd low (1.776 to 1.676 ps at tt) is not traced, and the supply bench has not been run at ss_hot or ff_cold.
- The hold switch's settling deck was not rerun with the new cell.
- No transient of pd has been run. The pump is not used until the release, at least 284 reference cycles after pd falls, so its servo has over a microsecond to pull the up gate down from vdd. The hold switch must hold from the bias step, when pd falls and hold rises on the same cycle, and its pd_b inverter drives only a few fins. Neither has been measured.
- The iref pin is opened in power-down, so the source outside the IP must stand an open load and settle again within the bias wait. Whatever feeds iref is outside the IP and not modelled beyond the bench's mirror.
- In power-down vctrl is undriven, and the pump's, the hold switch's and the ring's leakages meet on it with the filter. Where it settles has not been run. The replica bias no longer draws current from it, since its vctrl input is opened.

## Ring and replica bias: built, then taken out

A pd input on the replica bias and the ring (16 devices: clamps at the rails, a transmission gate into the master's vctrl gates, and two series PMOS of 512 fins on R7) was merged as ce42b08 and reverted in a1cd088, so the ring and its bias again have no pd. With pd low it left the ring bench unchanged at tt and moved the supply bench's TIE at tt from 1.776 to 1.676 ps, and with pd high the ring and bias drew 1.07 uA at tt, 33.8 uA at ss_hot and 53.8 nA at ff_cold (schematic, `benches/blocks/powerdown_char.py` on ba44561).

The clean-clone CI run of ce42b08 then gave no jitter figure at ff_cold. The model bench's ISF settling deck (band 0, vctrl 0.353 V, ff_cold) oscillated at full swing with vnb and vpb at 0.301 and 0.403 V, but ngspice reported -9 to -17 MA through the ring's supply, so its solution is not physical, and the bench found too few edges to judge the bias's settling. The same kind of false solution had shown up while the cell was built, with a single R7 switch of 1024 fins, whose internal drain converged at -5.8 kV at ff_cold. Splitting the switch in two did not remove it in every deck. The cause is most likely the node between the R7 switches and R7, which has no DC path but through those devices, but that was not run down. The next attempt should put R7's switch where the node it leaves is tied by the circuit (for example between R7 and the master), and run the model bench at ff_cold before it is merged.
