# Model bench

The model bench measures, at its corner, every block figure that the loop model needs, writes them to plant.json, and runs the model for every channel and every band that the band search can leave for it. The same measurement functions serve the ring testbench and `make blocks`.

| Figure | How it is measured |
|---|---|
| Band curves | Settled ring frequency of every band at 0.20, 0.325 and 0.45 V, one run a point (see the note on the ring testbench's time step) |
| Icp | Mean of the up and down currents of the pump into a held vctrl of 0.325 V, for every band code |
| treset | Mean width of the up and dn pulses of the PFD at zero phase error, over three reference cycles |
| tdiv | Delay from the divider's clock edge to fb at N = 12 and 4 GHz, over two counted cycles |
| R, C1, C2 | Read from the lpf cell's netlist and scaled by the corner's rscale and cscale |

## Band choice

The sequencer counts fb against 32 reference cycles at each step of its binary search, so one count, about 3 % of the target, is the resolution of each comparison. The neighbour check counts 64 cycles for each band, and the difference of two counts carries up to two counts of error, so it resolves the same. The bench follows both outcomes of every comparison that lies within that resolution, and takes each channel's worst bandwidth and margin over every band it can end in. The bands at mid-window are 2 to 5 % apart, so a channel can end in up to four bands. For example, N = 12 (3.0 GHz) at tt can end in bands 10 to 13, locked between 0.303 and 0.342 V.

## Local Kvco

For each channel and band the bench solves the locked vctrl on the band's three points, then runs two more settled points 25 mV apart around it. Their slope is the local Kvco, and one step along it refines the locked vctrl. The two points join the plant's curve for that band. The extra runs are needed because the curves have a knee. At tt, band 2 rises at 4.9 GHz/V from 0.20 to 0.32 V and at 7.6 to 7.9 GHz/V around 0.33 V, where a parabola through the three points gives about 6.9 GHz/V.

## Icp as the loop sees it

The loop model charges the filter with Icp times the phase error each reference cycle. The held currents of
the pump (Icp in the table below) are measured with both switches held on, and in a closed loop the pump
delivers about 5 % more charge per picosecond of error than that. `blocks.pump_charge_gain` runs the PFD,
lock sampler and pump together on transistors into a held vctrl, steps fb minus ref through 0, +-20, +-40,
+-60 and +-30 ps one cycle at a time after six settling cycles, integrates the current into vctrl over each
cycle and fits a line. Its slope is the charge gain and its value at zero error is the pump's offset charge,
which sets the static phase offset. The fit must stay within 3 % of the largest charge at every point, so a
pump that bends over the loop's range of errors fails the run. The held source reaches vctrl through 10 Ohm onto 10 pF, because straight on the pump's output trap's ringing on its current drifted the charge integral at ff_cold (the design note on the pump, Failures on the way).

The bench measures the charge gain once, at the top channel's band and locked vctrl, and scales every
channel's held Icp by its ratio to the held Icp there. At tt (band 2, 0.329 V, the clean-clone CI run of 4c1ef5e, schematic) the charge gain is 83.5 uA
against 79.7 uA held, a ratio of 1.047, and the offset charge is 0.137 fC, a static offset of -1.64 ps. The
ideal-pulse figure of the pump's own note (109.0 against 103.9 uA at code 7) is the same 5 %. The model's bandwidths move up by the same ratio at every channel.

## The ring's control lag

The replica bias stands between vctrl and the ring, so the ring's frequency trails a step of vctrl by about a
nanosecond. `blocks.ring_lag` runs the ring bench's deck for 10 ns, reads the settled frequency over 5 ns,
steps vctrl by 20 mV (down in the window's upper half), waits 10 ns and reads it again over 5 ns; both windows
must have settled, and the step must move the ring by more than 0.2 %. A line through the edge count in each
window gives the two frequencies, and the cycles the ring falls behind a ring that stepped at once, over the
change of frequency, is the step response's first moment. Below the bias's own bandwidth that lag acts on the
loop as a delay, so the model adds it to the PFD's reset width and the divider's delay (LoopParameters.tlag).
The cycle-by-cycle acquisition behind the lock time does not carry it.

The model bench measures the lag at the lowest and the highest locked vctrl of its channels, at the band of
the ring's noise point, and each channel's loop takes it at its locked vctrl, linearly between those points.
The lag is the bias's and follows vctrl, not the band: at tt and 0.325 V it is 0.703 ns in band 0 and 0.707 ns
in band 7 (5 mV steps, runs by hand on 3aa602a). The loop bench measures it at its preset, and the loop seed
bench takes the nominal part's at band 7 and 0.25, 0.325 and 0.40 V for every seed, whose own lags were not
measured. The window's ends are left out: at 0.20 V and the ss_cold crossing Kvco falls to 0.54 GHz/V, and a
10 mV step there moved the ring by only 0.195 %, so the model bench stopped on it in its first run.

`blocks.ring_lag` by hand on the schematic (f9e8e42 with the 20 mV step, and the 10 mV step of f9e8e42 where
marked):

| Corner | Band | vctrl | Lag | Kvco of the step |
|---|---|---|---|---|
| tt | 1 | 0.303 V | 0.725 ns | 7.45 GHz/V |
| tt | 1 | 0.346 V | 0.709 ns | 8.00 GHz/V |
| tt | 1 | 0.20, 0.325, 0.45 V (10 mV) | 0.823, 0.709, 0.622 ns | |
| ss_hot | 7 | 0.20, 0.45 V (10 mV) | 1.158, 0.957 ns | 1.82, 3.99 GHz/V |
| ff_cold | 0 | 0.20, 0.45 V (10 mV) | 0.582, 0.397 ns | 1.20, 11.33 GHz/V |
| ss_cold crossing | 0 | 0.413 V | 0.852 ns (0.845 ns with 10 mV) | 9.32 GHz/V |

The tt figures at 10 mV are the model bench's own (`signoff sim signoff/cinch_quad.toml model --corner tt`
on f9e8e42). With the lag at tt the model's least margin went from 63.5 to 61.8 deg and the crossover from
9.51 to 11.86 MHz to 9.41 to 11.76 MHz; the jitter moved from 2.919 to 2.954 ps and the lock time from 4.356 to
4.324 us (the earlier figures are from the clean-clone CI run of 8b0f953, whose ring also had the common-mode
kicker, 0.07 to 0.18 % slower).

It was found at the ss_cold crossing, where the transistor loop overshot the model by 27.33 %. The whole IP on
transistors corrected less than the model in its first cycle (8.8 against 11.0 ps) and more after, as a loop
with more delay does, while the settling run with its behavioural ring, which follows vctrl at once, agreed
with the model. With the lag (0.845 ns, 10 mV step) the loop bench's model overshoots 7.36 ps against the
transistors' 9.25 ps, a peak error of 20.45 %, still over the 20 % limit, and the rise error fell from 7.39 to
4.36 %. At tt the peak error fell from 13.58 to 10.39 % and the rise error rose from 6.13 to 7.75 %. Both are
`signoff sim ... loop --corner C` on f9e8e42. What makes up the rest at ss_cold was not found. A fit of an
extra delay and a Kvco scale to the whole IP's 21 cycles there (by hand) wanted 1.25 to 1.5 ns and 1.00 to
1.025 of the preset's Kvco, more delay than the lag measured; the ring deck's Kvco over the lag's step,
9.35 GHz/V, is 1.2 % over the preset's 9.24 GHz/V.

## Jitter at every channel

The bench measures the ring's phase noise once, at the top channel's band and locked vctrl (of the bands the
search may leave there, the one locked nearest mid-window), with `noise.ring_phase_noise`, and the pump's
current noise with `noise.pump_current_noise` at every band and locked vctrl that a channel may end in. Every
channel's loop then integrates these through `model.jitter`, and the worst channel gives model.jitter_rms_ps.
Other channels take the ring's spectrum scaled by the square of their carrier over the measured one, which
holds the ring's fractional frequency noise. The ring's noise is almost all from its bias lines (see the note
on the replica bias noise), which move the frequency in proportion to the starve current and so to the
frequency itself. The shares of the worst channel (ring, pump and resistor) are printed, and `make
phase-noise-plot` runs the bench at tt and draws the worst channel's phase noise by source in
doc/plots/phase_noise_tt.png.

From the clean-clone CI run of 4c1ef5e (model bench at each corner, schematic), with the replica bias at its
first current, where the jitter missed its 4 ps limit at every corner:

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| ring noise point: band, vctrl, frequency | 2, 0.329 V, 3.998 GHz | 7, 0.324 V, 3.999 GHz | 0, 0.362 V, 3.999 GHz |
| ring L(1 MHz): total, bias lines, ring devices alone | -62.3, -62.3, -90.3 dBc/Hz | -64.0, -64.0, -91.8 dBc/Hz | -62.6, -62.6, -89.7 dBc/Hz |
| ring figure of merit at 1 MHz | -131.4 dBc/Hz | -133.2 dBc/Hz | -131.1 dBc/Hz |
| charge gain over held Icp, offset charge | 1.047, 0.137 fC | 1.045, 0.200 fC | 1.059, 0.098 fC |
| jitter, worst channel | 18.85 ps (N = 16, band 1) | 15.21 ps (N = 16, band 7) | 17.35 ps (N = 14, band 0) |
| shares of ring, pump and resistor | 99.87, 0.01, 0.11 % | 99.87, 0.02, 0.11 % | 99.83, 0.02, 0.15 % |
| bench minutes | 13.4 | 12.2 | 14.4 |

With every branch of the bias at 32 times that current (see the design note on the replica bias noise),
`signoff sim signoff/cinch_quad.toml model --corner CORNER` on the schematic gave the table below. The
present design's jitter, with the reference amplifier and R7 in the bias, is in the README (2.981, 2.654 and
2.603 ps in the clean-clone CI run of b071d3a).

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| ring noise point: band, vctrl, frequency | 2, 0.329 V, 3.998 GHz | 7, 0.324 V, 4.000 GHz | 0, 0.362 V, 3.999 GHz |
| ring L(1 MHz): total, bias lines, ring devices alone | -77.2, -77.4, -90.4 dBc/Hz | -79.1, -79.3, -91.8 dBc/Hz | -77.5, -77.7, -89.8 dBc/Hz |
| ring figure of merit at 1 MHz | -142.6 dBc/Hz | -144.4 dBc/Hz | -142.4 dBc/Hz |
| jitter, worst channel | 3.456 ps (N = 16, band 1) | 2.740 ps (N = 16, band 7) | 3.217 ps (N = 14, band 0) |
| shares of ring, pump and resistor | 96.2, 0.4, 3.4 % | 96.0, 0.6, 3.4 % | 95.1, 0.4, 4.5 % |
| bench minutes | 13.6 | 12.2 | 14.3 |

