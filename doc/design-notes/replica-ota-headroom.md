# Replica OTA headroom

The replica OTA has a PMOS input pair whose common mode is nbias, about 0.31 to 0.35 V, so its tail node sits
one PMOS gate-source voltage above that. With lvt input devices of 4 x nfin=2 the tail node came within
74 mV of vdd at tt and 30 mV at the slow-cold crossing (ss, -40 C, 0.665 V, passives at 1.15), where the tail
device leaves saturation and its current falls from about 22 to 9.5 uA. The replica loop would then slew at
well under its typical rate after every change of vctrl.

The input pair is now slvt, 4 x nfin=8, which lowers the tail node by the threshold difference and by the
lower current density. The tail is 4 x nfin=3 instead of 4 x nfin=4, so its own overdrive falls, and the NMOS
mirror load is 4 x nfin=2 instead of 4 x nfin=1, so the mirror's drain stays near the output's level.
vnb and vpb are unchanged to within 0.2 mV, because the loop still holds the replica node at nbias. Every
device of the bias now has 32 times these fins, at the same current density (see the design note on the
replica bias noise), and the operating points below are the same to 0.1 mV when rerun on that cell.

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

## What it costs

The ring bench and the supply bench ran by hand at the three sign-off corners on the resized OTA. The ring's
range and overlap moved by less than 0.01 GHz and 0.1 % (tt 2.326 to 5.382 GHz, 92.85 %; ss_hot 2.787 to
6.076 GHz, 85.59 %; ff_cold 2.066 to 4.971 GHz, 96.01 %). TIE added by the supply ripple rose at every corner:

| Corner | Before | Now | Limit |
|---|---|---|---|
| tt | 1.106 ps | 1.112 ps | 6 ps |
| ss_hot | 4.914 ps | 5.163 ps | 6 ps |
| ff_cold | 2.987 ps | 3.061 ps | 6 ps |

The figures before are from the same bench at its 2 ps step on the earlier OTA. The slvt pair's larger
transconductance widens the replica loop, and vpb then follows more of the 100 MHz ripple, which is our
reading of the rise and was not run as a separate case. The supply_tie row kept 0.84 ps of margin at
ss_hot, and the stretch goal of 4 ps, already missed there, was further away. With the bias at 32 times its
current the margin at ss_hot is 1.14 ps (see the design note on the ring's supply rejection).
