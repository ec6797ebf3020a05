Reference core layout
=====================

``bias_core`` is drawn from the sized object by ``aqueduct.layout.bias_core``. The netlist writer and the
drawing take their devices from one list, ``aqueduct.netlist.core_instances``, so every instance, its
nets, its finger count and its drain and source areas are the same in both. The cell's ports are VDD,
VSS, IREF and NCAS, labelled on met3 at the bottom edge, where the mirror array sits in the tree.

Floorplan
---------

The core is one p-tap ring on VSS. Inside it the substrate rows run from the bottom and the PMOS rows sit
above them in one n-well, ringed by n-tap on VDD.

.. list-table:: Rows from the bottom
   :header-rows: 1

   * - Rows
     - Devices
   * - bypass
     - the nfet_01v8_lvt MOS capacitors of the NMOS lines, each with a MIM unit in its channel, the
       lines one after another (IREF, NCAS and nc2 in this sizing)
   * - pair
     - M1 and the K units of M2 as equal single-finger units, M1 in the middle, a dummy at each end, and
       beyond the right dummy M1c, M2c and the PMOS cascode bias's copy of M1
   * - NMOS and resistors
     - the bias diodes, the sense pair, the start-up injectors, the native nfet_03v3_nvt leaker, the
       res_xhigh_po chains and the res_generic_nd trims, packed first-fit from the tallest
   * - PMOS bypass
     - pfet_01v8_lvt MOS capacitors of the PMOS lines with their MIM units, when the sizing bypasses one
       (none in this sizing)
   * - PMOS
     - the bias branches' PMOS, the PMOS cascode's diode, the leaker's mirror and the six PMOS cascodes
   * - mirror
     - M3, M4 and the copy, interleaved

Each row stands on a tap strip of its rail, which runs into the ring on both sides. Devices are placed
as tiles. A tile brings every terminal up to an mcon inside a vertical met1 column, and the row runs
each column as a stripe across its band. Every net of a row that is not its rail gets one met2 track
across the band, with a via1 wherever the track crosses one of its stripes. A net that leaves its row
has a vertical met3 spine, reached by each of its tracks through a via2, and the four ports' spines run
down to the pins. met4 is kept for the MIM top plates.

Spines
------

The nets that follow VSS have their spines at the left edge and those that follow VDD at the right
edge, so that a track of one group never crosses a spine of the other. From the left edge the spines
are a VSS shield, M1's gate line, M2's source and the VSS rail, so that both sensitive lines lie between
VSS spines and no other net's track reaches them. From the right edge they are PG, a VDD shield, PC and
the VDD rail, so that PG is outermost and PC lies between VDD spines. The other spines follow, on the
left those that reach lowest first and on the right those that reach highest first. No spine passes
over a matched row or a MIM unit: the rows are planned first, the spines that pass each such row's band
are found, and its tiles start right of the last one on the left and must end left of the first one on
the right, a MIM unit 1.2 um clear of any met3 of another net (capm.11). Where they do not fit, the rows
widen, and a bypass row is packed again into its room.

Matched devices
---------------

M3, M4 and the copy have an even finger count with the drain on the inner strips, so each is a set of
pairs of fingers around a drain and no drain strip is shared by two of them. With three pairs each they
fill three rows, one pair of each device a row, in the orders M3 M4 copy, M4 copy M3 and copy M3 M4, with
a dummy finger with its gate on VDD at both ends. M1 and the four M2 units are single fingers of 10.81 um
in the order M2 M2 M1 M2 M2, with a dummy unit at each end, drawn in the frame of a live unit so that
every gate of the row sits at the units' pitch.

The drawing checks both groups from the drawn shapes (``aqueduct.layout.matching``) and stops with
``LayoutError`` when a check fails: every device of a group on one centroid within 5 nm, read from the
drain contacts; every unit and dummy at one pitch within half a grid step; and capm, met3 and met4 over
every gate of a group alike, within 0.5 % of its area. The mirror array's drawing runs the pitch and
cover checks on its units too.

Resistors
---------

Each res_xhigh_po chain is drawn as straight horizontal segments at the sized width, stacked and joined
in li1 at alternating ends, with a dummy segment of the same size above and below, both heads on VSS.
Each res_generic_nd trim is drawn as the equal straight pieces that the schematic holds as series
instances. The sizer makes every trim a whole number of pieces of at most 33 um on the 5 nm grid, so
that two trims fit side by side in a row, and the drawing checks the drawn length from the shapes.

Bypass
------

Each MOS capacitor is a one-finger transistor of 10 um by 10 um with its source and drain on its rail,
and each MIM unit (cap_mim_m3_1, 10 um by 10 um) lies in that capacitor's channel, within both its poly
and its diffusion, with no li1 or met1 under it, as the kit's rule capm.10 asks (SkyWater SKY130 PDK
documentation, periphery rules, capm). The gate is reached from a poly bar below the diffusion, and the
source and drain columns run beside the channel. An NMOS line's capacitors are nfet_01v8_lvt in the
substrate, a PMOS line's are pfet_01v8_lvt in the n-well, and each line's bottom plate is on the rail
of its capacitors. A row's bottom plates are one met3 sheet that runs down to the row's tap strip, with a
via stack under every unit, and joins the plate of the bypass row below. Each line's top plates are one
met4 sheet, which runs to the line's spine across the middle of the row, or in a lane over the sheets
when another line's units lie in the way.

