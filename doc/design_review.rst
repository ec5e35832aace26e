Design review of the plan
=========================

The plan was reviewed before any design work by reviewers who had only the requirements and the plan. They
worked concrete cases through it by reading and arithmetic, without simulation, and reported only faults they
could show with a failing case. The plan was then fixed. A second reading of the plan later added four more
cases (R1 to R4 below), each of which was then checked by the shortest simulation that shows it, or put on the
pending list where its part is not built yet. Reviews of the landed design added R5 to R10, and the review of
the third landing (f312fa0, with a clean-clone CI run and runs of the ring and pump under mismatch) added R11
to R20. The review after the loop under mismatch (57a67b3) added R21 to R28, of which R21, R23, R24, R26 and
R27 are carried here with their cover, and the review after the ring's mode work (b453465) added R29 to R32. A row
whose fix is not built says open.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 1
     - Swapping the comparator inputs on alternate decisions does not cancel its offset. The input pair alone
       has about 21 mV sigma against 7.4 mV a degree from XOR minus XNOR at 0.665 V, so the search can stop
       anywhere inside 2.9 degrees.
     - blocks quadrature_after_trim
     - A 5-bit comparator offset trim, nulled first with the inputs shorted. Each phase search then runs once
       direct and once swapped and keeps the mean code.
     - qdet cell (offset trim built), and the logic cases with a 3-sigma comparator offset either way (make
       logic). The quadrature bench's calibration part is open.
   * - 2
     - The last spacing collects the residuals of the other three when each phase is trimmed against the one
       before it (3 x 0.93, 2.8 degrees).
     - blocks quadrature_after_trim
     - clk90 and clk270 are trimmed against clk0, and clk180 is centred between the (90, 180) and (180, 270)
       pairs.
     - qdet's pair-to-pair mode (see R4). The quadrature bench prints all four spacings before trim. Its
       calibration part, which judges them after trim, is pending.
   * - 3
     - Ring mismatch can exceed the trim range (4.1 degrees sigma against 3.8 degrees of range at 3 GHz).
     - blocks quadrature_after_trim
     - Matching devices are at least four repeated instances. The trims are sized from a 50-seed spread of
       ring and buffers, to cover 4 sigma at 3 GHz in steps of 0.25 ps or less.
     - Repeated starve devices in ring_stage and replica_bias. The 50-seed make target is pending.
   * - 4
     - The band search can end on a band that cannot reach the channel, because a 32-cycle count resolves
       3.1 % where codes 3 and 4 are 5.9 % apart near 4 GHz.
     - blocks lock_time
     - The chosen code and its neighbour are counted over 64 cycles and the nearer is kept. Each band spans at
       least 5 % either side of its middle. No lock within 2 us steps the band once, then search failed is
       reported.
     - Band span and overlap on the ring bench (band_overlap row), the logic cases band_edge and
       retry_next_band, and the model bench's lock time of every channel (lock_time row, 4.372, 4.396 and
       4.340 us in the clean-clone CI run of b071d3a).
   * - 5
     - The lock detector passes a loop that slips a cycle every 320 ns, because four 32-cycle windows agreeing
       within one count pass any error below 3.1 %.
     - blocks lock_time
     - Lock is qualified on phase by the lock_sampler cell (64 cycles with no PFD pulse over 250 ps). Every
       accepted write of N restarts the sequence.
     - lock_sampler cell, and the logic case frequency_error_3pct (no lock and search failed at a 3 %
       frequency error, make logic).
   * - 6
     - loop.locked had no definition, and the loop bench overran 30 minutes.
     - blocks lock_typical, lock_corners
     - loop.locked is defined on the last 32 reference cycles. The bench runs 300 ns from a 60 ps error. The
       two-run method stands in where a corner's run would exceed 30 minutes.
     - loop bench and its lock measurement tests. Run times are in the README.
   * - 7
     - The agreement rows measured the preset's frequency error, which adds about 12 ps near the response
       peak against an 18 ps overshoot.
     - blocks agreement_peak
     - The model starts from the run's own phase error and frequency offset, and both errors are relative to
       the transistor value.
     - The loop bench compares the whole IP's phase-step response with the model's, started from the run's
       own error and offset (agreement_rise and agreement_peak rows, met at every corner in the clean-clone
       CI run of b071d3a).
   * - 8
     - Bench times assumed 50 steps a cycle, where ASAP7 holds the step near 1 ps while a ring node switches.
     - blocks the range rows at the likely device count
     - Every bench is planned from its device count at 1 ps steps, and measured minutes replace the
       estimates.
     - README table of measured run times.
   * - 9
     - The quadrature bench was three to five times over its time.
     - blocks quadrature_after_trim
     - The averager is preset by .ic, trims are characterised together, CI runs 4 seeds at each of 3.0 and
       4.0 GHz, and 50 seeds are a make target.
     - The quadrature bench's before-trim part runs 4 seeds at each of 3.0 and 4.0 GHz in CI (8.4 minutes at
       tt in the clean-clone CI run of 2a1d81f). Its calibration part and the 50-seed target are open.
   * - 10
     - CI missed its aim once fault reruns were counted.
     - blocks CI
     - Faults aim at the model, ring or power bench, and CI is planned from measured bench times.
     - .ci/run time in the README. The faults are pending.
   * - R1
     - The replica bias holds the starve current and not the delay, so with vctrl fixed from vss the
       frequency would go as 1/vdd and the normalised supply sensitivity would be near -1, about 22 ps of
       added TIE against 6 ps.
     - blocks supply_tie (claimed)
     - The mechanism does not hold on the ring. In a strongly starved stage the next stage switches a
       threshold away from the rail its input edge starts from, so the swing does not enter the period.
       Measured on the ring with the bias held, the static sensitivity is positive and small, and it falls as
       the stage is starved harder. The ring was sized for that (switches four times a starve group, small
       starve groups, ratio 8 in the reference). At tt the in-phase sensitivity is within 0.03 of zero over
       the window. In the sign-off run of the first landing the supply bench added 1.09, 4.90 and 2.99 ps of
       TIE at tt, ss_hot and ff_cold, so supply_tie is met. The reference's drift of vnb with vdd did not
       track the ring's own term over corners, so the reference's two drains are now held equal by a small
       amplifier and R7 from vdd into the master sets the ring's term against a share that does not move with
       temperature. The clean-clone CI run of b071d3a gives 1.774, 1.195 and 1.459 ps, so the 4 ps stretch
       goal is met at every corner too.
     - supply bench at every corner (supply_tie row), ring-supply-rejection design note
   * - R2
     - The XOR detector cannot see a rising-edge error caused by a duty-cycle difference between two clocks
       (a 1 % duty difference leaves 1.8 degrees after calibration), and the budget has no duty term.
     - blocks quadrature_after_trim
     - Each quadrature buffer has a 3-bit duty trim (about +-2 % of a 4 GHz period at tt). The calibration
       must null each clock's duty first, against its complement, and the remaining duty difference and the
       extra searches go into the quadrature and lock-time budgets.
     - qbuf cell and its characterisation script. The duty search and budget come with the calibration
       logic and the quadrature bench, which are pending.
   * - R3
     - The model takes one Kvco for each band, but the control curve bends over the window, so a channel
       locked near one end of its band can cross over well outside the mean-Kvco figure (4.6 MHz where 7 MHz
       is reported).
     - blocks bandwidth_low, bandwidth_high, phase_margin
     - The model must take each channel's bandwidth and margin from the local slope at its locked vctrl, and
       the worst over every vctrl the search can leave. On this ring the slope within one band runs from about
       4 to 8 GHz/V at tt, so the case matters more than the plan assumed.
     - The model bench takes each channel's local Kvco from two settled points 25 mV apart at its locked
       vctrl, and the worst bandwidth and margin over every band the search can leave (bandwidth_low,
       bandwidth_high and phase_margin rows). The search there is taken at 0.325 V, see R13.
   * - R4
     - The detector gives the XOR and XNOR of one selected pair only, so it cannot compare the (90, 180)
       pair with the (180, 270) pair, and a residual e leaves the last spacing at 90 - 3e.
     - blocks quadrature_after_trim
     - qdet has a pair-to-pair mode (sel1 sel0 = 10) that puts XOR(90, 180) on one averager and XOR(180, 270)
       on the other. Its gain and decision sign were characterised on transistors at tt, ss_hot and ff_cold
       (about 8 mV a degree, right sign at +-2 degrees).
     - qdet characterisation script. The quadrature bench that uses the mode is pending.
   * - R5
     - The ring bench read its 0.325 V and 0.45 V points 0.5 ns after each vctrl step, before the replica
       bias had settled. At tt band 2 read 4.874 GHz at 0.45 V against 5.017 GHz settled, and its slope
       6.18 against 6.75 GHz/V.
     - blocks range_low, range_high, band_overlap and the filter's sizing
     - Every point is its own run from an operating point, read once settled, and the bench fails when a
       window's two halves differ by more than 0.05 % in period. The model bench takes the settled local
       Kvco at each channel's locked vctrl (3.3 to 10.7 GHz/V over the corners).
     - ring bench at every corner (signoff sim, schematic), ring-bench-settling and ring-bench-step notes
   * - R6
     - The replica OTA's tail sits out of saturation, 74 mV at tt and 30 mV at the slow-cold crossing, where
       its current falls from about 22 to 9.5 uA.
     - slows the replica loop at the crossing
     - slvt input pair of 4 x nfin=8, tail of 4 x nfin=3 and mirror of 4 x nfin=2: the tail carries 197, 197
       and 210 mV at tt, ss_hot and ff_cold and 123 mV at the crossing. The ring's range is unchanged and
       ss_hot supply TIE rose from 4.91 to 5.16 ps, within its 6 ps. The step collapse at ff_cold at 2 ps
       is not removed by it.
     - bias characterisation script (make bias), replica-ota-headroom design note
   * - R7
     - The lock rows run on pll, the IP without its quadrature detector.
     - lock_typical and lock_corners are judged on less than the whole IP
     - A whole closed run on cinch_quad was estimated at 91 minutes at tt (the first landing's loop bench,
       whose closed run was on pll, took 37.1 minutes with its preset), so the lock rows take the
       specification's two runs. The settling run has the detector, sampler, pump and filter on transistors
       with a behavioural ring and divider fitted at the corner, and ten reference cycles of cinch_quad from
       the same preset and step must show the right count and a correction of the right sign. The first
       correction check compared vctrl at the end with its start, which a phase step returns to, and so
       misjudged ss_hot. The check now follows the phase error.
     - loop bench at every corner, two-run-loop design note
   * - R8
     - Eight statements in README, pending and notes were not true of the code.
     - misleads the reader
     - Mended: the pump note's filter values, R1's supply figures, README's Kvco range and time-step
       statement, the pending reasons of lock_corners and hold_switch, vco.md's and replica-ota-polarity.md's
       figures.
     - reading the files against the cells and runs
   * - R9
     - CI passes or fails with the machine's speed (75.6 minutes and two time-outs on a slower machine).
     - blocks every met row that gives no value
     - The ring bench moved to 2.5 ps with settled points, the supply bench from 1 ps to 2 ps (1.5 ps on
       ff models), and the loop bench takes the two-run method in place of 400 ns of the whole loop. The
       loop and power decks start with the supply and the replica bias at its operating point, so the
       open-loop window starts at 6 ns instead of 14, and every deck net that drives nothing carries a
       load, which lets ff decks run at 2 ps (an inverter output with nothing on it had stopped trap at
       ff, -40 C). The whole IP's twenty cycles run beside the settling run. The whole IP's deck at
       ff_cold still stops at 3 ps, so the plan's 4 ps step is out of reach there. The clean-clone run of
       36ad9f6 took 32.0 minutes, and the loop bench 18.5 to 19.8 minutes a corner, inside the 45 and 20
       aimed at, and every bench's time-out is at least 2.5 times its longest corner there (README, run
       times).
     - .ci/run on a clean clone of 36ad9f6, README's table of minutes, the design notes on time steps and on
       starting the closed loop
   * - R10
     - At the crossings of the corner ranges the tuning range misses 3.0 to 4.0 GHz: the slowest band starts
       at 4.046 GHz at ff_hot_low and 4.064 GHz at ss_hot_fast_rc, and the fastest band ends at 3.859 GHz at
       ff_cold_slow_rc. The ring's frequency goes roughly as 1/(RC) of the passives, which the locked corners
       never pair against the silicon's own shift.
     - blocks lock at three crossings
     - Open. The passives' spread must come out of the ring's frequency (current from iref instead of an
       on-chip resistor, band capacitors from devices) or the bands must span past it. The benches' windows
       must also hold a set number of cycles, since below about 2 GHz they stop with too few edges. The
       windows now stretch with the period. The rerun on 931a3cf gives 3.716 and 3.904 GHz for the slowest
       band at ff_hot_low and ss_hot_fast_rc and 3.945 GHz for the fastest at ff_cold_slow_rc, so the range
       still misses, and the ring did not start in order at ss_cold.
     - make crossings, runs of 3967121 and 931a3cf (design note on the corners' crossings); pending crossings_range_low,
       crossings_range_high and crossings
   * - R11
     - Mismatch moves the ring's frequency at a band and vctrl by about 12 % one sigma, so some parts cannot
       reach 4.0 GHz inside the control window. Band 0 at 0.45 V gives 5.235 GHz nominal at tt and 3.889
       GHz at seed 1, and at ff_cold seeds 1 and 4 give 3.280 and 3.966 GHz against 5.037 GHz. At ss_hot
       seed 5 gives 2.986 GHz for 3.0.
     - blocks range_low and range_high for a mismatched part, and lock on its channel
     - Open. The ring seed bench confirms it: 8.7 to 17 % one sigma over 8 seeds, and seeds 1 and 8 miss
       4.0 GHz at tt. Three attempts are recorded in the design note on the ring under mismatch. The first
       two reached 3.1 to 6.3 % with 732 transistors in the ring and 3.8 times the deck time. The third
       (starve sources shared by the stages, commit bf83dbf) reached 3.5 to 5.1 % at 1.29 times the deck
       time, but its supply TIE at tt is 11.6 ps against 6. None was taken into the IP.
     - ring_seeds and loop_seeds (seed_range_low, seed_range_high, seed_channels, pending).
   * - R12
     - The pump's current spreads 20 to 26 % one sigma under mismatch (0.72 to 1.34 of nominal at tt, 0.66
       to 1.45 at ff_cold, 12 seeds, code 7, 0.325 V). At ff_cold and N = 12, 5 of 12 seeds put the
       crossover above 20 MHz.
     - blocks bandwidth_low, bandwidth_high and phase_margin for a mismatched part
     - The iref diode and every sink group are built from small repeated devices, each group on its own
       resistor with about 100 mV across it, and the servo's pair and mirrors are repeated and degenerated.
       Icp spreads 2.2 to 3.4 % one sigma over 16 seeds at every code, vctrl and corner (the design note on
       the charge pump).
     - loop_seeds: seed_bandwidth_low, seed_bandwidth_high, seed_phase_margin, and the pump's spread as a
       stretch row; cp_char.py --seeds.
   * - R13
     - The benches and the model search bands at 0.325 V, but the hold switch holds vctrl at 0.46 vdd (0.302
       V at ss_hot, 0.345 V at ff_cold), so the model can miss bands that the search leaves in 8 of the 15
       channel cases at those corners.
     - bandwidth, margin and lock time judged on other bands than the search leaves
     - Every band search counts at the held value, read from an operating point of the hold switch in the
       same bench (0.3250, 0.3024 and 0.3450 V at tt, ss_hot and ff_cold), and the model's bands are run
       through that point. A held value that tracks 0.325 V would need a reference the IP does not have.
     - tests/test_held_vctrl.py, the ring_preset and seed retune tests; held_vctrl_v printed by the model,
       supply and loop seed benches.
   * - R14
     - Hold is high in reset, IDLE and FAILED, and the IP has no power-down, so the hold switch's divider
       draws 3.9 to 6.8 mA for as long as the IP is disabled or has failed, more than the locked IP's 4.85
       mW, and the pump runs against it.
     - power of a disabled or failed IP
     - Hold is high only from the bias wait to the release and for a retry's preset, and it clears the PFD
       through a new clear input, so the pump is idle. The logic drives power_down in reset, IDLE and
       FAILED, and the ring, its replica bias, the pump and the hold switch take it as pd. Powered down
       they draw 1.07 uA at tt, 27.8 uA at ss_hot and 67 nA at ff_cold together (make powerdown,
       schematic). The ring's second pd leaves no node tied through off switches alone; the first was
       reverted after a false operating point at ff_cold in CI.
     - Logic cases for hold and power_down through bring-up, failure and retry (make logic, 21 cases), the
       PFD script's clear check, make hold, make powerdown, benches/blocks/ring_release.py; the model
       bench at ff_cold in CI.
   * - R15
     - The lock time's calibration share rests on fixed typical figures, because the model bench's plant has
       no quadrature keys. With the measured 19 to 35 degree errors before trim the calibration would end in
       failed and ready would never rise.
     - lock_time rests on assumed calibration inputs
     - The model bench prints lock_time_assumed_inputs, the number of the plant's calibration inputs it takes
       from the logic bench's typical figures, and names them on stderr. The README says beside the lock_time
       row what the figure assumes.
     - Stated, not measured. The calibration's inputs are not yet measured at each corner.
   * - R16
     - The ring has a second stable state. At ff_cold, band 6, 0.322 V, the operating point has even nodes at
       0.487 V and odd at 0.180 V, and a 0.3 fC kick dies away.
     - start-up of the ring at some band, vctrl and corner
     - benches/blocks/ring_escape.py (make ring-escape) starts the ring in both latched states at bands 0, 6
       and 15 and vctrl 0.20, 0.322 and 0.45 V. On the IP's ring every point at tt, ss_hot and ff_cold stays
       latched (27b0112). A common-mode detector and kicker (ring_kick, commit 8b0f953) freed every point at
       tt, ss_hot and ff_cold at 0.07 to 0.18 % less frequency, but not seed 6 at ff_cold, and without a pd
       input it broke the ring's power-down, so it was taken out again (the design note on the ring's
       latched state). A stronger stage latch (nfin 192 and 256, scratch copies) left seed 6 at ff_cold
       latched as well.
     - Open (pending ring_latched_state).
   * - R17
     - The ring's frequency goes as 1/(R squared C) of the passives, so at the crossings of transistor and
       passive corners the slowest band starts above 4 GHz (4.064 at ss_hot_fast_rc, 4.046 at ff_hot_low)
       and band 0 tops out at 3.859 GHz (ff_cold_slow_rc).
     - blocks lock at three crossings (R10)
     - The band bank (8 fF unit, 4 fins a fF) covers the passives' spread. In the crossings run of b6b20e5
       the range, band overlap, supply TIE, lock and agreement_rise rows are met at all four crossings, and
       the model rows at three. The charge line that had kept the bank out was the charge run's own (the
       design note on the pump). With the ring's control lag in the model, and the loop and model benches run
       again alone at the cold crossings (f9e8e42, 5ec793a), agreement_peak is met at ff_cold_slow_rc (14.72 %)
       and misses at ss_cold (20.45 %), the model bench meets every model row at ss_cold, and the quadrature
       bench gives no figures at ff_cold_slow_rc (the design note on the corners' crossings).
     - Range met at the crossings; the crossings as a whole open (pending crossings).
   * - R18
     - Lock on transistors is never shown settled. The whole IP runs 20 cycles from a 60 ps step and is still
       10 to 15 ps off in its undershoot, loop.locked joins that run's count and sign with the behavioural
       settling run, and the lock plot is of an older design.
     - lock_typical and lock_corners rest on the settling run
     - The loop bench prints each figure under its run's name (settling\_ and cycles\_). `make loop-whole` ran
       the whole IP at tt on transistors for 400 ns on commit cba30aa: settled to within 1 ps after 180 ns,
       final error -0.715 ps, spread 0.057 ps, and doc/plots/lock_transient_tt.png is redrawn from it.
     - Met at tt. The whole IP to settled lock was not run at ss_hot or ff_cold (90 minutes a corner).
   * - R19
     - A truncated simulation output could pass as whole. read_wrdata checked that the file existed and its
       columns, not that the record reached its stop time, and old outputs were not removed before a rerun.
     - any waveform figure of a run that stopped early
     - cinchquad.spice.read_wrdata takes the run's stop time and fails a record that ends more than 0.01 %
       of it short. spice.run removes the run's log, raw file and every file the deck's wrdata or write
       names before it starts ngspice, and reports each run's start and end on stderr.
     - tests/test_spice_outputs.py: a truncated record fails, a whole one passes, an ngspice run stopped
       early by the deck fails its read, and a stale output is gone before the next run.
   * - R20
     - Eleven statements were untrue: the README's supply TIE, the ring's and bias's device counts, the hold
       current's duration, rows 4, 5, 7 and R3 here, R7's minutes against the README's, the pump note's
       spread (ss_hot only), the oscillator note's start-up check at 6 ns against the bench's 7 ns, the
       two-run and model bench notes' tables called this version, and the logic plant's Kvco.
     - misleads the reader
     - Mended: the README's TIE (1.774 ps) and device count (184, from build/netlist), the hold switch note,
       rows 1, 4, 5, 7, 9 and R3, the minutes of R7 and the README (37.1 for the first landing's bench
       on pll, 91 estimated for a closed run on cinch_quad), the two notes' tables named by their run (clean-clone CI of 4c1ef5e), and the logic
       plant at 10.7 to 3.3 GHz/V. The pump note was rewritten with its new design, and the oscillator note's
       run lengths, device count and Kvco are mended.
     - reading the files against build/netlist and the runs, and make logic at d6abcfc (18 cases, 0
       failures)
   * - R21
     - The delay trim covered a quarter to a half of the spacing spread: -4.55 to +4.32 ps at tt, -7.84 to
       +7.41 at ss_hot and -2.58 to +2.47 at ff_cold, measured from ideal edges, where seed 3 at tt and 4 GHz
       needed clk270 to move -12.3 ps.
     - quadrature_after_trim
     - The trims are now RC sections of ideal resistors and capacitors behind the buffer's first inverter,
       whose range moves about 2 times from ff_cold to ss_hot instead of 3.1, and the delay trim has eight
       bits. Both are sized against 4 sigma of the spacing and duty spread of the matched clock path over 50
       seeds, and both are measured in place, from the ring's own edges through the buffers: the delay trim
       reaches 8.81, 8.40 and 7.71 ps against 5.98, 5.38 and 7.05 ps for 4 sigma at tt, ss_hot and ff_cold, with
       a largest step of 0.21 ps at ss_hot, and the duty trim 33.8, 40.5 and 23.1 ps against 14.4, 7.9 and
       22.7 ps (benches/trims.py run by hand on the cell of a4e30f3, schematic). The eighth bit costs 0.22 us of lock time, which the
       measured acquisition leaves (the design note on the logic). Open within the fix: the duty trim's top
       two codes fail at ss_hot and 4 GHz, so its steps there are 4.1 times apart against 2.
     - The trims bench (trim_delay_range and trim_duty_range at each corner, trim_delay_step,
       trim_duty_steps) and make seeds' quadrature half at 50 seeds (the design notes on matching by instance
       count and on the quadrature buffer)
   * - R23
     - A duty difference moved the XOR's null off the rising-edge spacing, 1.8 degrees a percent, and the
       delay trim moved the falling edge against the rising edge by 2.46 ps over its range at ss_hot.
     - quadrature_after_trim
     - Each of the detector's gates is now a latch that a rising edge sets and another rising edge resets, so
       its mean is a rising-edge spacing alone. The phase searches then compare spacings instead of one spacing
       with a quarter period: clk180 against half a period from clk0 first, then clk90 and clk270 each midway
       between their neighbours. With the moved clock at 48 % and 52 % duty the null moved by at most 0.03
       degree against 7.2 for the XOR (qdet_char, ideal edges), and the delay trim's move of the falling edge
       (now up to 6.0 ps at ss_hot) no longer reaches the null. The duty steps of the new trim are equal
       within 1.16 to 1.55 times except at ss_hot and 4 GHz (R21).
     - The detector bench (detector_residual), whose seeds 1 and 2 also run with clk90, clk180 and clk270
       moved 2 degrees and one duty code together, and the logic cases, whose plant scores rising edges
   * - R24
     - The detector's own mismatch sat ahead of the swap: 0.53 and 0.68 degrees one sigma over 8 seeds at tt
       and ss_hot, seed 7 at -1.14 and -1.38 degrees.
     - quadrature_after_trim
     - The swap is now a chop at the gate inputs, so the gates, averagers and comparator keep their offsets
       while the signal inverts, and the mean of the two passes cancels them: per pass the seeds spread 0.92
       degree one sigma at tt, their chopped means 0.35. A third averager section cuts the sampled ripple,
       which the chop does not cancel. The splitters, mux legs and enables ahead of the chop are repeated
       instances. Open: the chopped null is still 0.75 degree at worst at tt (detector bench, three recorded
       attempts on the splitters in the design note on the detector), from the splitters' first stage and a
       systematic -0.3 degree in mode 10 whose cause was not found.
     - The detector bench (detector_residual, pending while it is missed)
   * - R26
     - CI took 65 minutes against the 45 aimed at, and the loop bench most of it. The loop bench ran 39 to 40
       minutes a corner and started 21 minutes in. Its settling run alone took over 20 minutes, because the
       pump grew from 69 to 383 transistors for matching and the run carries it at a 2 ps step over 420 ns.
     - CI time, and a bench that times out on a slower machine
     - Sign-off was seen to start the benches in the order of their rows, and the locked rows fix that order
       up to the loop bench, so only the project's own rows can be ordered: the loop seed rows now stand
       before the ring seed rows. The loop bench's settling run carried the pump with its parallel devices
       merged, and now every deck without mismatch runs on cells merged that way, which BSIM-CMG scales
       exactly: the whole IP's decks take about half their time and the pump's charge runs a fifth. A
       coarser step was tried and stops ngspice within the first nanosecond (the design note on time steps).
       Its cause was then found, nets that carry little more than drain capacitance (a tap buffer alone
       stops at 6 ps at ff_cold), but at 5 ps the twenty cycles' undershoot moves by 18 % and ff_cold
       holds only 3 ps, so the step stays at 2 ps; the run's work is about 510 CPU-minutes.
     - The README's minutes table, from a clean-clone CI run, and pending ci_time while it is over 45 minutes.
   * - R27
     - The mismatched ring does not keep one mode at ff_cold. In the quadrature bench's deck seed 1 beats
       (ph0's periods alternate between about 250 and 340 ps), seed 6 rests in the common-mode latched state
       and seed 7 runs near 9.2 GHz with a small swing, three of eight parts at one point.
     - every figure taken from the ring's edges on such a part
     - Open. Seven recorded attempts are in the design note on the ring's latched state. Switches as
       strong as the latch (nfin 128, and 128 in the replica) take every part tried but one out of the
       common-mode states and modes, but raise the supply TIE from about 1.1 to 5.2 and 5.4 ps at tt and
       ss_hot against the 6 ps row and about double the ring benches' run time, so that stage is not in
       the IP. The mode rows are pending with the failing parts named.
     - The ring seed bench (rows seed_mode, seed_period_spread and seed_pair_move): nominal and seeds 1 to 8
       at tt, ss_hot and ff_cold, at band 15 and 0.20 V, band 0 and 0.45 V and the band near 4.0 GHz at
       0.325 V, each started from the release of power-down and read over 32 cycles once the bias has
       settled. ``make seeds`` runs the same at 50 seeds (the design note on the seed benches).
   * - R29
     - The ring's per-stage starve groups made about 90 % of its quadrature and duty spread. Each group was
       four instances of 96 fins, so it offset by 7.5 mV, and one stage's NMOS group moved a spacing by 0.39
       deg/mV at tt and 0.70 at ff_cold. Summed, 9.3 deg and 7.7 % one sigma at tt and 15.7 deg and 12.1 % at
       ff_cold, and mismatched parts ran 7.5 % (tt) and 14 % (ff_cold) under the nominal part on average.
     - quadrature_after_trim, the range over seeds and the ring's mode
     - Every group that moves the phases, the duty or the frequency is built from many small instances at
       the same total fins: the starve groups as 384 instances of one fin (0.77 mV), the switches and latch
       as 64 and 16 instances, the replica bias's reference, master and mirrors as one-fin instances and its
       amplifiers' groups as 48 to 256 instances, and the quadrature buffers' first two stages, duty legs and
       driver as one-fin instances. Each count and its sensitivity stand beside the group. Every deck merges a
       group into one device whose draw is scaled by 1/sqrt(N).
     - ``make seeds`` (ring half at 50 seeds, quadrature half), benches/blocks/bias_groups.py, and the
       design notes on matching by instance count and on the quadrature buffer
   * - R30
     - The ring left parts out of its one mode: 8, 6 and 19 of 50 at tt, ss_hot and ff_cold, and the nominal
       ring at ff_cold holds its common-mode state at every band and vctrl tried.
     - every figure taken from the ring's edges on such a part
     - Matching first. With the groups split, 0, 0 and 1 of 150 part-points fail over 50 seeds at tt, ss_hot
       and ff_cold (c60c7d7), the one being seed 20 beating at ff_cold's fast point, which CI's eight seeds
       do not include. The nominal state is still stable, so every restart now passes through 64 reference
       cycles of power-down, and clamps in each stage hold the ring's nodes at vss meanwhile, so the release
       starts the ring as at power-up. Without the clamps power-down kept the latched levels and the ring
       fell back.
     - The ring seed bench in CI (seed_mode, seed_period_spread, seed_pair_move, met at every corner in the
       clean-clone CI run of c60c7d7), ``make seeds`` at 50 seeds,
       ``make ring-restart`` (both latched states at bands 0, 6 and 15, tt and ff_cold) and the cocotb case
       restart_through_power_down
   * - R31
     - CI took 75.8 minutes on b453465. The locked rows put the loop bench after five others, the seed
       benches kept every device, and the power bench took 30.5 minutes for one figure.
     - CI time, and a bench that times out on a slower machine
     - The locked rows now start the loop bench first, and every mismatch deck and noise analysis runs on
       merged groups. The power bench was not cut, because it runs beside the loop bench and ends first. The
       clean-clone CI run of c60c7d7 took 34.1 minutes, the loop bench 14.7 to 16.1 minutes a corner.
     - The README's minutes table from that run, with every time-out at 2.5 times its bench's longest corner
   * - R32
     - Eight seeds do not size a spread: in the review's decks 16 seeds gave 10.1 and 16.1 deg where their
       first 8 gave 4.7 and 7.2.
     - trims and budgets sized on too few parts
     - CI's 8 seeds judge modes, order and reach. Spreads are taken from ``make seeds``, whose ring half runs
       50 seeds at every corner. Merged decks make a part cost about what a nominal one does, which is what
       lets the 50 seeds run.
     - ``make seeds`` and the design notes on matching by instance count and on the seed benches
   * - R33
     - Timed at its locked 250 MHz, the fb counter would be untimed for the band search, where the fastest
       band over N = 12 gives fb up to 494 MHz (5.92 GHz at ss_hot).
     - a count that misses edges during the search, and a band chosen on it
     - The flow's SDC times fb at 2000 ps, with ref and fb in asynchronous groups, and every exception is
       written beside its constraint with its reason.
     - The flow bench (flow_setup, flow_hold, flow_violations) and the design note on the logic's physical
       flow
   * - R34
     - A planted fault named by its row reruns that row's bench at every corner, and the model bench takes
       12 to 14 minutes a corner.
     - CI time
     - The pump fault is caught by the pump's held current at tt (benches/blocks/pump_check.py, seconds),
       and its move of the model's rows was shown once by hand. The ring fault reruns the ring bench, the
       logic fault the logic bench and the layout fault the flow.
     - The faults check in CI and the design note on planted faults
