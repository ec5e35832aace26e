# Measurement windows and simulation outputs

Every bench reads its waveforms through `cinchquad.spice.read_wrdata`, which takes the run's stop time and
fails when the record's last time point falls short of it by more than 0.01 % of the stop time. ASAP7 runs can
end early and still exit 0, and a run that ends early leaves a file that reads like a whole one, so the
column check alone could pass a truncated run. ngspice ends a transient exactly on its stop time, and wrdata
writes nine digits, so the tolerance covers only the rounding of the stop time in the deck's own text. That
is 0.6 ps on a 6 ns ring run, under its 2.5 ps step, so a record one step short already fails. Where a
caller builds the deck text itself, `spice.tran_stop(deck)` reads the stop time from its transient line.

`spice.run` deletes the run's log, its raw file and every file that the deck's wrdata or write lines name,
in the run's directory, before it starts ngspice. A rerun that fails to write its output then fails its read,
instead of reading the last run's file. It also prints a line on stderr as each run starts and ends, with the
run's name, the corner (SIGNOFF_CORNER, or tt outside sign-off) and the seconds it took, for example

    ngspice ring_b13_v3250 at tt: started
    ngspice ring_b13_v3250 at tt: ended after 6.1 s

so a long bench shows where it is. stdout still carries only the `name = number` figures.

## Windows in cycles

The open-loop frequency runs read a settled window after a lead that lets the replica bias settle. The lead
stays in nanoseconds, because the bias settles in time and not in cycles, but the window must hold a number
of periods. Every window keeps its length in nanoseconds where it already holds them. Where the run gives
fewer, it is run again with the window stretched to that many periods plus two, at the median period of the
first run's edges after the lead (or of all its edges, where fewer than two lie after the lead). The
settled check is unchanged: the bench fails when the window's two halves differ by more than 0.05 % in
period.

| Runs | Lead | Window | Periods at least |
|---|---|---|---|
| ring and model benches, every band point and the model's pairs (`blocks.ring_frequency`) | 3.5 ns | 2.5 ns | 4 |
| loop and quadrature benches, band search, curve and pair on the ring with its IP loads (`openloop.free_frequency`) | 6 ns | 2 ns | 4 |
| loop bench, refinement on the whole IP (`openloop.free_frequency_ip`) | 6 ns | 2 ns | 4 |
| supply bench, band search | 12 ns | 1.5 ns | 2 |

Four periods are five rising edges, which is what the settled check needed before, and the supply search's
two periods are its three edges. In the run of 3967121 at ff_cold_slow_rc (the design note on the corners'
crossings), band 5 at 0.20 V ran at 1.75 GHz and left four edges in 2.5 ns, which stopped the ring bench. That
point now runs a second time with a window of six periods, 3.4 ns.

A band search that cannot reach its target names the target and the corner, for example `no band reaches
4.000 GHz at ff_cold_slow_rc: the nearest, band 0, spans 3.46 to 3.86 GHz` from the loop and quadrature
benches' preset, and the same opening from the supply bench's search and the model bench's locked vctrl.

## What moved

A run that passed before had five edges in its window already, so it is not repeated and its figures do not
move. The ring bench at tt (`signoff sim signoff/cinch_quad.toml ring --corner tt`, schematic) gave the same
range and overlap as the clean-clone CI run of b071d3a, and no point ran twice:

| Figure | CI run of b071d3a | signoff sim at ce4e1b4 |
|---|---|---|
| range_low | 2.252 GHz | 2.2516 GHz |
| range_high | 5.235 GHz | 5.2351 GHz |
| band_overlap | 92.94 % | 92.94 % |

The crossings have not been run with the new windows.
