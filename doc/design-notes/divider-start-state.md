# Divider bench: starting from an illegal state

The divider bench starts the counter off its Johnson cycle (010 or 101) with both prescaler flops set, to show that it recovers. With these node voltages given by `.ic` and a normal operating point, ngspice reported a singular matrix at an internal node of a tspc_dff device during dynamic gmin stepping. This happened in four of the seven runs at tt, from both states, and `cinchquad.spice.run` rightly rejects such a log.

The bench now runs the transient with `uic`, so no operating point is solved. The `.ic` nodes start at their given values, and every other node starts at 0 V and settles within the first clock cycles. A divider that powers up does the same thing, so this is also a more honest start. All 32 states of the five flops were then run at tt, and each counts right from the first or second fb cycle.
