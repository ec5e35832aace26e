# Ring testbench start from the operating point

The settled ring runs first started from the plain operating point and left it by a 0.3 fC kick into ph0, as the ring start note describes. In the model bench at ff_cold, band 6 at 0.322 V did not start. The operating point had ph0, ph2, ph4 and ph6 at 0.487 V and ph1, ph3, ph5 and ph7 at 0.180 V, where at 0.325 V in the same band every node sits at 0.346 V. The bias (vnb 0.318 V, vpb 0.382 V) was as at the neighbouring points. The eight nodes form one loop of eight inverting stages, and this is its latched state, with each pair (ph0 and ph4, for example) at one level so that the cross-coupled latches do not act. The kick moved ph0 minus ph4 by 1.3 mV and the difference then decayed to nothing within 0.1 ns, so the run showed no edge and the bench failed.

Each run now solves its operating point with ph0 held at vdd and ph4 at vss by .ic, and releases them at the start of the transient. The ring then starts in every run without the kick. The failed point read 3.081 GHz, and band 6 at 0.297 V read 2.88646 GHz against 2.88632 GHz from the kick start, which is within the settling spread of the window. The start-up check from a supply ramp is unchanged and still uses the kick.

The latched state is stable in simulation, so the ring itself could rest there if something put it there. The testbench change does not address that. The supply ramp start, which is how the IP starts, gave the eight phases in order at every corner, and the ring's escape from the latched state is covered in the design note on the ring's common-mode latched state.

## The start-up check's window in periods

The start-up check ran band 7 at 0.325 V for 7 ns from the supply ramp and read the phase order over the last 1 ns. On the 8 fF band bank, band 7 at ff_cold_slow_rc runs at 1.82 GHz, a period of 549 ps, so that window held one edge of ph0 and the bench stopped with "frequency needs two edges or more", and at ss_cold the bias starts the ring only 7.2 ns after the ramp (the design note on the corners' crossings). The deck now runs 16 ns. ph0 must give nine rising edges or more, cut at the middle of its swing over the run's second half, or the bench fails with "the ring has not started", and the order is read over its last four periods, from a quarter period before the fifth edge from the end. The check passed at tt, ff_cold, ss_cold, ff_cold_slow_rc and ss_hot_fast_rc (measure_start run by hand at each, at commit b6b20e5, schematic, 26 to 29 s a run).
