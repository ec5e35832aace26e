# Operating point of the amplifier-held reference

With the reference's drains held by an amplifier and no other path to x (the drain of NPB and NNB), the ring bench at ff_cold stopped at band 11, vctrl 0.325 V. The operating point of that deck failed in gmin stepping, source stepping and the transient op, with ngspice reporting trouble at nbias. The other 47 decks at ff_cold, and every deck at tt and ss_hot, converged.

## Cause

x is the drain of two current sources and the gate of the amplifier's input, so it has no DC path of its own, and the reference's loop runs through the amplifier. The solve is then marginal. It also depends on the order of the devices in the netlist. The same circuit written in the order that xschem gives converged for all 48 decks at ff_cold.

## Fix

R8 (100 kOhm) from x to pbias. It gives the solver a path like the diode that NPB used to be, and it carries about 0.5 uA against the branch's 258 uA at tt, so it moves nbias by only 0.2 mV. With R8, the operating point of all 48 ring decks (16 bands at 0.20, 0.325 and 0.45 V) converges at tt, ss_hot and ff_cold, both in the order of the trial netlist and in the order that xschem gives. This was checked with op-only runs of the ring bench's decks by hand.
