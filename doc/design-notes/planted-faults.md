# Planted faults

Sign-off plants four faults, each a slip that a designer could make, in a copy of the project and its build,
and each must turn a passing item into a failing one. Every fault is a patch under tests/faults/ whose first
lines say that it is a deliberate test bug, and none is a switch in the product. Each is aimed at the shortest
run that catches it, because a fault named by its row reruns that row's bench at every corner.

Figures are from the faults check of the clean-clone CI run of d2f0d2c: the pump's on the schematic, the logic's
in RTL simulation and the layout's from the routed layout of the logic. The ring fault's figures are from
`ring_check.py` run by hand on a copy of 5619131 with the patch applied (schematic).

| Fault | Slip | Caught by | Figure with the fault |
|---|---|---|---|
| pump_resistor_unit | the degeneration resistor under the pump's iref diode written as 5 Ohm instead of 5 kOhm | `benches/blocks/pump_check.py --corner tt`, which holds the held Icp of codes 0, 7 and 15 within 10 % of (14 + code) x 5 uA | Icp 24.4, 36.5 and 50.4 uA, 65 % low |
| ring_starve_count | the ring stage's NMOS starve arrays drawn at 48 instances instead of 96 | `benches/blocks/ring_check.py --corner tt`, which holds the duty of ph0, ph2, ph4 and ph6 within 3 % of 50 at the nominal part's 4 GHz point | duty 55.9 % on every even node (49.6 % without it), ring at 2.667 GHz against 3.919 |
| band_search_inverted | the band search's comparison of the count with its window inverted | logic_failures on the logic bench | 11 of 22 cases fail |
| route_iterations | a quick-trial setting, DETAILED_ROUTE_END_ITERATION = 1, left in the flow's configuration | flow_violations on the flow bench | 22 end-of-line spacing violations on M2 |

## The pump fault and the model

The pump's iref diode carries 100 mV on its 5 kOhm resistor, and every sink carries the same 100 mV on its own
resistor, so that the mirror ratio holds at any rscale. With 5 Ohm the diode's gate sits 100 mV lower and the
sinks, still degenerated, run at about a third of their current. The fault is aimed at a block bench because
the model bench takes 12 to 14 minutes a corner and would run at three. That the fault does move the model's
rows was checked once by hand: `signoff sim signoff/cinch_quad.toml model --corner tt` on a copy of 3bece2d
with the patch applied (schematic) gave bandwidth_low 3.63 MHz against 5 (9.05 without the fault) and jitter
4.85 ps against 4 (2.95), with the phase margin and lock time still met. The check's 10 % is wide of every
corner's pump (within 1 % of its design current at tt, ss_hot and ff_cold in the model bench) and narrow
enough for a slip: at ss_hot a pump 31 % low takes the lowest crossover under 5 MHz.

The first slip tried was the diode's 32 devices drawn at two fins instead of one. On `pump_check.py` at tt
(schematic, a copy of 3bece2d with that change) it moved every code's current by only -17 %, because the 100 mV
on the diode's resistor and on each sink's resistor hold most of the ratio whatever the fins. That is caught by
the 10 % check but would not take a model row out of its limit, so the resistor's unit slip was taken instead.

## The ring fault

The replica in the bias keeps its full count, so the bias sets vnb for 96 instances a stage side and the ring's
falling edges run on half of it. The ring still starts from the supply ramp with its eight phases in order,
and every band slows. In the faults check of the clean-clone CI run of d2f0d2c (schematic) band 0 reached 3.665,
4.391 and 3.160 GHz at 0.45 V at tt, ss_hot and ff_cold, so range_high failed at tt and ff_cold, while range_low
and band_overlap were still met.

That catch reran the ring bench at every corner, two corners at a time, after the spec benches, and took 10.0
of the faults' 10.1 minutes. The fault is now caught by the ring's balance instead. The replica bias sets the
pull-up and pull-down starve currents alike, so a balanced stage keeps each node near 50 % duty (49.6 %, 49.9 %
and 49.5 % at tt, ss_hot and ff_cold on 5619131 without the fault), and a stage whose groups differ from their
replica moves every node's duty. `benches/blocks/ring_check.py --corner tt` runs the ring with its IP loads once
at the nominal part's 4 GHz point (band 1, 0.3293 V) for about 16 s and fails at more than 3 % from 50. With
the fault each even node sits at 55.9 % and the ring runs at 2.667 GHz against 3.919. The range rows still move
as above, but they are no longer what the faults check runs.

## The logic fault

With the comparison inverted, a band that counts too few fb edges is taken as fast, and the binary search steps
away from its channel. On the logic bench 11 of the 22 cases fail (the faults check of the clean-clone CI run of
d2f0d2c). A run by hand on a copy with the patch named them: channels N = 14, 15 and 16, the band edge, the
channel outside the bands, loss and relock, reset in every state, the retry into the next band, hold after a
failure, the restart through power-down and the retry's preset hold.

## The layout fault

Detailed routing normally ends at zero violations after three iterations (414, 22, 4, 0). The quick-trial
setting stops it after iteration 1 with 22 violations left, all of them end-of-line keep-out on M2, and the flow
still runs to its final GDS, so the flow bench reads 22 violations from the route metrics and the router's list
(the faults check of the clean-clone CI run of d2f0d2c, where the fault's rebuild and bench took 5.2
minutes). The fault's build removes build/flow and reruns
`make flow`, because make's time stamps in a copy of the project cannot be relied on to see the changed
setting.