The one-device cells ``mim_on_nfet`` and ``mim_on_pfet`` prove the stacked unit alone, and
``rules/capm.drc``, the project's KLayout script of capm.10, finds no straddle on any cell that sign-off
judges (``tests/test_capm_rule.py``, which also holds the script to a capm moved across the diffusion
edge and to a met1 stripe under it).

Device generators
-----------------

``aqueduct.layout.primitives`` holds the drawing base, ``contacts`` the contacts, vias and rings,
``transistors`` the nfet_01v8_lvt and pfet_01v8_lvt tiles (one generator, the finger count and the strip
nets from the sized device) and nfet_03v3_nvt, and ``passives`` the res_xhigh_po chains, the
res_generic_nd trims and the cap_mim_m3_1 arrays and stacks. A size outside the kit's model bins or the
drawing rules raises ``LayoutError`` with the size and the limit. Each kind is proved alone by a
one-device cell of ``aqueduct.layout.device_cells`` against a hand-written schematic in
``tests/cases/devices``, and sign-off lists these cells beside the blocks.

Sign-off
--------

``signoff run signoff/bias_tree.toml`` at commit c548f57 (2026-12-26) passes drc, lvs, pex, lef and
rebuilt for ``bias_core``, for the mirror array and for the twenty one-device cells.

.. list-table:: Drawn core, commit c548f57
   :header-rows: 1

   * - Figure
     - Value
   * - outline
     - 79.56 um by 161.72 um, 12,866 um2 (sign-off's ``bias_core.area_um2``), against the architecture's
       13,000 um2
   * - rows
     - 15, 73.01 um wide: three bypass rows with 12 units, the pair row, six rows of NMOS and resistors,
       two PMOS rows and three mirror rows
   * - spines
     - 32 met3 spines at a pitch of 0.8 um, 20 on the left and 12 on the right
   * - sizer's estimate
     - the drawn core and the drawn array in the block's plan, 19,133 um2 for the block

The levers that took the core from 15,077 um2 to 12,866 um2 were M1c and M2c beside the pair instead of
a row of their own, the NMOS and resistor tiles packed first-fit into rows of one width, trims of pieces
of at most 33 um, the bias and cascode PMOS in two rows, lines of one rail sharing bypass rows, and 0.65 um
from the rings to the rows.

Lines after extraction
----------------------

``aqueduct wiring`` extracts the core as sign-off does and sets its wiring beside the junctions of the
schematic (Design review of the architecture, finding L1). The figures come from ``aqueduct wiring
--config signoff/bias_tree.toml --markdown doc/wiring_report.md --table build/wiring/wiring.json`` at
commit 8ee6de0, whose sizing and drawn core are those of commit c548f57 (167 ngspice runs, the same
figures as the same run at c548f57), kept as ``doc/wiring_report.md``; the table it wrote was not
committed.

.. list-table:: Capacitance of the lines (fF), wiring of the drawn core at commit c548f57
   :header-rows: 1

   * - Line
     - Wiring to VDD
     - Wiring to VSS
     - Wiring to other nets (largest)
   * - IREF
     - 1.3
     - 161.0
     - 35.8 (NCAS 20.1, the copy cascode's source 6.6, PC 6.0)
   * - NCAS
     - 1.7
     - 68.2
     - 80.8 (IREF 20.1, nc2 14.8, bnx 13.8)
   * - M1's gate line
     - 1.8
     - 26.3
     - 49.2 (M2's source 10.6, PC 6.6, M3c's source 6.5)
   * - M2's source
     - 0.0
     - 8.4
     - 26.0 (M1's gate line 10.6, M2's drain 4.1, r1 3.8)
   * - PG
     - 74.2
     - 8.6
     - 69.6 (M4c's source 23.6, M3c's source 12.8, the copy cascode's source 11.9)
   * - PC
     - 36.9
     - 4.2
     - 101.7 (the copy cascode's source 13.3, M3c's source 12.6, nc1 7.7)

M1's gate line couples 49.2 fF to other nets against 77.5 fF on the core of commit cc157ad, and its
largest neighbours now follow VSS or are the PMOS sources, which sit near VDD. The bypass stage sizes
with ``tables/wiring.json``, every coupling of the extracted core above 0.5 fF, which ``aqueduct wiring
--table`` writes. With it the stage bypasses IREF (8 units, 7.37 pF), NCAS (3 units, 2.85 pF) and nc2
(1 unit, 0.91 pF), 11.18 %/V at worst on the schematic with the table, and start-up at capacitors high
settles within 13.73 us. With the extracted core in the schematic tree the worst of the 81 sign-off
points reads 11.18 %/V (sf, -40 C, 1.08 V), under the stage's 12 %/V. The committed table was made from
the core of the sizing before this one (its recorded worst point reads 11.27 %/V extracted). At that
point the schematic with it reads 10.78 %/V against 11.18 %/V for the core just built, within the
staleness test's 0.5 %/V, while the table made from this core reads 10.55 %/V there, a
gap that the extracted core's transistors give without any wiring, because the kit's models see each
drawn finger at its own width and the schematic's transistor at its whole width (Design review
findings, L7 and L11).
