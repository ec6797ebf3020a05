# AqueductBias

AqueductBias sizes, draws and proves a current reference with its distribution tree on SKY130 at a 1.2 V
supply (1.08 V to 1.32 V). The reference is a cascoded beta multiplier built from nfet_01v8_lvt and
pfet_01v8_lvt with a res_xhigh_po resistor, a res_generic_nd trim and a sensed start-up, and a copy of its
current feeds a common-centroid NMOS mirror array that sinks eight 1 uA outputs. Every block is one typed
Python object (package `aqueduct`). The sizer fills in its devices, and the writers turn the same object
into an ngspice netlist, a GDS drawn with gdstk and a LEF.

The block `bias_tree` contains the core `bias_core`, whose cascoded PMOS copy of the core current feeds
the mirror array `mirror_array`. The block is drawn from the same objects, with the core on top and the
array in a band under it, and passes DRC, LVS, extraction and the LEF checks, as do the core and the
array alone. On its extracted netlist it meets the window, line regulation, branch mismatch, 1 MHz
supply rejection, both start-up rows and the area row at every process corner and at four resistor
crossings.

| Port | Direction | Description |
| --- | --- | --- |
| VDD | supply | 1.08 V to 1.32 V |
| VSS | ground | ground and substrate |
| OUT1 to OUT8 | output | current sinks, 1 uA nominal each, into the pin |

The core's ports are VDD, VSS, the copy's drain (IREF) and the array's cascode bias (NCAS). The mirror
array's ports are IREF, NCAS, OUT1 to OUT8, VSS and VDD, which reaches only the shield tracks between its
outputs. `doc/bias_tree.rst` describes the circuit and its
sized figures, `doc/startup.rst` the start-up and its benches, `doc/supply.rst` the junctions, the
supply and drift benches and the bypass, `doc/crossings.rst` the runs at the resistor crossings and the
resistor-TC study, `doc/mirror_array.rst` the array, `doc/bias_core.rst` the core's layout and its
device generators, and `doc/extraction_report.md` every row on the schematic and after extraction.

## Use

On a fresh machine of the project's kind, these two commands do all the set-up. The first sizes the mirror
array and the tree and writes every netlist, and the GDS and LEF of the block, the array, the core and
the one-device cells that prove each device generator, into `build/`. The second passes the tests.

    make
    make test

`make signoff` runs the sign-off of the whole configuration. `build/bias_tree.json` holds the sized block
with its predicted figures: the headroom margins at every corner, both window spreads, the common-current
sigma with its parts, the shorted-segment cap, each bypassed line's capacitance and area with the supply
and start-up figures that sized it, the block's estimated area, the headroom search's rounds, and the
ngspice decks and CPU seconds of every sizer stage. The sizer runs at most 1,200 decks, and a test holds
it to that count. `make tables` sweeps the gm/ID tables under `tables/`
again and `make benches` writes the bench decks under `benches/`. Both are committed with their generators
and are remade only on purpose.

`aqueduct mismatch --samples N --seed S` computes each device's share of every output's current error
from ngspice `.sens` and proves it against a Monte Carlo of the tree, writing `report.md`, `report.json`
and the plots into `build/mismatch/`. `make test` runs it with 40 samples, and the tests check the
breakdown sample by sample against that run. `make mismatch200` runs 200 samples, where the 20 %
agreement of each output's sigma decides. Both run the copies of the block in the chunk size that the
committed benchmark record `tables/benchmark.json` chose. `make benchmark` times the breakdown and
20 samples in chunks of 1 to 20, chooses the chunk of least CPU time and writes that record again,
with the sizer's decks and CPU seconds by stage copied from the sized record beside its times.
`aqueduct mismatch --extracted PATH` runs both on an extracted netlist of the block in place of the
schematic's cells, and `make mismatch200-extracted` runs 200 samples on the netlist that
`signoff extract` writes. `doc/mismatch.rst` describes the method and its figures.

`make extraction-report` (`aqueduct extraction-report --run --study`) runs sign-off on the extracted block
and on the schematic, runs the 1 MHz and 10 MHz supply decks at their worst point with each group of
wiring capacitors taken out in turn, and writes `doc/extraction_report.md`, which names both runs.