The ASAP7 model cards carry no noise parameters, so every noise figure rests on the BSIM-CMG defaults
(thermal and flicker). A jitter run that fails prints no jitter figure and a note, and the bench's other
figures stand.

## Results

The figures below are from the schematic, measured by the model bench through `signoff sim` at each corner. The loop model's bandwidth and margin are not in these tables, because the model was not part of these runs. The ss_hot run started its ring runs by the earlier kick from the plain operating point (see the note on the ring testbench's start), and the tt and ff_cold runs by the present start.

| N | tt: bands | locked vctrl | local Kvco | Icp |
|---|---|---|---|---|
| 12 | 10, 11, 12, 13 | 0.303, 0.316, 0.330, 0.342 V | 5.50, 5.73, 5.86, 5.92 GHz/V | 118, 123, 128, 133 uA |
| 13 | 7, 8, 9, 10 | 0.301, 0.317, 0.331, 0.345 V | 5.92, 6.22, 6.36, 6.43 GHz/V | 104, 109, 114, 118 uA |
| 14 | 5, 6, 7, 8 | 0.310, 0.326, 0.340, 0.355 V | 6.57, 6.80, 6.93, 6.91 GHz/V | 94, 99, 104, 109 uA |
| 15 | 3, 4, 5 | 0.313, 0.330, 0.346 V | 7.08, 7.32, 7.41 GHz/V | 85, 89, 94 uA |
| 16 | 1, 2 | 0.311, 0.329 V | 7.51, 7.80 GHz/V | 75, 80 uA |

