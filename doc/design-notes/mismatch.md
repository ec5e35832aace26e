# Device mismatch

ASAP7 has no mismatch models, so we give every transistor of the leaf cells a random threshold shift through delvtrand, an instance parameter of the kit's BSIM-CMG. The nfet and pfet symbols write `delvtrand={mismatch_sigma*agauss(0,1,1)}` on every device line. ngspice evaluates the expression once for each flattened device when it expands the subcircuits, so every instance of a cell gets its own draw. The sigma is 15 mV for every device whatever its size, as the specification sets it, which is why matched devices are built from repeated instances.

Every leaf netlist in build/netlist starts with `.param mismatch_sigma=0`, which the netlist build adds to any netlist whose devices use the parameter. The levels in spice/ have no devices of their own and carry no default. With no seed every shift is exactly zero, and every bench and sign-off figure is the same as before the symbols carried the expression.

## Turning it on

A bench passes its finished deck through `cinchquad.spice.with_mismatch(deck, seed)`, with the sigma at 15 mV unless it asks for another. That adds two lines:

| Line | Placed | Reason |
|---|---|---|
| `.option seed=N` | straight under the title | ngspice keeps the first seed it reads and only warns about the others, and the sign-off header already sets seed 1 |
| `.param mismatch_sigma=0.015` | under the last `.include` ahead of `.control` | ngspice keeps the last definition of a parameter, and every leaf netlist sets it to 0 |

The function refuses a seed that is not a positive integer, a deck that sets its own seed or sigma, and a deck with no `.include`. A seed names one set of offsets for one deck only. The draws are made in the order ngspice expands the instances, so an instance added ahead of another moves the other's draw. The corner does not enter, and a deck gets the same offsets at tt, ss_hot and ff_cold from the same seed.

The quadrature bench and the seed benches use seeds (the design note on the seed benches).

## Merged groups

Every deck runs on copies of its cell netlists with each group of parallel instances merged into one device
(cinchquad/parallel.py), with or without mismatch. The merged device draws `mismatch_sigma*agauss(0,1,1)/sqrt(N)`
for a group of N instances, the spread of the group's mean shift, so a seed gives a merged deck other draws than
the same seed gives a deck with every instance, with the same spread. tests/test_parallel.py checks the scaling in
ngspice: 100 merged groups of 16 instances at seed 11 spread by 15 mV / 4 within 0.8 mV. The design note on
matching by instance count compares the two ways on the ring seed bench. A deck with a device probe or a noise
analysis keeps every device, and CINCHQUAD_EVERY_INSTANCE=1 keeps every device in every deck.

## Sign of the shift

A positive delvtrand raises the current of both device types, so it acts as a lower threshold magnitude for nmos and pmos alike. These are single kit devices (L = 20 nm, nfin = 2, |Vds| = 0.7 V, |Vgs| = 0.35 V) in the sign deck of the mismatch tests, run at tt by `.venv/bin/python -m pytest -q tests/test_mismatch.py`:

| Device | delvtrand 0 | +15 mV | -15 mV |
|---|---|---|---|
| nmos_lvt | 13.20 uA | 15.75 uA (+19.3 %) | 10.84 uA (-17.9 %) |
| pmos_lvt | 10.07 uA | 12.01 uA (+19.3 %) | 8.31 uA (-17.5 %) |

## Checks

The same test run checks the mechanism on the schematic, with the tap_buffer netlist as the build makes it. Its header is the tt corner with `.option seed=1` added, as in the sign-off header. A chain of eight tap buffers into 2 fF, driven by 10 ps edges, gives the following delays from input to output at half supply:

| Case | Rise | Fall |
|---|---|---|
| no seed | 54.993 ps | 56.173 ps |
| netlist without delvtrand, as built before | 54.993 ps | 56.173 ps |
| seed 5, sigma 0 | 54.993 ps | 56.173 ps |
| seed 3, 15 mV (two runs) | 55.118 ps | 55.927 ps |
| seed 4, 15 mV | 54.223 ps | 57.636 ps |

The first three cases agree in every one of the 16 printed digits and in the whole output waveform, and the two runs at seed 3 agree in the same way. A second deck of 100 tap buffers reads every device's delvtrand back with `show`. Without a seed all 400 are zero. At seed 11 they have a mean of +0.88 mV and a sigma of 14.95 mV (nmos_lvt +1.46 mV and 15.42 mV, pmos_lvt +0.30 mV and 14.49 mV, 200 devices each), and the same 400 values come back at ss_hot and ff_cold.

## Failures on the way

**A bench's seed was ignored.** The seed and sigma lines were first placed together after the includes. Under a header that already sets `.option seed=1`, as sign-off's does, every seed then gave the draws of seed 1 and ngspice only printed "Multiple 'option seed=val|random' found". ngspice keeps the first seed, so the seed line now goes under the title, and the tests run with a header that sets seed 1 so that a wrong order fails.

**A flattened deck lost the default.** The pump noise deck copies the pump's device lines out of its netlist to the top level, and outside sign-off it did not include that netlist. Its devices would then use mismatch_sigma with no definition, and ngspice stops on "Undefined parameter [mismatch_sigma]" (checked on a one-device deck). The deck now includes the pump's netlist outside sign-off as well, for its default, and the off-state pump deck at code 2 then ran by hand at tt.
