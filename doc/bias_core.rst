Reference core layout
=====================

``bias_core`` is drawn from the sized object by ``aqueduct.layout.bias_core``. The netlist writer and the
drawing take their devices from one list, ``aqueduct.netlist.core_instances``, so every instance, its
nets, its finger count and its drain and source areas are the same in both. The cell's ports are VDD,
VSS, IREF and NCAS, labelled on met3 at the top edge.

Floorplan
---------

The core is one p-tap ring on VSS. Inside it the substrate rows run from the bottom and the PMOS rows sit
above them in one n-well, ringed by n-tap on VDD.

.. list-table:: Rows from the bottom
   :header-rows: 1

   * - Rows
     - Devices
   * - bypass
     - the nfet_01v8_lvt MOS capacitors of the bypassed NMOS lines (IREF alone in this sizing), with
       their MIM units above them
   * - pair
     - M1 and the K units of M2 as equal units, M1 in the middle, a dummy at each end
   * - NMOS cascodes
     - M1c and M2c, beside the pair
   * - NMOS
     - the PMOS cascode's bias branch, the bias diodes, the sense pair, the start-up injectors and the
       native nfet_03v3_nvt leaker
   * - resistors
     - the res_xhigh_po segments, each chain between two dummy segments, and the res_generic_nd trims
   * - PMOS bias
     - the bias branches' PMOS, the PMOS cascode's diode and the leaker's mirror
   * - PMOS cascodes
     - M3c, M4c and the copy's cascode in one row, the bias branches' cascodes in the next
   * - mirror
     - M3, M4 and the copy, interleaved

Each row stands on a tap strip of its rail (p-tap on VSS below the n-well, n-tap on VDD inside it), so
that no diffusion is farther than a row from a tap. Devices are placed as tiles. A tile brings every
terminal up to an mcon inside a vertical met1 column, and the row runs each column as a stripe across its
band. Every net of a row that is not its rail gets one met2 track across the band, with a via1 wherever
the track crosses one of its stripes. The rail's stripes run down into the tap strip instead. A net that
leaves its row has a vertical met3 spine at the right of the rows, reached by each of its tracks through a
via2, and the four ports' spines run up to the pins. met4 is kept for the MIM top plates.

Matched devices
---------------

M3, M4 and the copy have an even finger count with the drain on the inner strips, so each is a set of
pairs of fingers around a drain and no drain strip is shared by two of them. With three pairs each they
fill three rows, one pair of each device a row, in the orders M3 M4 copy, M4 copy M3 and copy M3 M4. The
three devices then share one centroid in both directions, and each row has a dummy finger with its gate
on VDD at both ends. M1 and the four M2 units are separate diffusions of equal size in the order M2 M2 M1
M2 M2 with a dummy unit, all terminals on VSS, at each end. The drawing reads the centroid of each device
back from the drawn drain contacts and stops with an error when they differ by more than one grid step
(5 nm). ``tests/test_core_layout.py`` checks both groups on the sized core, and that a group with one unit
moved fails.

Resistors
---------

Each res_xhigh_po chain is drawn as straight horizontal segments at the sized width, stacked and joined
in li1 at alternating ends, with a dummy segment of the same size above and below, both heads on VSS.
Magic reports a body's length as the length of its poly_rs marker, which is drawn to the sized length.
Each res_generic_nd trim is drawn as the equal straight pieces that the schematic holds as series
instances. The sizer makes every trim a whole number of pieces of at most 40 um on the 5 nm grid, so the
drawn pieces add up to the sized length exactly, and the drawing checks this from the drawn shapes.

Bypass
------

The MOS capacitors sit in the bypass rows, each a one-finger nfet_01v8_lvt of 10 um by 10 um with its
source and drain on VSS. The MIM units of a line are drawn as arrays over the rows of that line's rail:
an NMOS line's over the substrate rows with the bottom plate on VSS, and a PMOS line's over the n-well
with the bottom plate on VDD. In this sizing only IREF is bypassed, with 9 MOS capacitors in two bypass
rows and 9 MIM units over the substrate rows. A met3 stub joins each rail's bottom plates to a tap strip
of the rail, and each array's met4 runs over the spines to its line's spine.

The arrays lie over rows of devices, so capm edges cross the edges of diffusion, tap, poly, li1 and
met1 below them. Rule capm.10 of the kit's older KLayout deck forbids capm to straddle those layers.
Neither the deck that sign-off runs nor Magic's rules check it, and the drawn core does not follow it.

Device generators
-----------------

``aqueduct.layout.primitives`` draws every device from the kit's layers with the project's own rules:
nfet_01v8_lvt and pfet_01v8_lvt (one generator, the finger count and the strip nets from the sized
device), the MOS capacitor, nfet_03v3_nvt (thick oxide, native marker and the 3.3 V implant), res_xhigh_po
chains, res_generic_nd trims, cap_mim_m3_1 arrays, and the p-tap and n-tap rings. A size outside the
kit's model bins or the drawing rules raises ``LayoutError`` with the size and the limit. Each kind is
proved alone by a one-device cell of ``aqueduct.layout.device_cells`` against a hand-written schematic in
``tests/cases/devices``. Sign-off lists these cells beside the blocks, so every one of them passes drc,
lvs, pex, lef and rebuilt in CI.

Sign-off
--------

