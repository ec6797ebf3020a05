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
     - the nfet_01v8_lvt MOS capacitors of IREF and NCAS, with their MIM units above them
   * - pair
     - M1 and the K units of M2 as equal units, M1 in the middle, a dummy at each end
   * - NMOS
     - the NMOS cascodes (M1c, M2c and the PMOS cascode's bias branch), the bias diodes, the sense pair,
       the start-up injectors and the native nfet_03v3_nvt leaker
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
IREF's and NCAS's over the substrate rows with the bottom plate on VSS, and a PMOS line's over the n-well
with the bottom plate on VDD. A met3 stub joins each rail's bottom plates to a tap strip of the rail, and
each array's met4 runs over the spines to its line's spine.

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
