# cinch-quad

cinch-quad is a quadrature clock generator for the transmit side of a 16 Gb/s quarter-rate serial link. It is
an integer-N charge-pump PLL that multiplies a 250 MHz reference by 12 to 16 into a four-stage
pseudo-differential ring oscillator at 3.0 to 4.0 GHz, and buffers four of the ring's eight phases into the
serializer clocks clk0, clk90, clk180 and clk270. An XOR-averaging detector with switched-load trims in the
buffers corrects the quadrature error. It is a pre-layout design on the ASAP7 predictive FinFET models at
0.7 V +-5 % and -40 to 125 C.

The ring shares its supply with switching logic, so the design is built around supply rejection. Every edge
of the ring is set by a starve current, and the next stage switches a threshold away from the rail that the
edge started from, so the supply swing does not enter the period. A replica-feedback bias sets the NMOS
starve gate from vctrl and a reference that are both referenced to vss, and holds a replica half-stage at its
threshold with an amplifier on the PMOS starve gate, which is decoupled to vdd so that its gate-source
voltage holds at 100 MHz. At tt, 5 mV at 100 MHz on the supply adds 1.585 ps of time-interval error at clk0
(supply bench, schematic, the clean-clone CI run of c60c7d7), where a bare ring would add about 23 ps.

```
 ref ─►┌─────┐ up/dn ┌──────────┐ vctrl ┌───────────────────────────┐  8 phases  ┌──────────┐ clk0..clk270
       │ PFD ├──┬───►│ CP (band)├───┬──►│ replica bias ─► ring ×4    ├───────────►│ qbuf ×4  ├──►
 fb ──►└─────┘  │    └──────────┘   │   │ (latches, band bank)      │            │ (trims)  │
  ▲             ▼            R ─ C1 ┴ C2└──────────────┬────────────┘            └────┬─────┘
  │      lock sampler                                  │ ph1 tap buffer               │
  │      ┌───────────────────────┐                     │                     ┌────────▼────────┐
  └──────┤ TSPC divider ÷12..16  │◄────────────────────┘                     │ XOR detector    │
         └───────────────────────┘                                           │ averager, comp. │
  control logic (SystemVerilog, rtl/)         ◄─────────────────────────────└─────────────────┘
```

## Results

