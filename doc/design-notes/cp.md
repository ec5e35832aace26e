# Charge pump and loop filter

The pump steers two always-on currents. An NMOS sink, built as a binary DAC from the 20 uA iref, pulls its current from vctrl while dn is high and from a dummy node otherwise. A PMOS source pushes into vctrl while up is high and into the same dummy node otherwise. Between pulses both currents meet at the dummy node, and an OTA compares that node with vctrl and drives the source gate. The servo therefore holds the dummy node at vctrl and, by the same action, makes the up current equal the down current at the drain voltage it will see on vctrl. We need this because the L=40n sources change by about 10 % over the 0.20 to 0.45 V window, so an open-loop pump would miss the 3 % target by a wide margin.

The filter is the usual series R and C1 from vctrl to vss with C2 in shunt, all ideal.

## Ports

| Cell | .subckt line |
|---|---|
| cp | `.subckt cp up upb dn dnb b0 b1 b2 b3 iref vctrl vdd vss` |
| lpf | `.subckt lpf vctrl vss` |

up and dn are active high and upb and dnb are their complements. iref is the drain and gate of the diode, so the 20 uA must flow into the pin. b3 is the MSB, and the current is (14 + band) units of 5 uA.

## Devices

The pump has 69 transistors.

| Group | Devices | Note |
|---|---|---|
| iref diode | 4 x nmos_lvt nfin=4, L=40n | 1.25 uA a fin, the density of every sink device |
| sink base and bits | 4 x nfin=14, 1, 2, 4, 8, L=40n | 14 units always on, bits through static series switches of nfin 4, 8, 16, 32 at L=20n that drop under 15 mV |
| steering | NMOS nfin=16, PMOS nfin=24, L=20n | each pair is equal, so the vctrl and dummy paths drop the same |
| up source | 4 x pmos_lvt nfin=16, L=40n | gate driven by the servo |
| servo | tail, slvt pair of 4 a side, two PMOS diodes, two PMOS mirrors, an NMOS fold, every matched group 4 x nfin=1 at L=40n | output on mirror drains only |
| compensation | 1 pF dummy to vss, 0.4 pF source gate to dummy, 0.2 pF source gate to vdd | ideal, scaled by cscale |

The servo pair uses slvt devices so that it still conducts at vctrl 0.2 V. There the tail has only 20 to 50 mV across it and runs below its nominal 5 uA, which lowers the gain but keeps the tracking error under 5 mV. The output node sits only on mirror drains, so it can go wherever the source gate needs (0.30 to 0.42 V over codes, corners and the window).

The filter is R 1.6 kOhm, C1 40 pF and C2 2 pF, written as `{1.6k*rscale}`, `{40p*cscale}` and `{2p*cscale}` in cells/lpf.sch. They replaced the first cut (6.2 kOhm, 16 pF, 0.8 pF) once Kvco had been measured, and the loop model now judges them at every corner.

## Measurement

`benches/blocks/cp_char.py` runs each corner in turn (add `--corner tt` for one) and prints `name = value` lines. It exits with 1 on a simulation error or when the mismatch reaches 3 %. At each code and vctrl a short transient starts at rest. Both switches are then held on for 2 ns, and the current into the held vctrl, averaged from 0.1 to 0.5 ns after the edge, is Iup - Idn. dn alone is held later for Idn. The up source cannot be measured in a true DC hold, because the servo only sets it while both currents flow into the dummy node. During the hold the dummy node floats and the OTA slowly drifts (about 0.2 mV/ns on the source gate), so the window is kept short. Charge against phase error uses ideal 40 ps pulses at code 7 with vctrl held at 0.325 V, three reference cycles a point, and integrates the current over the last one.

A whole run of the three corners takes about 16 s.

## Results

Up and down currents in uA, with the mismatch and the servo's tracking error (dummy minus vctrl at rest):

