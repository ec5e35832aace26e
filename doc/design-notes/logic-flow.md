# The logic's physical flow

The control logic (rtl/) goes through the stock OpenROAD flow on the asap7 platform with one short
configuration, flow/config.mk, and one constraint file, flow/constraint.sdc. `make flow` runs it from
synthesis to the final GDS in build/flow, then reads the routed result back at the typical Liberty for the
logic's power (flow/power.tcl). A change of the RTL, the constraints or the settings reruns it from scratch.
The flow bench (benches/flow.py) calls `make flow` and prints the flow's own final figures.

## Settings

| Setting | Value | Why |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | the RTL is SystemVerilog |
| CORNER | WC | synthesis maps on the slow Liberty; the platform's default is the fast one |
| CORNERS | slow fast | every repair step and every report sees both corners, slow from the WC and fast from the BC NLDM lists |
| HOLD_SLACK_MARGIN | 20 ps | hold is repaired with margin at the fast corner |
| CORE_UTILIZATION, PLACE_DENSITY | 40 %, 0.60 | a small block that routes in three iterations |
| OR_SEED | 1 | the same placement on every run |

## Constraints

Times are in ps and loads in fF, as the platform's Liberty has them.

| Constraint | Value | Reason |
|---|---|---|
| ref_clk | 4000 ps | the 250 MHz reference |
| fb | 2000 ps | the counter sees the fastest band during the search, up to 494 MHz (5.92 GHz at ss_hot over N = 12), not only the locked 250 MHz |
| ref_clk and fb | asynchronous groups | unrelated until lock. Only the gate crosses into fb, through one two-flop synchroniser, and the count is read in ref after the gate has been shut for longer than that synchroniser's latency |
| rst_n, en, phase_ok | false path from the port | each enters through its own two-flop synchroniser |
| det_out | input delay 2000 ps | the comparator decides on det_clk's rising edge, which leaves a flop on a ref edge, and det_out is read on the next one. Half the cycle is left for det_clk's wire and the comparator, which the detector's bench reads 0.35 ns after det_clk's edge. The 2000 ps is a budget, not a path timed through the detector |
| register port, lock, ready, codes to the analog | 800 ps in and out | a fifth of the cycle. The codes settle the analog over many cycles, so this is generous |
| every output | 1 fF | |
| every input | BUFx2 drive | |
| derate | 0.95 early, 1.05 late | the 5 % sign-off margin, written in the SDC, so that every repair step and the final reports carry it |

## Results

From `make flow` in the clean-clone CI run of d2f0d2c (the routed layout of the logic, with the parasitics of
OpenROAD's own extraction in its SPEF), which took 3.1 minutes
on 8 cores before sign-off started. The flow is deterministic at OR_SEED 1, and earlier runs of the same files
gave the same figures.

| Figure | Value |
|---|---|
| cells (no fill) | 1804, of them 188 flops |
| cell area, utilisation | 205 um2, 45 % |
| worst setup slack | 1.184 ns at slow (1.632 ns at fast), det_out into the phase trims |
| worst hold slack | 23.8 ps at fast (54.7 ps at slow) |
| detailed-route violations | 0, after three iterations (414, 22, 4, 0) |
| power at tt | 0.123 mW: 0.083 internal, 0.040 switching, 0.0002 leakage |

The slacks are the flow's final metrics (finish__timing__setup__ws and finish__timing__hold__ws), the worst over
both corners, and the bench checks the setup figure against the finish report's worst slack line. The
violations are the route metrics' count, checked against the router's own list. The per-corner figures in
brackets come from reloading 6_final.odb with its SPEF in OpenROAD and asking each scene for its worst slack.
No path needs hold repair: the repair after the clock tree found no hold violation at 20 ps of margin.

Loading both corners, OpenSTA warns (STA-1111) that the XOR, XNOR and half-adder cells of the platform's fast
Liberty have timing groups that its slow Liberty lacks (the two files come from different releases of the
cells). Which arcs the slow corner then times for those cells was not looked into. The worst setup path, det_out
into the phase trims, has 1.18 ns of slack at the slow corner.

`make layout-plot` draws M1 to M5 of the final GDS into doc/plots/logic_layout.png.

## Power

flow/power.tcl reads 6_final.odb with its SPEF at the typical Liberty (TT, 0.7 V) and the final SDC, with fb
redefined at 4000 ps, because in lock it runs at the reference's rate. Every input toggles at OpenSTA's default
activity of 0.1 a cycle, which overstates a locked loop whose register port and status inputs stand still.
The clock tree takes 48 % of the power, the flops 34 %.

The power bench prints the analog IP's transistor figure (analog_mw), this figure (logic_mw) and their sum as
power.total_mw. The bench fails when the flow's power report is missing, so `make flow` runs before sign-off in
CI. The logic sits well inside the plan's 1 mW for it.