| N | ss_hot: bands | locked vctrl | local Kvco | Icp |
|---|---|---|---|---|
| 12 | 15 | 0.283 V | 3.31 GHz/V | 139 uA |
| 13 | 12, 13, 14, 15 | 0.282, 0.306, 0.329, 0.350 V | 3.58, 3.84, 3.96, 3.98 GHz/V | 126, 130, 135, 139 uA |
| 14 | 10, 11, 12, 13 | 0.295, 0.319, 0.344, 0.367 V | 4.02, 4.23, 4.30, 4.24 GHz/V | 117, 121, 126, 130 uA |
| 15 | 8, 9, 10 | 0.300, 0.326, 0.352 V | 4.37, 4.56, 4.59 GHz/V | 108, 112, 117 uA |
| 16 | 7 | 0.324 V | 4.85 GHz/V | 103 uA |

| N | ff_cold: bands | locked vctrl | local Kvco | Icp |
|---|---|---|---|---|
| 12 | 6, 7, 8, 9 | 0.312, 0.321, 0.330, 0.338 V | 7.79, 8.00, 8.12, 8.17 GHz/V | 100, 105, 110, 114 uA |
| 13 | 2, 3, 4, 5, 6 | 0.304, 0.314, 0.324, 0.333, 0.342 V | 8.13, 8.47, 8.68, 8.80, 8.86 GHz/V | 80, 85, 90, 95, 100 uA |
| 14 | 0, 1, 2, 3 | 0.312, 0.322, 0.333, 0.342 V | 9.02, 9.29, 9.51, 9.52 GHz/V | 70, 75, 80, 85 uA |
| 15 | 0 | 0.338 V | 10.16 GHz/V | 70 uA |
| 16 | 0 | 0.362 V | 10.68 GHz/V | 70 uA |

| Corner | treset | tdiv | R | C1 | C2 | Icp, code 0 to 15 |
|---|---|---|---|---|---|---|
| tt | 39.1 ps | 37.6 ps | 1600 Ohm | 40.0 pF | 2.00 pF | 69.9 to 142.2 uA |
| ss_hot | 47.0 ps | 53.8 ps | 1840 Ohm | 46.0 pF | 2.30 pF | 69.6 to 139.3 uA |
| ff_cold | 33.3 ps | 27.5 ps | 1360 Ohm | 34.0 pF | 1.70 pF | 70.2 to 143.6 uA |

The local Kvco runs from 3.3 GHz/V (ss_hot, N = 12) to 10.7 GHz/V (ff_cold, N = 16), against the 4.4 to 6.9 GHz/V that the filter was sized for, which came from the unsettled ring testbench. At ff_cold the channels of N = 15 and 16 lie above every band's mid-window frequency, so the search ends in band 0 and the loop locks at 0.34 and 0.36 V.