| Corner | Code | vctrl 0.20 V | vctrl 0.325 V | vctrl 0.45 V |
|---|---|---|---|---|
| tt | 0 | 66.6/66.4 (+0.41 %, +3.1 mV) | 69.9/69.8 (+0.05 %, +2.8 mV) | 71.2/71.3 (-0.25 %, +2.8 mV) |
| tt | 7 | 98.7/98.4 (+0.35 %, +2.7 mV) | 103.9/103.9 (-0.03 %, +2.4 mV) | 105.7/106.0 (-0.25 %, +2.3 mV) |
| tt | 15 | 134.3/133.9 (+0.31 %, +2.3 mV) | 142.1/142.2 (-0.08 %, +1.9 mV) | 144.7/145.0 (-0.23 %, +1.8 mV) |
| ss_hot | 0 | 65.5/65.2 (+0.51 %, +4.5 mV) | 69.7/69.6 (+0.16 %, +4.2 mV) | 71.2/71.0 (+0.34 %, +4.2 mV) |
| ss_hot | 7 | 95.6/95.1 (+0.51 %, +3.7 mV) | 102.9/102.7 (+0.13 %, +3.3 mV) | 105.2/104.8 (+0.41 %, +3.0 mV) |
| ss_hot | 15 | 127.1/126.5 (+0.52 %, +3.0 mV) | 139.4/139.3 (+0.12 %, +2.4 mV) | 142.8/142.4 (+0.29 %, +1.5 mV) |
| ff_cold | 0 | 67.2/66.8 (+0.69 %, +2.9 mV) | 70.2/70.1 (+0.13 %, +2.6 mV) | 71.6/72.0 (-0.55 %, +2.6 mV) |
| ff_cold | 7 | 100.1/99.5 (+0.59 %, +2.7 mV) | 104.6/104.6 (+0.01 %, +2.3 mV) | 106.6/107.3 (-0.62 %, +2.3 mV) |
| ff_cold | 15 | 137.1/136.4 (+0.49 %, +2.4 mV) | 143.6/143.7 (-0.11 %, +2.0 mV) | 146.2/147.2 (-0.68 %, +2.0 mV) |

Charge against phase error at code 7:

| Corner | Gain | Charge at 0 ps | Static offset | Worst deviation from the fit |
|---|---|---|---|---|
| tt | 109.0 uA | 0.006 fC | -0.05 ps | 0.40 % of full scale |
| ss_hot | 106.2 uA | -0.006 fC | +0.06 ps | 0.29 % |
| ff_cold | 112.3 uA | 0.028 fC | -0.25 ps | 0.63 % |

The gain is 3 to 7 % above the held current at vctrl 0.325 V. When the pulses are unequal the dummy node loses its balance for the length of the phase error, and the servo corrects it by biasing Iup slightly over the rest of the cycle. Part of the dummy node's step also reaches the source gate through the Miller capacitor. The loop model should take Icp from the charge gain, not from the held currents.

Icp at vctrl 0.2 V is 5 to 9 % below its value at 0.325 V, the most at code 15 and ss_hot, because the sink then has only 0.12 V of drain voltage and sits on the knee of its curve. Icp at 0.325 V is 69.9, 103.9 and 142.1 uA at codes 0, 7 and 15 at tt (70, 105 and 145 nominal).

## Random mismatch

A 12-seed check outside the script, with 15 mV sigma of delvtrand on every device at ss_hot and code 7, gave 16 mV sigma of tracking error. That is 2.3, 1.4 and 3.6 % sigma of up/down mismatch at vctrl 0.20, 0.325 and 0.45 V. With the overlap of 40 ps, 3.6 % moves the static phase offset by about 1.5 ps. The same run gave 14.5 % sigma on Icp, set by the iref diode and the DAC groups, which the loop's bandwidth spread has to absorb.

## Failures on the way

**Servo output compliance.** The first servo was two five-transistor OTAs, one with an N pair and one with a P pair, sharing one output. Each output node was also a pair drain, so the N half could not pull the source gate down to 0.3 V at high vctrl and the P half could not reach 0.42 V at low vctrl. At tt the tracking error reached 33 mV and the mismatch 3.6 % at vctrl 0.2 V. We moved the output onto mirror drains only, so that it swings rail to rail, and the worst mismatch fell below 1 %.

**Servo offset from single mirrors.** The folded version kept both pairs and needed eight mirror devices, built as single devices to hold the count. A 12-seed run gave 30 mV sigma of tracking error and up to 10 % sigma of mismatch. The slvt N pair turned out to work down to vctrl 0.2 V with its tail out of saturation, so we removed the P pair and its mirrors and built every remaining mirror from four instances. The offset fell to 16 mV sigma with 69 devices.

**Servo ringing.** With 1 pF from the source gate to vdd and 0.2 pF of Miller capacitance, the second pole sat below the crossover and a 20 mV step on vctrl overshot by 35 % and rang for 30 ns. Moving most of the capacitance into the Miller capacitor (0.4 pF) and leaving 0.2 pF to vdd split the poles, and the step now settles without overshoot, with a time constant of 5 to 15 ns.

**Operating point warnings.** Some operating points first failed with a singular matrix at a BSIM-CMG thermal node (`#t`) of a sink device, and ngspice then recovered by gmin stepping. `cinchquad.spice.run` treats that message as an error. The script now gives nodesets for iref, the dummy node, the source gate and the servo tail and sets `rshunt=1e12`, which removed the message in every run. A deck that includes the pump may need the same nodesets.

## Open points

The servo's time constant of 5 to 15 ns is ample at lock but means the pump carries some mismatch while vctrl slews during acquisition. Icp spread from random mismatch (14.5 % sigma) is large against the 15 % budget for Icp times Kvco and should go into the model's corner and seed cases.
