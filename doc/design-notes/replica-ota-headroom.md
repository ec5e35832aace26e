# Replica OTA headroom

The replica OTA has a PMOS input pair whose common mode is nbias, about 0.31 to 0.35 V, so its tail node sits
one PMOS gate-source voltage above that. With lvt input devices of 4 x nfin=2 the tail node came within
74 mV of vdd at tt and 30 mV at the slow-cold crossing (ss, -40 C, 0.665 V, passives at 1.15), where the tail
device leaves saturation and its current falls from about 22 to 9.5 uA. The replica loop would then slew at
well under its typical rate after every change of vctrl.

The input pair is now slvt, 4 x nfin=8, which lowers the tail node by the threshold difference and by the
lower current density. The tail is 4 x nfin=3 instead of 4 x nfin=4, so its own overdrive falls, and the NMOS
mirror load is 4 x nfin=2 instead of 4 x nfin=1, so the mirror's drain stays near the output's level.
vnb and vpb are unchanged to within 0.2 mV, because the loop still holds the replica node at nbias.

## Operating points

`benches/blocks/bias_char.py` (`make bias`) runs the replica bias alone with vctrl forced, at the sign-off
corners and the slow-cold crossing, and prints the tail's drain-source voltage and the replica node's offset
from nbias. Figures from the schematic, run by hand on this machine.

| Corner | Tail Vds before | Tail Vds now | Replica minus nbias now, 0.20 to 0.45 V |
|---|---|---|---|
| tt | 73.7 mV | 196.9 mV | +2.27 to +0.87 mV |
| ss_hot | 66.7 mV | 196.6 mV | +2.10 to -0.99 mV |
| ff_cold | 94.7 mV | 210.2 mV | +2.41 to +1.49 mV |
| ss_cold (crossing) | 30.3 mV | 122.9 mV | +0.14 to -0.55 mV |

The smallest of three vctrl points is given, and each corner's three points lie within 2 mV of it.