`aqueduct wiring --config signoff/bias_tree.toml --markdown FILE` extracts the drawn core as sign-off does,
reports the wiring capacitance of IREF, NCAS, M1's gate line, M2's source, PG and PC to each rail and to
other nets beside their junctions on the schematic, and runs the 1 MHz supply bench with the extracted
core in the tree. Where that misses the bypass stage's target it sizes the bypass again with the
extracted core and reports what it added. With `--table FILE` it also writes every coupling of the
extracted core above 0.5 fF; `make wiring` writes the committed `tables/wiring.json`, which the sizer's
bypass stage adds to its decks; the block is then sized again with the new table.

`make shields` (`aqueduct check shields build/gds/bias_tree.gds`) is the project's check of the drawn
block, in KLayout's Python module: every distribution line's shields on both sides and its plate below,
as a covered fraction of its run, and every guard ring closed and tied to its rail. CI runs it.

`rules/capm.drc` is the project's KLayout script of the kit's rule capm.10, which neither of sign-off's
decks holds and which sign-off cannot run for an analog configuration; the tests run it on every cell
that sign-off judges, as just built.

Two runs stay outside CI. `make study` (`aqueduct study resistor-tc`) runs the dc bench at -40 C and
85 C at every process and resistor corner with each res_xhigh_po body stretched by the model card's TC,
which ngspice drops, and reports the window with and without it. `make crossings` (`aqueduct crossings`)
runs the dc bench at both resistor corners against every process corner, and at slow and cold and fast
and hot at 1.08 V. Both use `benches/schematic/headroom.sp`, the dc bench with the margin of every main
device, which probes inner devices and so runs on the schematic only. Each writes `report.md` and
`report.json` into `build/`, and every figure names its run folder.

## Tools

The flow needs ngspice, Magic, Netgen and KLayout, the sky130A PDK under `$PDK_ROOT`, and the sign-off
command `signoff`, which judges DRC, LVS, extraction, LEF and every row of the specification. Only a run
whose last line is SIGNOFF PASS is signed off. Until every part is built the verdict is SIGNOFF OPEN, and
`signoff/pending` lists every open item with its reason. `.ci/run` builds every view from source, runs the
tests, prints the pending list and fails when sign-off fails.

The Python side uses numpy, scipy (the sizer's linear program and the chi-square interval), spicelib
(every ngspice run, raw files), matplotlib (the mismatch plots), gdstk, KLayout's Python module `klayout`
from PyPI (the shield check), and pytest with pytest-xdist,
which runs the tests on every core as sign-off runs its simulations, all installed by the Makefile into
`build/venv`. The project's runner `aqueduct.spice` starts every run through spicelib's
ngspice class without its compatibility mode, and keeps only the screening of the log for ngspice errors
that exit with code 0, and starts the next run as soon as a worker is free. The decks that size the
block and its studies solve every operating point by source stepping (`.option gminsteps=0 noopiter`, with a
1e15 ohm shunt on every node, `rshunt=1e15`, for the small-signal solves, and KLU as well in sign-off),
as sign-off does through its configuration, because gmin stepping and ngspice's first, unstepped
Newton solve settled false points where the res_xhigh_po card's resistance turns negative, many volts
outside the supply. A deck with node sets keeps `.option gminsteps=0`.

| Folder | Contents |
| --- | --- |
| `src/aqueduct` | the package: kit data, devices, blocks, tables, the sizer (`aqueduct.sizing`, a module a stage), netlist and LEF writers, the layout (`aqueduct.layout`: device generators, one module a block, the one-device cells), bench writer, command line |
| `lef` | the committed LEF of every drawn cell, which sign-off compares with the one just built |
| `tables` | gm/ID and leakage tables, generated by `python -m aqueduct.tables`, the Monte Carlo benchmark record, written by `make benchmark`, and the drawn core's wiring, written by `make wiring` |
| `rules` | the project's own KLayout rule script |
| `benches` | the ngspice decks that sign-off runs, which read the block at its ports only, and under `benches/schematic` the project's own decks that probe inner devices, all generated by `python -m aqueduct.benches` |
| `signoff` | sign-off configuration, the specification's locked limits, the pending list |
| `tests` | pytest, with `tests/cases` for inputs the project writes (the one-device cells' hand-written schematics among them) and `tests/faults` for planted faults |
| `doc` | the design review table and short reports |
