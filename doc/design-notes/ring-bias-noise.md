# Replica bias noise sets the ring's phase noise

The noise estimate (see the design note on the noise inputs of the jitter estimate) finds that the ring's
phase noise comes almost entirely from its bias lines, not from its own devices. At tt, band 2, vctrl 0.33 V
(4.0046 GHz), from `benches/noise_char.py` on the schematic with the BSIM-CMG default noise parameters:

| Part | L(1 MHz) |
|---|---|
| ring devices alone (every stage's switches, latches and starve devices) | -90.9 dBc/Hz |
| vnb and vpb noise from the replica bias | -63.3 dBc/Hz |
| total | -63.3 dBc/Hz, figure of merit -132.4 dBc/Hz at 1.94 mW |

The plan's jitter budget gives the ring 2.5 ps, which needs a figure of merit near -152 dBc/Hz. The ring's own
devices (-160.1 dBc/Hz) would meet it, and the bias misses it by about 20 dB. ss_hot gives the same picture
(-133.7 dBc/Hz total, -161.1 dBc/Hz from the devices), and so does ff_cold (-131.0 dBc/Hz total, -158.1
dBc/Hz from the devices, `benches/noise_char.py --corner ff_cold` on the schematic). The design note on the
noise inputs has the present figures at all three corners, from its newer kicks.

## Cause

Every starve gate hangs on vnb and vpb, so their noise moves all eight edges together. The ring's frequency
moves by 13.7 GHz/V on vnb and -28.3 GHz/V on vpb, two to four times its gain from vctrl, and vnb has only its
400 fF to vss against the master diode's low impedance, so nothing filters its noise below a few hundred MHz.
At 1 MHz, 84 % of that noise comes from the constant-gm reference: the PMOS diodes NPB (38 %), R1 (23 %), NNA
(10 %), NPA (8 %) and NNB (4 %). The reference's current enters the master through the NPC mirror, and from
there the starve devices carry it scaled up by the mirror ratio. Referred to vctrl, the bias adds about 139
nV/rtHz at 1 MHz, where the filter resistor adds 5 nV/rtHz.

The bias noise is nearly white frequency noise (about 1 kHz/rtHz of the ring's frequency), so the loop passes
it above its crossover. With a flat frequency noise S_omega and a crossover fc, the integrated phase is about
S_omega / (4 pi^2 fc). A continuous-time hand estimate with the loop filter of the README, Icp of 80 uA, 6.9
GHz/V and N = 16 (crossover 8.6 MHz) gives about 17 ps rms at tt from 100 kHz to 125 MHz, 0.7 ps of it from
the ring's own devices. It is no substitute for the model's jitter row, which binds.

## Fix

The fix is not made yet. The reference does not need any bandwidth, so a low-pass on its path into the master
(for example a series resistor and a capacitor on the NPC gates, with its corner below 100 kHz) removes most
of it. Taking the reference's 84 % out of the same tt run leaves L(1 MHz) near -71.1 dBc/Hz, still well short
(about 6.7 ps by the same hand estimate), because the master diode (NND) and the control path then set the
noise. The remaining steps are more current in the bias's own branches (its noise falls as the square root of
the current) and less gain from vnb and vpb into the ring's frequency, for example by degenerating the starve
devices, while Kvco stays where the loop needs it.
