Mirror array
============

The mirror array copies the reference current 1:1 into eight output sinks. It contains a reference unit
and eight output units of nfet_01v8_lvt. Each unit is drawn as two equal segments, and every segment
carries its own cascode in the same diffusion, so each output has its own cascode and the node between
unit and cascode needs no contact. The reference unit is diode connected around its cascodes (the
wide-swing connection), which puts every unit drain at the cascode bias less the cascode's gate-source
voltage.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - IREF
     - input
     - reference current, 1 uA, into the reference cascodes; also the unit gate line
   * - NCAS
     - input
     - cascode gate bias from ``bias_core``, which holds the unit drains at a multiple of the core's PTAT voltage
   * - OUT1 to OUT8
     - output
     - current sinks, 1 uA each
   * - VSS
     - ground
     - sources, substrate, dummies and guard ring
   * - VDD
     - supply
     - the shield tracks between the outputs only; no device

Sizing
------

The output unit is chosen from sigma(dI/I) = sqrt(2) (gm/ID) A / sqrt(W L) between two outputs, with A of
5.456 mV um read from the kit, for a design target of 1.3 % against the 2 % limit. gm/ID is taken from an
ngspice operating point at tt, 27 C and 1 uA with the unit drain at 0.3 V, where the unit is saturated. At
sf, -40 C and 1.08 V the load node sits at 0.32 V and the unit drain at 0.2 V, and both the unit and its
cascode must keep 50 mV above their saturation voltage there. The sizer takes the smallest unit area that
meets both, over lengths of 4 um to 18 um.

.. list-table:: Sized unit (``aqueduct size``, ngspice-45, sky130A combined library)
   :header-rows: 1

   * - Figure
     - Value
   * - unit W/L
     - 2.48 um / 12 um, as two segments of 1.24 um / 12 um
   * - cascode W/L
     - 1.24 um / 0.5 um on every segment
   * - gm/ID at tt, 27 C
     - 9.04 V^-1
   * - predicted sigma(dI/I), two outputs
     - 1.278 %
   * - saturation voltage at sf, -40 C
     - 0.150 V (unit), 0.051 V (cascode)
   * - compliance margin at sf, -40 C, 1.08 V
     - 50.4 mV (unit), 69.2 mV (cascode)

The fixed 0.2 V drain is a sizing assumption only. In the tree, NCAS comes from ``bias_core``, and the
tree's sizer judges the unit and cascode margins again with that bias at the four process corners at
-40 C and 85 C, with the current fed 3 sigma high and with the card's resistor TC (Bias tree, section
Sizing). The array's cascode length is one of that sizer's knobs, and it stayed at 0.5 um.

The prediction was compared with a second simulation in ``tests/test_mirror_checks.py``. Twenty-five
copies of the drawn netlist under the kit's ``tt_mm`` section (seed 7, one operating point) gave a pooled
sigma of 1.308 % between two outputs, 2.3 % above the prediction, with a mean output of 0.997 uA. At sf,
-40 C and 1.08 V, with the unit drains at 0.2 V, an output held at 0.32 V carried 0.9964 of its current at
1.08 V. These figures are from a run of that test's decks on the sized unit above. The same test runs the
netlist that the sign-off command extracts from the drawn cell at sf, -40 C with the outputs held between
0.32 V and 1.08 V, and requires every output current within 0.2 % of the schematic's.

Layout
------

The segments stand in columns with the unit gate horizontal, two active rows of nine columns between a
dummy column on each side and a dummy row above and below. The two segments of every unit lie
point-symmetrically about the array's centre (top row R, 1 to 8 from the left, bottom row 8 to 1, R), so
every unit's centroid is the centre. The top row is mirrored so that both rows face their drains into a
routing channel between them. Each output has its own met2 track in the channel, reached from both of its
segments by met1, and leaves the array on the right edge. A VDD track runs on both sides of every output,
so that no output runs beside IREF's track, and the VDD tracks are joined by a met3 bar over the ring on
the right. IREF and NCAS enter on met3 at the left edge, IREF over the NCAS spine to its own. A unit
given fewer segments than the others (``MirrorArray.unit_segments``, which only the half-width fault
uses) keeps its places, with a dummy in the one it lacks. Sources are strapped on li1 and met1 to a p+
guard ring on both sides. Both gate spines run in met2 over the left dummy column, which keeps every
diffusion within 15 um of the ring's sides (latch-up rule LU.2 in Magic's deck) without a tap inside the
array.

Sign-off of the drawn cell passes DRC, LVS, extraction and the LEF check. With the shield tracks the
cell is 29.48 um by 69.13 um (2,038 um2, sign-off's ``mirror_array.area_um2`` at commit a40ffce)
including the ring's implant. The LEF in ``lef/`` is
written by ``aqueduct build`` and sign-off checks that it equals the one built from source.
