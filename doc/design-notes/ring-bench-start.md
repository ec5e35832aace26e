# Ring testbench start from the operating point

The settled ring runs first started from the plain operating point and left it by a 0.3 fC kick into ph0, as the ring start note describes. In the model bench at ff_cold, band 6 at 0.322 V did not start. The operating point had ph0, ph2, ph4 and ph6 at 0.487 V and ph1, ph3, ph5 and ph7 at 0.180 V, where at 0.325 V in the same band every node sits at 0.346 V. The bias (vnb 0.318 V, vpb 0.382 V) was as at the neighbouring points. The eight nodes form one loop of eight inverting stages, and this is its latched state, with each pair (ph0 and ph4, for example) at one level so that the cross-coupled latches do not act. The kick moved ph0 minus ph4 by 1.3 mV and the difference then decayed to nothing within 0.1 ns, so the run showed no edge and the bench failed.

Each run now solves its operating point with ph0 held at vdd and ph4 at vss by .ic, and releases them at the start of the transient. The ring then starts in every run without the kick. The failed point read 3.081 GHz, and band 6 at 0.297 V read 2.88646 GHz against 2.88632 GHz from the kick start, which is within the settling spread of the window. The start-up check from a supply ramp is unchanged and still uses the kick.

The latched state is stable in simulation, so the ring itself could rest there if something put it there. The testbench change does not address that. The supply ramp start, which is how the IP starts, gave the eight phases in order at every corner, but the ring's escape from the latched state at ff_cold has not been studied.
