# Quadrature buffer and tap buffer

Each ring node drives exactly one inverter of pmos_lvt and nmos_lvt nfin=16 at L=20n, whichever buffer hangs on it, so every node carries the same load. In qbuf this inverter drives the inner node, which carries the delay trim. A second inverter (24 / 48 fins) drives mid, which carries the duty trim and a 20 fF capacitor, and a 28 / 24 fin driver takes mid into the serializer's 20 fF. The buffer has three inversions, so its output is the complement of its ring node. tap_buffer is the same first inverter followed by a 3 / 3 fin inverter. It is non-inverting and drives the divider from ph1, and it is also the matching load on ph3, ph5 and ph7.

## Sizes and mismatch

Every qbuf transistor in the signal path is built from nfin=1 instances, because each instance carries its own 15 mV of threshold offset (doc/design-notes/mismatch.md). The ring node's edge is slow (about 70 ps from 20 % to 80 % on the nominal part of the seed run below, at 3 GHz and tt), so the first inverter turns a threshold offset into far more delay than the later stages do. We measured each group's sensitivity on the schematic of 0bc6b30 at tt and 4 GHz, shifting the whole group by 10 mV in a deck of qbuf_char's form driven by a 110 ps ramp (the deck is not kept):

| Group | Instances of nfin=1 | Edge moved (ps/mV) | Group offset (mV) |
|---|---|---|---|
| First inverter, pmos / nmos | 16 / 16 | 0.13 / 0.13 | 3.75 |
| Second inverter, pmos / nmos | 24 / 48 | 0.032 / 0.043 | 3.06 / 2.17 |
| Duty legs at mid code, data devices | 8 + 16 | 0.012 | 3.06 |
| Driver, pmos / nmos | 28 / 24 | 0.030 / 0.042 | 2.83 / 3.06 |

The first inverter therefore still sets most of the error, about 0.5 ps on each edge. Its 32 fins add about 2.5 % to the 1280 gate fins that the ring stages put on the node, so the ring's bands move down a little in frequency. tap_buffer keeps single devices of the same fins, since only the divider's delay sees their offset.

The larger second inverter would make mid switch several times faster than the driver's gates alone allow, and the duty trim, which works by speeding the rise of mid, then spans only -0.73 % to +0.82 % (qbuf_char at tt on the resized schematic before the capacitor was added). The 20 fF capacitor on mid restores the old edge and the old range. It is an ideal capacitor that stands for a MOM capacitor, so it scales with cscale. It and the larger stages roughly double the buffer's power.

## Ports

| Cell | .subckt line |
|---|---|
| qbuf | `.subckt qbuf in out t0 t1 t2 t3 t4 t5 t6 d0 d1 d2 vdd vss` |
| tap_buffer | `.subckt tap_buffer in out vdd vss` |

t6 and d2 are the MSBs. The mid codes are t = 64 and d = 4. A higher t delays both output edges. A higher d delays only the falling edge, so it raises the duty cycle.

qbuf has 307 transistor instances, which the decks merge into 19 devices, and 8 capacitors. tap_buffer has 4 transistors.

## Delay trim

Each bit is a capacitor from inner to a trim node and an NMOS switch from that node to vss (nfin 8, 8, 8, 8, 16, 32, 64). The usual arrangement with the switch on the signal side could not be used, because every local net carries 0.15 fF of wire load, and that alone is several LSBs. With the capacitor on the signal side, the switch sees the wire load in series, and a bit changes the load by C^2 / (C + Cp), where Cp is the wire load and about 0.005 fF for each fin of the switch. The capacitors were solved from that expression for a first inverter 8 times larger and then adjusted over three runs until every carry step is close to the mean step:

| Bit | 0 | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|---|
| Capacitor (fF) | 0.180 | 0.284 | 0.466 | 0.803 | 1.49 | 2.88 | 5.65 |
| Switch fins | 8 | 8 | 8 | 8 | 16 | 32 | 64 |

The delay through the second inverter grows faster than linearly with the load on inner, because the 20 fF on mid makes that stage slow to follow a slow input. The upper bits are therefore a little lighter than binary. Weights measured one bit at a time from code 0 are no guide to this, so the carry steps were matched instead. An ideal capacitor stands for a MOM or MOS capacitor, so it scales with cscale.

## Duty trim

Three PMOS legs (8, 16 and 48 fins, each device as nfin=1 instances) sit in parallel with the pull-up of the second inverter. Each leg is an enable device at vdd (L=40n, gate d0..d2, active low) in series with a data device (L=20n, gate inner) at mid. The data device is on the mid side, so a disabled leg leaves the load on mid unchanged. A leg therefore speeds up only the rise of mid, which is the falling edge at out. The rise time goes as one over the pull-up current, so binary legs give a range that is lopsided about d = 4 (-1.5 % to +2.6 % at tt with the first sizes). The MSB leg is therefore 48 fins rather than 32, which balances the range at the cost of a larger step between codes 3 and 4. Enabled legs also fight the pull-down of mid for a moment, which moves the rising edge by up to 0.19 ps over the full duty range. The delay trim covers that if the duty code is set first.