Transistor figures are from the schematic (leaf cells netlisted by xschem, 0.15 fF on every local net, no
layout), and the flow's from the routed layout of the logic. Every figure in this table comes from `signoff run
signoff/cinch_quad.toml` in `.ci/run` on a clean clone of c84d160 (57.4 minutes, 645 tests passed, exit 0, SIGNOFF
OPEN with 38 of 41 spec items and 4 of 4 planted faults caught), on 8 cores with nothing else running. The
clean-clone runs of d720068, which changed only the README and the time-outs, and of aa5fb8a, eb3f14f,
08fe630 and 1473903, which changed only documents and time-outs, gave the same figures. That version
has the clock path matched by instance count (the design note on matching by instance count), the quadrature
buffers with their eight-bit RC delay trims and their duty trims on the falling edge alone (the design note on the
quadrature buffer), the rising-edge detector with its chop at the gate inputs, its clamped legs and its splitter
enable, which holds it still in lock (the design note on the quadrature detector), and the ring's power-down clamps
(the design note on the ring's latched state). Every deck runs on its cells with parallel devices merged. Model
rows come from the z-domain model with its parameters measured by the model bench at that corner. The quadrature
bench's calibration part is not built yet, so its row is open, and two of the new rows are missed and pending:
trim_duty_steps at ss_hot and detector_residual at every corner (below).

Against the last run before the trims and detector (20a656a) the rows moved as follows:
- power rose from 5.402 to 5.720 mW, with the larger buffers;
- lock_time rose by 0.216 us at every corner, as the delay searches now take eight bits;
- supply_tie fell by up to 0.17 ps, jitter rose by up to 0.043 ps, and the loop's agreement rows moved by at
  most 0.33 points;
- flow_setup fell from 1.184 to 1.059 ns, with det_en added to the logic.

The first clean-clone run of this work (d3741dd) had the whole IP run with gear, because the detector stopped trap
within a nanosecond. That damped the step response and missed agreement_peak at ss_hot. Since the detector is held
still in lock and its legs are clamped, every deck of the locked IP runs with trap again (the design note on time
steps).

| Row | Limit | tt | ss_hot | ff_cold | Source | Bench |
|---|---|---|---|---|---|---|
| range_low (lowest frequency of any band) | at most 3.0 GHz | 1.590 | 1.764 | 1.586 | schematic | ring |
| range_high (highest frequency of any band) | at least 4.0 GHz | 5.377 | 5.923 | 5.140 | schematic | ring |
| band_overlap (least overlap of adjacent bands) | at least 10 % | 83.40 | 69.83 | 89.74 | schematic | ring |
| supply_tie (TIE added by 5 mV at 100 MHz) | at most 6 ps | 1.416 | 0.909 | 1.500 | schematic | supply |
| supply_tie_stretch (goal) | at most 4 ps | 1.416 | 0.909 | 1.500 | schematic | supply |
| power (whole IP, 4.0 GHz) | at most 20 mW | 5.720 |  |  | schematic (analog IP, 5.594) and routed layout of the logic (0.126) | power |
| lock_typical, lock_corners (two runs, see below) | 1 | 1 | 1 | 1 | schematic, settling run with behavioural ring and divider | loop |
| reference_spur (goal, from the locked vctrl ripple) | at most -35 dBc | -88.01 | -88.46 | -92.56 | schematic estimate | loop |
| agreement_rise (10-90 % rise, model against transistors) | at most 20 % | 7.71 | 3.84 | 5.00 | model against schematic | loop |
| agreement_peak (overshoot, model against transistors) | at most 20 % | 10.31 | 12.43 | 10.51 | model against schematic | loop |
| bandwidth_low (least crossover over channels) | at least 5 MHz | 9.05 | 7.26 | 10.23 | model | model |
| bandwidth_high (greatest crossover over channels) | at most 20 MHz | 11.91 | 9.99 | 13.60 | model | model |
| phase_margin (least over channels) | at least 45 deg | 61.7 | 61.1 | 60.6 | model | model |
| lock_time (enable to ready, worst channel) | at most 5 us | 4.584 | 4.568 | 4.540 | model with the logic in Icarus; calibration on assumed figures (below) | model |
| jitter (100 kHz to 125 MHz, worst channel) | at most 4 ps | 2.955 | 3.240 | 2.728 | model from ISF and .noise, BSIM-CMG default noise | model |
| quadrature_after_trim | at most 2 deg | open | open | open | schematic, calibration part of the bench not built | quadrature |
| seed_range_low, seed_range_high (8 seeds) | at most 3.0, at least 4.0 GHz | 1.669, 5.259 | 1.828, 5.811 | 1.684, 4.934 | schematic, merged mismatch decks | ring_seeds |
| seed_mode, seed_period_spread, seed_pair_move (nominal and 8 seeds, three points) | 0, at most 1 %, at most 2 deg | 0, 0.121, 0.078 | 0, 0.069, 0.105 | 0, 0.285, 1.148 | schematic, merged mismatch decks | ring_seeds |
| seed_channels, seed_bandwidth_low / high, seed_phase_margin (8 seeds) | 0, 5 to 20 MHz, at least 45 deg | 0, 7.48 / 11.79, 61.1 | 0, 5.93 / 9.44, 61.4 | 0, 8.01 / 13.38, 58.3 | model on each seed's measured Kvco and Icp | loop_seeds |
| kat_bandwidth (crossover against continuous time) | at most 5 % | 0.055 | | | model | model_kat |
| kat_phase_margin | at most 3 deg | 0.066 | | | model | model_kat |
| logic_failures, logic_cases | 0, at least 6 | 0 of 22 | | | RTL in Icarus against the model | logic |
| logic_reset (unknown outputs after reset) | 0 | 0 | | | RTL in Icarus | logic |
| flow_setup, flow_hold (worst slack, slow and fast Liberty, 5 % derate) | at least 0 ns | 1.059, 0.0226 | | | routed layout of the logic | flow |
| flow_violations (after detailed routing) | 0 | 0 | | | routed layout of the logic | flow |

The quadrature bench's before-trim part (seeds 1 to 4 at the nominal part's 3.0 and 4.0 GHz points, trims at mid
code, reported without a limit) gave a worst spacing of 3.88, 5.03 and 3.86 deg from 90 at tt, ss_hot and
ff_cold in the same run. With the buffers before their trims were rebuilt (20a656a) it gave 2.49, 1.91 and 3.80 deg,
and before the matching 21.9 and 18.0 deg at tt and ss_hot.

The lock time's calibration share does not yet run on figures measured at its corner. The model bench measures the
loop's own inputs (bands, Kvco, Icp, filter, held vctrl) at each corner, but the quadrature detector's gain, offsets
and noise, the trim steps, the spacing and duty errors and the sampler's delay are the logic bench's typical figures
at tt, with spacing errors of about 1 ps. The bench prints how many inputs it assumes
(model.lock_time_assumed_inputs) and names them on stderr. With the spacing
errors measured before trim (below) the calibration would not finish, so the lock time holds only for a part
whose spacings lie inside the trim range.

### Under mismatch

Every device instance carries 15 mV sigma of threshold shift whatever its fins, so the clock path is matched by
instance count: the ring's starve groups are 384 instances of one fin, and the switches, latch, replica bias and
quadrature buffers are built the same way (the design note on matching by instance count). Every deck merges a
group of parallel instances into one device whose shift is drawn at 15 mV / sqrt(N), so a mismatched part costs
about what the nominal one does. CI's seed benches run 8 seeds and judge modes, order and reach. Spreads come from
`make seeds`.

The ring half of `make seeds` at 50 seeds on c60c7d7 (schematic, merged decks), each part released from
power-down at three points and read over 32 cycles once its bias has settled:

| Corner | part-points out of their mode | worst period spread, pair move | frequency sigma at band 15 and 0.20 V / mid band and 0.325 V / band 0 and 0.45 V | mean against nominal at band 0 | fastest slow end, slowest fast end |
|---|---|---|---|---|---|
| tt | 0 of 150 | 0.121 %, 0.078 deg | 3.21 / 2.63 / 2.09 % | -0.91 % | 1.684, 5.137 GHz |
| ss_hot | 0 of 150 | 0.072 %, 0.105 deg | 2.18 / 1.84 / 1.46 % | +0.03 % | 1.836, 5.741 GHz |
| ff_cold | 1 of 150 | 1.162 %, 2.779 deg | 4.14 / 3.72 / 3.02 % | -2.94 % | 1.706, 4.709 GHz |

The one failing part-point is seed 20 at ff_cold's fast point, which beats (pending seed_mode_50). CI's eight
seeds do not include it, and the mode rows are met there. The matching took the failing parts from 8, 6 and 19 of
50 (make seeds on b2ab277, the design note on the seed benches) to 0, 0 and 1, and the frequency spread from 9 to
23 % to 1.5 to 4.1 %. Every seed reaches 3.0 and 4.0 GHz inside the window.

The quadrature half of `make seeds` at 50 seeds on 32f9942 (schematic, merged decks), each seed retuned to
3.0 and 4.0 GHz by the band search and vctrl, one sigma over the seeds and the four spacings or duties. Those
cells carry the quadrature buffer of before its trims were resized:

| Corner | Target | Spacing (deg): total, ring, buffers | Duty (%): total, ring, buffers | worst spacing |
|---|---|---|---|---|
| tt | 3.0 GHz | 1.613, 0.787, 1.156 | 0.803, 0.581, 0.353 | 4.24 deg |
| tt | 4.0 GHz | 1.899, 0.922, 1.353 | 1.437, 1.159, 0.448 | 4.95 deg |
| ss_hot | 3.0 GHz | 1.452, 0.564, 1.198 | 0.593, 0.375, 0.365 | 4.17 deg |
| ss_hot | 4.0 GHz | 1.657, 0.602, 1.396 | 0.752, 0.505, 0.424 | 4.80 deg |
| ff_cold | 3.0 GHz | 1.902, 1.123, 1.152 | 1.081, 0.889, 0.354 | 4.49 deg |
| ff_cold | 4.0 GHz | 2.222, 1.333, 1.327 | 2.268, 2.060, 0.438 | 5.71 deg |

Every seed reached both targets at every corner. Before the matching, 8 seeds gave 7.7 to 18.0 deg and 4.8 to
10.0 % (3da80e9). The spacing spreads 1.45 to 2.22 deg against the plan's 1.5, and the ring's duty at ff_cold and
4.0 GHz (2.06 %) is over its 1.5 % aim. The trims are sized against 4 sigma of these figures at each corner
(rows trim_delay_range and trim_duty_range, the design note on the quadrature buffer).

Whether a merged deck gives the spread that every instance would was checked on cells regrouped to 16 instances
a group, because every instance of the IP's own cells makes a ring run over a hundred times slower. Run with the
same draws, a part's pair delays agree within 0.25 deg, and its frequency comes out 0.6 to 3.6 % lower merged.
Over 16 seeds with independent draws the two ways did not agree within sampling error (pending
merged_mismatch_decks, the design note on matching by instance count).

The power figure is the analog IP's transistor figure (5.279 mW) plus the routed logic's power at tt (0.123
mW, below). The ASAP7 model cards carry
no noise parameters, so the jitter figures rest on the BSIM-CMG default noise parameters. 93.7 to 96.1 % of the
jitter comes from the ring, whose phase noise is set by the replica bias (doc/design-notes/ring-bias-noise.md).
Every branch of the bias carries 32 times the current it was first sized for (L(1 MHz) -78.6 dBc/Hz at tt in
this run). The bias's reference now holds its two drains equal with a small amplifier, and R7 from vdd into
the master sets the ring's own supply term against a share that does not move with temperature, which
brought the supply TIE from 0.83, 4.863 and 2.84 ps to 1.774, 1.195 and 1.459 ps (the design note on ring
supply rejection, section "Holding the reference's drains"). The ring and bias draw 4.504 mW at tt and 4.968 mW
at ff_cold (supply bench, this run). The divider drives fb through an inverter pair, which brought agreement_peak under
its limit (see the design note on closing the loop in two runs), and the loop bench's decks start with the
supply and the replica bias at its operating point (the design note on starting the closed loop).

The loop bench's two runs, from the same CI run:

| Loop at 4.0 GHz (N = 16) | tt | ss_hot | ff_cold |
|---|---|---|---|
| band, preset vctrl | 1, 0.330 V | 2, 0.278 V | 0, 0.337 V |
| local Kvco at the preset (two settled points 25 mV apart) | 7.86 GHz/V | 4.73 GHz/V | 10.03 GHz/V |
| free-running offset at the preset | -0.08 MHz | +0.29 MHz | -0.00 MHz |
| settling run: settling to within 1 ps of the final error | 172 ns | 228 ns | 148 ns |
| settling run: static offset and spread over the last 32 cycles (limit 2 ps) | -0.49, 0.07 ps | -0.85, 0.41 ps | -0.18, 0.00 ps |
| whole IP: error at the first edge and at cycle 10 | 60.9, -8.9 ps | 60.1, -6.0 ps | 61.3, -12.2 ps |
| whole IP: N clk0 cycles in every fb cycle, correction of the right sign | 1, 1 | 1, 1 | 1, 1 |
| largest difference from the settling run over cycles 0 to 10 | 2.3 ps | 2.6 ps | 2.5 ps |
| Icp held and as the loop sees it (charge against phase error) | 74.6, 78.6 uA | 78.5, 82.3 uA | 69.9, 74.1 uA |
| the ring's control lag at the preset | 0.723 ns | 1.085 ns | 0.474 ns |
| 10-90 % rise, whole IP and model (model with the control lag) | 21.6, 19.9 ns | 24.5, 26.0 ns | 19.3, 18.3 ns |
| overshoot past the final error, whole IP and model (model with the control lag) | 11.7, 10.5 ps | 13.5, 11.9 ps | 14.0, 12.6 ps |

![lock transient at tt](doc/plots/lock_transient_tt.png)

![phase noise by source at tt](doc/plots/phase_noise_tt.png)

doc/plots/lock_transient_tt.png is written by `make loop-whole`, the whole IP on transistors (schematic) at tt
from the same preset and 60 ps step for 400 ns, and was last drawn on commit cba30aa, before the pump's
power-down input. That run settled: its error came within 1 ps of its final value after 180 ns, the final
error is -0.715 ps with a spread of 0.057 ps over the last 32 cycles, the ring ends at 3.999998 GHz and the
reference spur is -89.88 dBc. It took 89.7 minutes on one core, so it stays outside CI.
doc/plots/phase_noise_tt.png is written by `make phase-noise-plot` (the model bench at tt, run by hand on the
scaled bias before the fb buffer, which does not enter the noise) and committed as its output. It shows the worst channel (N = 16, band 1, 3.46 ps), where the ring's
curve lies under the total.

### Trims and detector

The trims are measured in place by the trims bench, on the nominal part at its 3.0 and 4.0 GHz points, from the
ring's own edges through the buffers (the design note on the quadrature buffer). Each range is the smaller reach
from mid code over both targets, against 4 sigma of the 50-seed spread above at that corner:

| Corner | Delay trim reach (4 sigma) | Largest delay step | Falling edge over the delay range | Duty trim reach (4 sigma) | Duty steps, largest over smallest |
|---|---|---|---|---|---|
| tt | 8.81 ps (5.98) | 0.152 ps | -0.91 ps | 33.8 ps (14.4) | 1.30 |
| ss_hot | 8.40 ps (5.38) | 0.214 ps | -5.95 ps | 40.5 ps (7.9) | 4.12 |
| ff_cold | 7.71 ps (7.05) | 0.109 ps | +0.40 ps | 23.1 ps (22.7) | 1.16 |

At ss_hot and 4.0 GHz the duty trim's codes 6 and 7 push the falling edge to where out no longer falls fully,
which makes its steps 4.1 times apart there (pending trim_duty_steps).

The detector's gates are latches that rising edges set and reset, and its swap is a chop at the gate inputs (the
design note on the quadrature detector). The detector bench reads its chopped-mean null against the rising-edge
spacing at the pins over seeds 1 to 8 at 4 GHz, every phase mode, on the nominal ring and buffers:

| Corner | Worst chopped null | Spread of the chopped nulls | Spread of one pass | Worst move with the clocks moved and widened (seeds 1, 2) |
|---|---|---|---|---|
| tt | 0.785 deg (seed 1, mode 10) | 0.373 deg | 0.890 deg | 0.189 deg |
| ss_hot | 1.148 deg (seed 1, mode 10) | 0.533 deg | 1.290 deg | 0.309 deg |
| ff_cold | 0.753 deg (seed 1, mode 10) | 0.328 deg | 0.698 deg | 0.192 deg |

The row asks for 0.5 degree, so it stays pending (detector_residual). The trims table is from the clean-clone CI
run of d3741dd and the detector table from that of c84d160 (schematic). Between the two the detector gained its
legs' clamps and its splitter enable, and its bench went from gear to trap; its worst null moved by 0.04 to 0.09
degree at each corner. The trims bench's figures were the same to the digits in the run of 5099bd9.

### With every wire load doubled

`make signoff-wire2` rebuilds the netlists with every wire load at twice its estimate (0.3 fF a net) and runs
the whole sign-off on them, outside CI. Its one run, on the schematic at 3967121 (SIGNOFF OPEN, the same four
open rows as at 1x, supply_tie_stretch missed at ss_hot again), is set against the clean-clone CI run of
36ad9f6 at 1x below. The two versions differ only in the mismatch parameter, which is zero in both runs, and
in tools and documents. Every row met at 1x is met at 2x. The ring's wire loads are small beside its scaled
devices, so the range moves by at most 0.6 %. The table was written by `tools/row_table.py compare` from the
two runs' spec/values.csv. Both runs are of the replica bias before its reference amplifier and R7 (b071d3a), so the
table is not yet of the present cell; the rerun at 2x on it is open (signoff/pending, wire_load_doubled).

| Row | Limit | Corner | 1x figure | 1x margin | 2x figure | 2x margin | change of margin |
|---|---|---|---|---|---|---|---|
| range_low | at most 3 GHz | tt | 2.325 | 0.675 | 2.325 | 0.6745 | -0.0005 |
| range_low | at most 3 GHz | ss_hot | 2.786 | 0.2137 | 2.787 | 0.2133 | -0.0004 |
| range_low | at most 3 GHz | ff_cold | 2.065 | 0.9351 | 2.065 | 0.9347 | -0.0004 |
| range_high | at least 4 GHz | tt | 5.38 | 1.38 | 5.359 | 1.359 | -0.022 |
| range_high | at least 4 GHz | ss_hot | 6.075 | 2.075 | 6.043 | 2.043 | -0.0327 |
| range_high | at least 4 GHz | ff_cold | 4.97 | 0.97 | 4.955 | 0.9554 | -0.0146 |
| band_overlap | at least 10 % | tt | 92.85 | 82.85 | 92.97 | 82.97 | 0.12 |
| band_overlap | at least 10 % | ss_hot | 85.62 | 75.62 | 85.94 | 75.94 | 0.32 |
| band_overlap | at least 10 % | ff_cold | 96.02 | 86.02 | 96.06 | 86.06 | 0.04 |
| bandwidth_low | at least 5 MHz | tt | 9.175 | 4.175 | 9.224 | 4.224 | 0.04922 |
| bandwidth_low | at least 5 MHz | ss_hot | 9.094 | 4.094 | 9.112 | 4.112 | 0.01751 |
| bandwidth_low | at least 5 MHz | ff_cold | 10.45 | 5.446 | 10.53 | 5.527 | 0.0819 |
| bandwidth_high | at most 20 MHz | tt | 16.34 | 3.664 | 16.36 | 3.642 | -0.022 |
| bandwidth_high | at most 20 MHz | ss_hot | 12.15 | 7.854 | 12.16 | 7.837 | -0.0168 |
| bandwidth_high | at most 20 MHz | ff_cold | 17.27 | 2.727 | 17.35 | 2.652 | -0.0753 |
| phase_margin | at least 45 deg | tt | 61.4 | 16.4 | 61.34 | 16.34 | -0.0634 |
| phase_margin | at least 45 deg | ss_hot | 62.5 | 17.5 | 62.41 | 17.41 | -0.0822 |
| phase_margin | at least 45 deg | ff_cold | 61.58 | 16.58 | 61.61 | 16.61 | 0.0341 |
| jitter | at most 4 ps | tt | 3.456 | 0.5438 | 3.44 | 0.5604 | 0.01664 |
| jitter | at most 4 ps | ss_hot | 2.74 | 1.26 | 2.738 | 1.262 | 0.00202 |
| jitter | at most 4 ps | ff_cold | 3.217 | 0.7826 | 3.187 | 0.8133 | 0.03074 |
| lock_time | at most 5 us | tt | 4.368 | 0.632 | 4.384 | 0.616 | -0.016 |
| lock_time | at most 5 us | ss_hot | 4.38 | 0.62 | 4.376 | 0.624 | 0.004 |
| lock_time | at most 5 us | ff_cold | 4.312 | 0.688 | 4.312 | 0.688 | 0 |
| supply_tie | at most 6 ps | tt | 0.83 | 5.17 | 0.819 | 5.181 | 0.011 |
| supply_tie | at most 6 ps | ss_hot | 4.863 | 1.137 | 4.846 | 1.154 | 0.017 |
| supply_tie | at most 6 ps | ff_cold | 2.84 | 3.16 | 2.825 | 3.175 | 0.015 |
| supply_tie_stretch | at most 4 ps (goal) | tt | 0.83 | 3.17 | 0.819 | 3.181 | 0.011 |
| supply_tie_stretch | at most 4 ps (goal) | ss_hot | 4.863 | -0.863 | 4.846 | -0.846 | 0.017 |
| supply_tie_stretch | at most 4 ps (goal) | ff_cold | 2.84 | 1.16 | 2.825 | 1.175 | 0.015 |
| power | at most 20 mW | tt | 4.926 | 15.07 | 4.967 | 15.03 | -0.041 |
| lock_typical | at least 1 | tt | 1 | 0 | 1 | 0 | 0 |
| lock_corners | at least 1 | tt | 1 | 0 | 1 | 0 | 0 |
| lock_corners | at least 1 | ss_hot | 1 | 0 | 1 | 0 | 0 |
| lock_corners | at least 1 | ff_cold | 1 | 0 | 1 | 0 | 0 |
| agreement_rise | at most 20 % | tt | 2.99 | 17.01 | 4.12 | 15.88 | -1.13 |
| agreement_rise | at most 20 % | ss_hot | 4.95 | 15.05 | 4.3 | 15.7 | 0.65 |
| agreement_rise | at most 20 % | ff_cold | 2.41 | 17.59 | 2.85 | 17.15 | -0.44 |
| agreement_peak | at most 20 % | tt | 11.36 | 8.64 | 7.17 | 12.83 | 4.19 |
| agreement_peak | at most 20 % | ss_hot | 16.77 | 3.23 | 16.07 | 3.93 | 0.7 |
| agreement_peak | at most 20 % | ff_cold | 6.52 | 13.48 | 8.42 | 11.58 | -1.9 |
| reference_spur | at most -35 dBc (goal) | tt | -91.58 | 56.58 | -88.52 | 53.52 | -3.06 |
| reference_spur | at most -35 dBc (goal) | ss_hot | -86.3 | 51.3 | -84.21 | 49.21 | -2.09 |
| reference_spur | at most -35 dBc (goal) | ff_cold | -89.88 | 54.88 | -88.93 | 53.93 | -0.95 |
| kat_bandwidth | at most 5 % | tt | 0.0553 | 4.945 | 0.0553 | 4.945 | 0 |
| kat_phase_margin | at most 3 deg | tt | 0.0661 | 2.934 | 0.0661 | 2.934 | 0 |
| logic_failures | at most 0 | tt | 0 | 0 | 0 | 0 | 0 |
| logic_cases | at least 6 | tt | 18 | 12 | 18 | 12 | 0 |
| logic_reset | at most 0 | tt | 0 | 0 | 0 | 0 | 0 |

### At the crossings

`make crossings` runs the locked rows at the four crossings of the corner ranges, outside CI (the design note
on the corners' crossings). Its last whole run, on the schematic at b6b20e5 (the 8 fF band bank, `signoff run`
on 8 cores, 56 minutes), ended SIGNOFF FAIL with 6 of 13 rows passed. Since then the model carries the ring's
control lag, and the loop bench at the two cold crossings and the model bench at ss_cold were run again by
themselves (`signoff sim build/crossings/cinch_quad_crossings.toml BENCH --corner C`, schematic, on f9e8e42
for the loop and 5ec793a for the model, marked * below). The range holds at every crossing, and every row with
a value is met except agreement_peak at ss_cold.

| Row | Limit | ss_cold | ff_hot_low | ss_hot_fast_rc | ff_cold_slow_rc |
|---|---|---|---|---|---|
| range_low | at most 3.0 GHz | 1.029 | 2.781 | 2.827 | 1.007 |
| range_high | at least 4.0 GHz | 4.320 | 7.331 | 7.517 | 4.126 |
| band_overlap | at least 10 % | 80.50 | 82.62 | 70.05 | 87.38 |
| supply_tie | at most 6 ps | 2.044 | 2.794 | 2.277 | 2.388 |
| bandwidth_low / high | 5 to 20 MHz | 9.64 / 12.52 * | 8.94 / 11.72 | 6.35 / 8.80 | 11.93 / 14.52 |
| phase_margin | at least 45 deg | 59.41 * | 60.25 | 55.44 | 60.60 |
| jitter | at most 4 ps | 2.867 * | 2.182 | 2.796 | 2.370 |
| lock_time | at most 5 us | 4.368 * | 4.380 | 4.408 | 4.384 |
| lock_corners | 1 | 1 * | 1 | 1 | 1 * |
| agreement_rise | at most 20 % | 4.36 * | 10.98 | 8.30 | 6.90 * |
| agreement_peak | at most 20 % | 20.45, missed * | 12.31 | 11.57 | 14.72 * |

The figures of ff_hot_low and ss_hot_fast_rc, and the ring and supply rows, are from b6b20e5, before the model
carried the lag, so their model and agreement rows were not run on the present model. At ss_cold the model
bench now solves the jitter's frozen bias points (every node shunted by 1 GOhm instead of 1 TOhm, the design
note on the noise inputs). The quadrature bench's before-trim rows (stretch) have values at three crossings;
at ff_cold_slow_rc seed 1 does not settle, and its period wanders from cycle to cycle. The design note on the
corners' crossings gives the details.

The full list of open rows and parts, each with its reason, is signoff/pending, which CI prints.

### The logic's layout

The control logic goes through the stock OpenROAD flow on asap7 (`make flow`, flow/config.mk and
flow/constraint.sdc), synthesised on the slow Liberty and repaired and reported at the slow and fast corners
together, with the 5 % derate in its SDC. In the clean-clone CI run of d2f0d2c (routed layout of the logic) it
gave 1804 cells (205 um2 at 45 % utilisation), a worst setup slack of 1.184 ns at the slow corner (det_out into
the phase trims), a worst hold slack of 23.8 ps at the fast corner, no violation after detailed routing and 0.123
mW at tt. The flow's own minutes are in the run times below. The constraints, with the reason for every exception
(the fb counter timed at 500 MHz for the search's fastest band, the asynchronous groups and the synchronised
inputs), are in the design note on the logic's physical flow.

![The routed logic, M1 to M5](doc/plots/logic_layout.png)

The plot is generated by `make layout-plot` (tools/layout_png.py) from the flow's final GDS, here from a `make
flow` by hand on the files of d2f0d2c, whose figures were those of the CI run.

The power bench adds the logic's power at tt to the analog IP's. flow/power.tcl reads the routed result with its
SPEF at the typical Liberty, with fb in lock at 250 MHz and every input at OpenSTA's default activity of 0.1 a
cycle, which overstates a locked loop. The plan gives the logic 1 mW.

### Planted faults

Sign-off plants four faults in a copy of the project (tests/faults/, the design note on planted faults): the
pump's iref degeneration written as 5 Ohm, which takes every code's current 65 % low (schematic) and is caught by
`benches/blocks/pump_check.py` at tt, and which took bandwidth_low to 3.63 MHz and jitter to 4.85 ps in the model
bench at tt (a run by hand on a copy of 3bece2d with the patch); the ring's NMOS starve arrays at half their
count, which takes every even ring node to 55.9 % duty and is caught by `benches/blocks/ring_check.py` at tt
(a run by hand on a copy of 5619131 with the patch), and which took range_high to 3.665 and 3.160 GHz at tt and
ff_cold in the faults check of d2f0d2c (schematic); the band search's comparison inverted,
which fails 11 of the 22 logic cases; and a quick-trial routing setting left in the flow, which leaves 22
violations on M2. The other figures are from the faults check of the clean-clone CI run of d2f0d2c.

## Quick start

From a fresh clone on a machine with ngspice, xschem, the ASAP7 kit under $PDK_ROOT and `signoff`:

    make loop     # sets up .venv, builds the netlists, runs the loop bench's two runs at tt
    make test     # the project's tests

`make ring`, `make supply`, `make power` and `make model` run those benches at tt, `make blocks` runs every
block's characterisation script at tt, ss_hot and ff_cold, `make bias` prints the replica OTA's tail headroom
at each corner, `make hold` characterises the vctrl hold switch, `make hold-release` releases hold into lock
at tt, ss_hot and ff_cold and compares the acquisition with the model's, `make powerdown` prints the ring's, the
bias's, the pump's and the hold switch's supply currents with pd low and high at the three corners (powered
down, the pump and hold switch draw 51.4 nA, 2.10 uA and 1.9 nA together at tt, ss_hot and ff_cold, schematic,
on 27b0112), `make noise` prints the ring's and
pump's noise inputs at the three corners, `make phase-noise-plot` runs the model bench at tt and plots the
worst channel's phase noise by source, `make loop-whole` runs the whole loop on transistors for 400 ns with
its lock transient plotted, and `make behavioural` runs the behavioural loop. `make lint`, `make synth` and
`make logic` lint the logic in Verilator, synthesise it in Yosys (failing on any latch) and run its cocotb
bench in Icarus, and `make model_kat` runs the model's known-answer loop. `make flow` takes the logic through the
stock OpenROAD flow on asap7 into build/flow, `make layout-plot` draws the routed logic into
doc/plots/logic_layout.png from that result, and `make pump-check` holds the pump's held current at codes 0, 7
and 15 to its design value at each corner. `make netlists WIRE=2` rebuilds
every netlist with the wire loads doubled. `make seeds` runs the three seed benches at 50 seeds and every corner
(SEEDS sets the count), with figures in build/runs/seeds. `make ring-escape` starts the ring in both of its
common-mode latched states at bands 0, 6 and 15 and three vctrl at tt, ss_hot and ff_cold, and fails while
any point stays latched, which every point at all three corners does on the present ring (27b0112,
schematic; pending ring_latched_state). `make ring-restart` starts the ring in both states and takes it through
the restart's 64 cycles of power-down, `make bias-groups` prints each replica bias group's move of vnb and vpb, and
`make merge-check` runs the ring seed bench merged and with every instance on regrouped cells.

The sign-off is `signoff`, a tool this project needs and does not contain. `make signoff` (or `.ci/run`,
which also sets up and tests) runs `signoff run` on each configuration in signoff/. Its last line is the
verdict, and only SIGNOFF PASS is signed off. While rows stay on the pending list the verdict is SIGNOFF OPEN.

## Blocks

Leaf cells are xschem schematics in cells/, with the reason for each size beside the device. The levels above
them (ring, divider and the IP's top, cinch_quad) are hand-written SPICE in spice/. `make netlists` netlists
each leaf into build/schematic/ and adds the wire load of every local net at every level
(tools/wireload.py) into build/netlist/. Every leaf device carries a threshold shift (delvtrand) of
mismatch_sigma times a Gaussian draw, and the netlists set mismatch_sigma to 0, so the shifts stay zero until a
deck asks for a seed (see the design note on device mismatch). The first placement of devices and labels in
several schematics was done by small scripts that are not kept, and the .sch files are the sources from then on.

Matched groups are built from many small repeated instances, because every instance carries its own 15 mV
whatever its fins (the design note on matching by instance count). The table counts instances as drawn, and
in brackets the devices once each deck has merged every group of parallel instances into one.

| Block | Cells | Transistors (merged) | Design note |
|---|---|---|---|
| Phase detector | pfd | 38 (38) | doc/design-notes/pfd.md |
| Lock sampler | lock_sampler | 34 (34) | doc/design-notes/lock_sampler.md |
| Charge pump and filter | cp, lpf | 383 (35) | doc/design-notes/cp.md, power-down.md |
| vctrl hold switch | hold_switch | 20 (20) | doc/design-notes/hold-switch.md, power-down.md |
| Ring, band bank, replica bias | ring_stage, band_cell, replica_bias (spice/ring.sp) | 4 x 1090 + 8 x 4 + 4857 (120) | doc/design-notes/vco.md, power-down.md, ring-latched-state.md, instance-matching.md |
| Divider | tspc_23, tspc_dff, aoi21, swallow_decode, tap_buffer (spice/divider.sp) | 83 (83) | doc/design-notes/divider.md |
| Quadrature buffers and taps | qbuf, tap_buffer | 4 x 243 + 4 x 4 (4 x 25 + 4 x 4) | doc/design-notes/qbuf.md |
| Quadrature detector | qdet | 1545 (435) | doc/design-notes/qdet.md |

The loop filter is R = 1.6 kOhm, C1 = 40 pF and C2 = 2 pF, first sized for an open-loop crossover of about 8 to 14 MHz
with 55 to 58 degrees of margin (continuous-time estimate with a half-period sampling delay) over a Kvco of 4.4
to 6.9 GHz/V and Icp of 70 to 145 uA. That Kvco came from ring points read before the replica bias had settled.
The model bench now takes the settled local Kvco at every channel's locked vctrl, which spans 3.3 to 10.7 GHz/V
over the three corners, and judges the filter with the sampled z-domain model (doc/design-notes/model.md).

### Ports of cinch_quad

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 0.7 V +-5 %, shared with logic; vss is the quiet reference |
| ref | in | 250 MHz reference |
| iref | in | 20 uA bias current into the pin |
| hold | in | high holds vctrl at 0.46 vdd through the hold switch and clears the PFD, so the pump is idle; driven by the sequencer only from the bias wait to the release, and tied low in the benches |
| pd | in | power-down from the logic's power_down, high in reset, IDLE and search failed; stops the ring, its replica bias, the pump and the hold switch, and tied low in the benches |
| vctrl | inout | control voltage, an analog test point; the benches preset it here |
| clk0, clk90, clk180, clk270 | out | quadrature clocks, each into 20 fF and the serializer's first gate |
| fb, phase_ok, det_out | out | divided clock, lock sampler and detector decision, read by the logic |
| b0..b3 | in | band code (b3 MSB); code 0 is the fastest band and the lowest pump current |
| s0..s2 | in | N minus 12 |
| t90_0..t90_7, t180_*, t270_* | in | delay trims of clk90, clk180, clk270 (mid code 128); clk0's stays at mid code |
| d0_*, d90_*, d180_*, d270_* | in | duty trims of each buffer (mid code 4) |
| sel0, sel1, duty0, duty1, short, swap, o0..o4, det_clk | in | detector mode (det_sel), duty clock select (duty_sel), input short, chop at the gate inputs, offset trim, decision clock |
| det_en | in | detector enable from the logic, high only while the calibration runs; low holds the splitters' second stages still, so in lock only their first stages (the clock pins' load) switch, and the benches of the locked IP tie it low |

### Power-down leakage

With pd high the analog blocks draw only leakage. From the schematic by operating point (`make powerdown` on 27b0112, the present cells; the design note on power-down gives each figure):

| Blocks powered down | tt | ss_hot | ff_cold |
|---|---|---|---|
| ring and replica bias | 1.05 uA | 35.3 uA | 65.4 nA |
| pump and hold switch | 51.4 nA | 2.10 uA | 1.90 nA |

## Benches

Each bench is a short Python script under benches/ that writes plain ngspice decks from $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, runs ngspice with one thread, and prints its figures as `name = number`. Every ngspice run
reports its start and its end, with the run's name, corner and seconds, on stderr, and a waveform is read only
when its record reaches the run's stop time (see the design note on measurement windows). The measurements
are in cinchquad/measure.py, tested in tests/. A bench turns on mismatch by passing its deck through
`cinchquad.spice.with_mismatch(deck, seed)`, as the quadrature and seed benches do. Every band search, in
the model, supply, quadrature, loop and seed benches, counts at the vctrl that the hold switch holds at that
corner (0.3250, 0.3024 and 0.3450 V at tt, ss_hot and ff_cold), read from an operating point of the hold
switch in the same bench.

| Bench | What it runs |
|---|---|
| ring | every band at vctrl 0.20, 0.325 and 0.45 V, each point its own 6 ns run at a 2.5 ps step read once the bias has settled (the bench fails when a window's halves differ by more than 0.05 % in period), run again with a longer window where a slow band gives fewer than four periods in 2.5 ns, and a start-up from a supply ramp that must give the eight phases in order |
| model | every band's settled curve, Icp of every band code and the PFD and pump's charge against phase error, the PFD's reset width, the divider's delay, the filter and the ring's control lag (how long its frequency trails a 20 mV step of vctrl, at the lowest and highest locked vctrl), then for each channel N = 12 to 16 every band the search may leave, its locked vctrl and local Kvco, the z-domain loop's crossover and margin, the logic's lock time against that plant in Icarus, and the jitter of every channel from the ring's ISF and device noise and the pump's noise |
| model_kat | the specification's 10 MHz known-answer loop through the z-domain model and a continuous-time analysis |
| logic | 22 cocotb cases of the logic in Icarus against a plant built on the model, and a reset test |
| quadrature | before trim: the band and vctrl for 3.0 and 4.0 GHz by the sequencer's search on the ring with its IP loads, without mismatch, then that deck without mismatch and with seeds 1 to 4 at 15 mV, trims at mid code, each run 10 ns from the bias's operating point at a 2 ps step and read over the next 8 clk0 cycles: the four rising-edge spacings clk0 to clk90 to clk180 to clk270 to clk0 and each clock's duty at half supply. The calibration part is not built |
| supply | ring and buffers with vctrl held from vss at 4.0 GHz, 120 ns with and without 5 mV at 100 MHz on vdd, at a 2 ps step (1.5 ps on ff models) |
| power | whole IP released into lock at 4.0 GHz, mean vdd power over the last 8 of 10 reference cycles (analog_mw), plus the routed logic's power at tt from `make flow` (logic_mw); total_mw is their sum |
| flow | `make flow` (the logic through the stock OpenROAD flow, rerun only when the RTL, constraints or settings change), then the worst setup and hold slack over the slow and fast corners and the detailed router's violations, from the flow's final reports (doc/design-notes/logic-flow.md) |
| trims | both trims in place on the nominal part at its 3.0 and 4.0 GHz points, driven by the ring's own edges through the buffers (eight ring runs a target, three or four buffers' codes a run): the delay trim's reach from mid code to codes 0 and 255, its carry steps and mean step, the move of the falling edge against the rising edge over the delay range, the duty trim's reach and every one of its seven steps, and the rising edge's move over the duty range (the design note on the quadrature buffer) |
| detector | the detector on the nominal ring and buffers at the nominal part's 4 GHz point, with 15 mV on the detector's devices alone, seeds 1 to 8, one deck each: every phase mode with both chop settings and the duty mode, each read over one clk0 cycle against the rising-edge spacing at the pins, and on seeds 1 and 2 also with clk90, clk180 and clk270 moved 2 degrees late and one duty code wider, and 2 degrees early and one code narrower; the worst chopped-mean null (the design note on the quadrature detector) |
| ring_seeds | nominal and seeds 1 to 8 at 15 mV, at band 15 and 0.20 V, band 0 and 0.45 V, and the band that the search finds for 4.0 GHz at 0.325 V on the nominal part, each started from the release of power-down and read over 32 cycles of ph0 once vnb and vpb have settled within 0.1 mV: the frequency, the spread of ph0's period, each complementary pair's delay and how far it moves from cycle to cycle, and whether the eight phases rise in order; every failing part is named, and the range ends and their spread come from the same runs (the design note on the seed benches) |
| loop_seeds | seeds 1 to 8, each retuned as the loop would retune it: the band search at the held vctrl, every band it can leave run at 0.20 V and 0.45 V for its locked vctrl and local Kvco, the pump's Icp of every code at rest, and the z-domain loop of every channel with the nominal part's control lag; the worst crossover and margin over channels and seeds, the bands that miss their channel, and the pump's spread (doc/design-notes/seed-benches.md) |
| loop | open-loop runs for the band and vctrl preset, then two runs released from the preset into a 60 ps phase error: 400 ns of the loop with behavioural ring and divider, and twenty reference cycles of the whole IP on transistors, whose first ten judge lock and whose response is compared with the z-domain model's from the same start, the model carrying the ring's control lag measured at the preset |

The loop bench chooses the band by the sequencer's binary search with the neighbour check, on the ring with its
IP loads, solves vctrl on that band's curve, and refines it on the IP. Every open-loop run starts with the
supply at its value and the replica bias at its own operating point for that vctrl, and reads its frequency
from 6 ns on, failing where the window has not settled. The whole IP then starts the same way with
vctrl preset through 1 Ohm and the IP's hold switch released, while the reference follows fb by 100 ps. Once
the detector has reset, the preset is opened and the next reference edge comes 60 ps ahead of fb
(doc/design-notes/loop-bench-start.md says why it starts this way).

The first landing's loop bench, a whole closed run of 400 ns on pll (the IP without its quadrature detector)
after a 7-minute preset, took 37.1 minutes at tt on the ngspice that CI runs. On cinch_quad, which `make
loop-whole` runs, the closed run was estimated at 91 minutes and has not been timed on that ngspice. The lock rows therefore come from the
specification's two runs (doc/design-notes/two-run-loop.md). The settling run has the phase
detector, lock sampler, pump and filter on transistors, with a behavioural ring and divider fitted at that
corner to the band's curve, the IP's frequency at the preset and the IP's divider delay. It runs 400 ns, and
lock means that over its last 32 reference cycles the fb-to-ref time spreads by at most 2 ps and every cycle
holds exactly N ring cycles. Ten reference cycles of cinch_quad, the whole IP with its idle quadrature
detector, from the same preset and step, must then hold exactly N clk0 cycles in every fb cycle and correct
the 60 ps error with the right sign. loop.locked is 1 when both runs pass. `make loop-whole` runs the whole
loop on transistors for 400 ns instead and plots its lock transient.

The loop and power benches' decks run at a maximum step of 2 ps at every corner. On ff models they had
stopped at 2 ps, because an inverter output in the bench's deck that drove nothing stops ngspice's trap step
at ff and -40 C; every such net now carries a wire or pin load, and the whole IP's deck at ff_cold still
stops at 3 ps and above, so the plan's 4 ps step is out of reach there (the time-step design note). The
supply bench and the model bench's noise runs of the ring still take 1.5 ps on ff models. The whole IP's twenty cycles
run as a second ngspice process beside the settling run, and the model's block runs as a third, so the loop
bench uses three cores for most of its time. Every deck runs on its cells with each group of parallel devices
(the same nodes, model and length) merged into one device of the group's summed fins, which BSIM-CMG scales
exactly: the ring and its bias go from 9249 instances to 120 devices and the pump from 383 to 35. With mismatch
the merged device draws 15 mV / sqrt(N) for a group of N instances (the design note on matching by instance
count). Decks with device probes or noise analyses keep every device (the design note on time steps).

## Run times

CI runs the ngspice on PATH. The minutes below are from `.ci/run` on a clean clone of 1473903 (77.4 minutes,
645 tests passed, exit 0, SIGNOFF OPEN with the figures of c84d160), where `make flow` runs first on 8 cores and
`signoff run` then runs up to eight bench runs at once, with nothing else running. Each figure is the time from a
bench's start to its end, read from its run folder. This run was the slowest so far. The same tree, with only
documents and time-outs changed, ran in 58.4 minutes on aa5fb8a, 69.2 on eb3f14f and 64.8 on 08fe630, with the
same figures each time, and a bench took up to about 40 % longer in one of these runs than in another. Each
bench's time-out in signoff/cinch_quad.toml is 2.5 times its longest corner in this run, rounded up to a whole
minute, except the ring's, which is 2.5 times its 7.5 minutes at ff_cold in the run of eb3f14f. Each time-out is
also 2.5 times or more the longest corner in the clean-clone runs of 5099bd9, c84d160, d720068, aa5fb8a, eb3f14f
and 08fe630. The flow bench's time-out is set from `make flow` (3.9 minutes at most), because the bench runs the
flow itself when its result is older than the RTL or the flow's files.

| Bench | tt | ss_hot | ff_cold | time-out |
|---|---|---|---|---|
| ring | 5.5 min | 6.2 min | 7.3 min | 19 min |
| supply | 15.6 min | 10.9 min | 17.7 min | 45 min |
| quadrature | 9.6 min | 8.7 min | 11.2 min | 28 min |
| power | 19.2 min | | | 49 min |
| loop | 25.8 min | 24.1 min | 27.7 min | 70 min |
| model | 17.5 min | 17.4 min | 19.5 min | 49 min |
| trims | 13.3 min | 11.5 min | 15.6 min | 39 min |
| detector | 15.5 min | 15.0 min | 20.7 min | 52 min |
| ring_seeds | 6.8 min | 6.6 min | 6.6 min | 18 min |
| loop_seeds | 18.5 min | 16.1 min | 21.2 min | 54 min |
| model_kat, logic | 0.0 min, 0.3 min | | | 1 min, 1 min |
| flow (reading the result of `make flow`) | 0.0 min | | | 10 min |

| Step of `.ci/run` | Minutes |
|---|---|
| `make flow` (the logic through the stock flow and its tt power, 8 cores) | 3.9 |
| `make test` | 1.8 |
| `signoff run`, spec | 62.9 |
| `signoff run`, faults (all four together, after the spec) | 8.4 |
| whole `.ci/run` (setup, netlists, flow, tests and `signoff run`) | 77.4 |

| Planted fault | What it runs | Minutes |
|---|---|---|
| pump_resistor_unit | `make netlists`, then the pump's held current at tt | 0.0 |
| ring_starve_count | `make netlists`, then the ring check at tt | 0.2 |
| band_search_inverted | the logic bench | 0.4 |
| route_iterations | `make flow-clean flow`, then the flow bench | 8.4 |

The run is 32 minutes over CI's 45-minute aim, and over the 45.4 minutes of 20a656a, the last run before the
trims and detector (pending ci_time). The spec's bench runs add up to 412 minutes. Even packed perfectly, eight at
a time, they need 52 minutes. The loop, loop_seeds, model and detector benches take the most, 77, 56, 54 and 51 of
those minutes, and the trims and detector benches together 92. The detector bench runs ff at 1 ps, because its
decks stop at 1.5 ps there (the design note on time steps). The loop bench takes 24 to 28 minutes a corner with
trap. In the failed run of d3741dd it took 42.9 minutes at ff_cold, with gear at 1 ps.

The run of b453465 took 75.8 minutes. Since then the locked rows start the loop bench first, every mismatch deck
and noise analysis runs on merged groups (the design note on matching by instance count), and the seed benches,
which kept every device and took about 30 % of the bench time, now take 5 to 13 minutes a corner. The loop bench
ran 14.7 to 16.1 minutes a corner against 45 to 47 in that run, where it started 22 to 25 minutes in beside 10 to
15 other ngspice runs. A first clean-clone run of ed1a05e took 36.5 minutes, and its model bench gave no jitter figure,
because the ring benches' load no longer matched the IP's (mended in c60c7d7). The whole IP's decks still run at a 2 ps
step, because at 5 ps the twenty cycles' undershoot moves by 18 % and ff_cold holds only 3 ps (the design note
on time steps).

## Design review

doc/design_review.rst carries the findings of the plan's review and how each is covered.