``signoff run signoff/bias_tree.toml`` on the tree of commit cc157ad (2026-12-25) passes drc, lvs, pex,
lef and rebuilt for ``bias_core``, for the mirror array and for the eighteen one-device cells, and the
committed ``lef/bias_core.lef`` equals the one just built. LVS matches the 112 devices and four ports of
the sized netlist, the dummies dropped as shorted, and the trims' pieces merged in series. The same
groups passed in the clean-clone ``.ci/run`` of commits 90d2f17 and d33f020 and in sign-off at commit
18a49a6, on earlier sizings.

.. list-table:: Drawn core, commit cc157ad
   :header-rows: 1

   * - Figure
     - Value
   * - outline
     - 89.70 um by 168.035 um, 15,073 um2 (sign-off's ``bias_core.area_um2``, and the LEF's size)
   * - devices in the schematic
     - 112, of which 9 are the bypass MOS capacitors and 9 the MIM units
   * - fingers as drawn
     - M3, M4 and the copy 6 each, M3c, M4c, the bias branches' PMOS cascodes and the copy's cascode 10
       each, M1c and M2c 4 each, M1 and each M2 unit 2
   * - rows
     - 17, 82.45 um wide: bypass 1,910 um2, the M1 and M2 row 610, M1c and M2c 640, the other NMOS
       850, resistors 3,240, PMOS bias 800, PMOS cascodes 1,880, the mirror 2,450
   * - spines
     - 31 met3 spines at a pitch of 0.8 um over the right of the rows

A row's area in the table is the rows' common width times its height. The architecture budgets
13,000 um2 for the core without MIM over clear ground (AqueductBias architecture, section Area),
against the drawn 15,073 um2, of which the rows other than the bypass rows take 10,470 um2. The
resistor rows are the largest part. The trims are drawn as pieces of at most 40 um, and the rows are as wide as the two widest trims side by
side. The sizer's estimate of the core, 10,214 um2 of bodies times three with 1,080 um2 of MOS
capacitors, is 25 % under the drawn 15,073 um2.

Lines after extraction
----------------------

``aqueduct wiring`` extracts the core as sign-off does and sets its wiring capacitance beside the
junctions of the schematic (Design review of the architecture, finding L1). The figures below come
from ``aqueduct wiring --config signoff/bias_tree.toml --markdown build/wiring/report.md --jobs 3`` at
commit cc157ad on 2026-12-25 (384 ngspice runs), kept as ``doc/wiring_report.md``.

.. list-table:: Capacitance of the lines (fF), wiring of the drawn core beside the schematic's junctions at tt, 27 C, 1.2 V
   :header-rows: 1

   * - Line
     - Wiring to VDD
     - Wiring to VSS
     - Wiring to other nets
     - Junctions on VDD
     - Junctions on VSS
   * - IREF
     - 3.5
     - 175.6
     - 37.6 (NCAS 11.3, the copy's source 6.7, PC 6.0)
     - 29.1
     - 1.3
   * - NCAS
     - 5.1
     - 3.1
     - 44.3 (IREF 11.3, bnp 6.3, PC 6.0)
     - 31.5
     - 1.1
   * - M1's gate line
     - 3.2
     - 27.1
     - 77.5 (NC2 13.7, M2's drain 10.5, M1's drain 10.0)
     - 26.8
     - 7.6
   * - PG
     - 75.1
     - 9.7
     - 100.6 (M4c's source 24.6, the copy's source 17.5, PC 17.2)
     - 29.1
     - 7.1

The wrong rail's share comes mostly through coupling to nets that follow the other rail. The largest
parts are the metal of the PMOS cascodes' sources and drains, which lie beside each other in every
cascode, and the cascode gate line PC, which crosses the NMOS rows. The routing keeps the two groups
apart where it can: the spines of the nets that follow VSS lie left of the rails' spines and those
that follow VDD right of them, each row leaves an empty track between the two groups, and a stripe
runs only as far as its track. At commit 90d2f17, before that, the worst extracted figure was 17.48 %/V.
The PMOS cascodes are 97.2/1 and, for the copy, 98.75/1 with 10 fingers each (150.24/1 with 16 on the
earlier sizing), and the junctions on VDD of the four lines are 26.8 to 31.5 fF against 41.4 to 48.6 fF
in the wiring report of commit 18a49a6. NCAS has no bypass units in this sizing, and its wiring to VSS
is 3.1 fF against 39.9 fF at commit 18a49a6, where its two MOS capacitors and two MIM units were drawn
in the substrate rows.

With the extracted core in the tree, the worst 1 MHz supply sensitivity rises from 11.71 %/V on the
schematic to 15.52 %/V (ss, resistors low, -40 C, 1.08 V), which misses the bypass stage's 12 %/V target
at 9 of the 81 sign-off points and holds the row's 20 %/V. With the wiring removed and the drawn devices
kept it reads 11.63 %/V there, so the wiring carries the whole rise. Sized again with the extracted
core, the bypass stage adds 3.69 pF: 2.79 pF on NCAS (3 MOS capacitors under 3 MIM units, to VSS) and
0.90 pF on PG (5 MIM units to VDD), after which the worst point reads 11.69 %/V (sf, -40 C, 1.08 V)
and the start-up at capacitors high takes at most 14.35 us. The sized object still holds the
schematic's bypass, IREF alone. The block's rows after extraction, with the lines to the array and
their shields, are judged once the tree is drawn (step 7).