## Figures

Measured on the schematic with `benches/blocks/qbuf_char.py --corner CORNER` (each buffer driven from an ideal 15 ps edge through a tap_buffer, 20 fF load, 6 cycles with the first 3 dropped). The figures before the resizing are from the cells of 334e8c6 (2 / 2, 3 / 6 and 28 / 24 fins), those after from the cells of 0bc6b30. Delays and trims are the same at 3 and 4 GHz to within 0.1 ps, and the 4 GHz figures are given.

| Figure | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|
| Delay in to out at mid codes, rising / falling output (ps) | 36.1 / 36.8 | 35.2 / 36.9 | 52.9 / 52.1 | 52.1 / 55.2 | 25.6 / 26.7 | 24.5 / 25.3 |
| Delay trim range, below / above mid code (ps) | -4.55 / +4.32 | -4.58 / +4.24 | -7.83 / +7.36 | -8.17 / +7.50 | -2.58 / +2.47 | -2.48 / +2.31 |
| Delay trim mean step (ps) | 0.070 | 0.069 | 0.120 | 0.123 | 0.040 | 0.038 |
| Delay trim carry steps at 4, 8, 16, 32 and 64 (ps) | 0.051 to 0.091 | 0.059 to 0.073 | 0.124 to 0.159 | 0.098 to 0.130 | 0.010 to 0.051 | 0.033 to 0.043 |
| Trim range at 4 GHz (degrees) | 12.8 | 12.7 | 21.9 | 22.6 | 7.3 | 6.9 |
| Change of the falling edge against the rising edge over the full delay trim (ps) | -0.71 | -0.64 | -2.54 | -2.52 | -0.04 | +0.11 |
| Duty trim range at d = 0 / d = 7 (% of 250 ps) | -1.90 / +1.97 | -1.85 / +2.10 | -2.98 / +2.94 | -3.20 / +3.51 | -1.34 / +1.47 | -1.09 / +1.29 |
| Power at 4 GHz into 20 fF (uW) | 53 | 119 | 48 | 112 | 61 | 130 |

Both trims are set by a delay ratio, so they scale with the corner's speed. The delay trim spans a factor of three between ff_cold and ss_hot. At ff_cold it covers only +-2.4 ps, so the capacitors must grow by about 1.7 times if +-4 ps is needed at every corner. That still keeps the ss_hot step near 0.2 ps. The duty trim lost 0.2 points at ff_cold in the resizing.

The buffers' share of the clock error comes from `benches/quadrature_seeds.py --seeds 8` on the schematic of 0bc6b30 at tt, where the buffers' share is each spacing or duty at the clocks less the same figure at the ring nodes that feed them. One sigma over seeds 1 to 8 and the four spacings or clocks:

| Figure | 3.0 GHz | 4.0 GHz |
|---|---|---|
| Spacing error, buffers' share (degrees) | 1.09 | 1.28 |
| Spacing error, ring's share (degrees) | 0.56 | 0.63 |
| Spacing error, total (degrees) | 1.39 | 1.59 |
| Duty error, buffers' share (%) | 0.26 | 0.32 |
| Duty error, total (%) | 0.58 | 0.98 |

Before the resizing, two seeds at tt gave the buffers 3.7 to 4.7 degrees of spacing error and about 0.8 % of duty error. The buffers also shift every duty by -0.77 % on the nominal part at 3 GHz, which is the same for all four clocks and within the duty trim's range. ss_hot and ff_cold have not been run with seeds on these sizes.

The supply bench (`signoff sim signoff/cinch_quad.toml supply --corner tt`) on the schematic of 0bc6b30 gives 1.585 ps of added TIE peak to peak at 4.0 GHz, against 1.407 ps before and a limit of 6 ps. The 1.407 ps came from the cells of 334e8c6, and the ring stage and replica bias have changed since, so not all of the rise is the buffers'.

## Problems found and fixed

- The first delay trim put the capacitor behind the switch. The 0.15 fF wire load on each trim node then set the smallest step to about 0.5 ps. We moved the capacitor to the signal side as described above.
- With 19 buffers in one deck the operating point failed on near-zero pivots at the idle trim nodes and duty legs (singular matrix at internal nodes of the devices). The bench now starts the transient from zero with `uic` and drops the first three cycles. Benches that hold many qbuf instances may need the same.
- Binary duty legs gave -1.5 % / +2.6 %. The 6-fin MSB leg and a larger driver (which slows mid) brought this to -1.9 % / +2.0 %.
