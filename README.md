# AqueductBias

AqueductBias sizes, draws and proves a current reference with its distribution tree on SKY130 at a 1.2 V
supply (1.08 V to 1.32 V). The reference is a cascoded beta multiplier built from nfet_01v8_lvt and
pfet_01v8_lvt with a res_xhigh_po resistor and a sensed start-up, and a copy of its current feeds a
common-centroid NMOS mirror array that sinks eight 1 uA outputs. Every block is one typed Python object
(package `aqueduct`). The sizer fills in its devices, and the writers turn the same object into an ngspice
netlist, a GDS drawn with gdstk and a LEF.

The mirror array is built so far. It holds a reference unit and eight output units of nfet_01v8_lvt, each
drawn as two segments placed point-symmetrically about the array's centre, a cascode on every segment,
dummy segments on every outer edge and a p+ guard ring. The output unit is sized for sigma(dI/I) of 1.3 %
between two outputs (the limit is 2 %) from gm/ID at an ngspice operating point, under the output
compliance at sf, -40 C, 1.08 V.

| Port | Direction | Description |
| --- | --- | --- |
| IREF | input | reference current into the diode-connected reference unit, 1 uA |
| NCAS | input | cascode gate bias |
| OUT1 to OUT8 | output | current sinks, 1 uA each |
| VSS | ground | ground, substrate and guard ring |

## Use

On a fresh machine of the project's kind, these two commands do all the set-up. The first sizes the array
and writes its netlist, GDS and LEF into `build/`. The second passes the tests.

    make
    make test

`make signoff` runs the sign-off of the whole configuration. `build/mirror_array.json` holds the sized
block with its predicted figures (`predicted.sigma_pct` is the unit's sigma(dI/I) between two outputs).

## Tools

The flow needs ngspice, Magic, Netgen and KLayout, the sky130A PDK under `$PDK_ROOT`, and the sign-off
command `signoff`, which judges DRC, LVS, extraction, LEF and every row of the specification. Only a run
whose last line is SIGNOFF PASS is signed off. Until every part is built the verdict is SIGNOFF OPEN, and
`signoff/pending` lists every open item with its reason. `.ci/run` builds every view from source, runs the
tests, prints the pending list and fails when sign-off fails.

| Folder | Contents |
| --- | --- |
| `src/aqueduct` | the package: kit data, devices, blocks, sizer, netlist, layout and LEF writers, command line |
| `signoff` | sign-off configuration, the specification's locked limits, the pending list |
| `tests` | pytest, with `tests/cases` for inputs the project writes |
| `doc` | the design review table and short reports |
