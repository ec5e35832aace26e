# Replica bias start-up

With 500 fF from vpb to vdd and an OTA tail of 4 x nfin=2, vpb slewed at about 40 mV/ns after a supply ramp, so the ring had not started 5 ns after vdd. The start-up kill device (nfin=1) was also too weak against its 100 kOhm pull-up and left the start node at 0.43 V. We cut the decoupling to 200 fF, doubled the OTA tail to 4 x nfin=4 and made the kill device 4 fins. vpb now settles about 2 ns after a 100 ps supply ramp with no overshoot, and the start node falls to 0.05 V. At 100 MHz the 200 fF still holds vpb to vdd, because the OTA output is a high impedance. These figures are for the ring at one sixty-fourth of its final size. The final ring, with 64 times the gate load and 400 fF on vnb, starts about 3.5 ns after the ramp at ff_cold and reaches its final frequency within 0.1 % about 10 ns after the ramp at ss_hot.

With every branch of the bias at 32 times its current (see the design note on the replica bias noise) and the capacitors scaled with it, the ring bench's start deck (band 7, 0.325 V, vdd from zero in 100 ps, run by hand to 30 ns on the schematic) gives the first rising edge of ph0 at 3.28 ns at tt, 2.83 ns at ss_hot and 3.39 ns at ff_cold, and the frequency within 0.05 % of its final value from 8.59, 10.26 and 6.95 ns. With the first bias these were 2.94, 2.43 and 3.06 ns, and 7.96, 9.60 and 6.36 ns.
