Bias tree
=========

The bias tree makes a reference current in ``bias_core``, copies it with a cascoded PMOS device into the
reference unit of ``mirror_array``, and sinks eight copies of it at its outputs. It runs from 1.08 V to
1.32 V. Every output is loaded, in every bench, by a diode-connected pfet_01v8_lvt (W 5 um, L 1 um) from
VDD. This document covers the block at DC and its layout. The start-up, the mismatch proof, the runs
at the resistor crossings, the supply rejection with its bypass and the drawn core have documents of
their own, and ``doc/extraction_report.md`` gives every row on the schematic and after extraction.

.. list-table:: Ports of bias_tree
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD
     - supply
     - 1.08 V to 1.32 V
   * - VSS
     - ground
     - ground and substrate
   * - OUT1 to OUT8
     - output
     - current sinks, 0.974 uA at tt, 27 C, 1.2 V

.. list-table:: Ports of bias_core
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - as above
   * - IREF
     - output
     - the copy's drain, into the mirror array's reference unit
   * - NCAS
     - output
     - cascode gate of the mirror array

Circuit
-------

The core is a beta multiplier. M1 is one nfet_01v8_lvt and M2 is K instances of it, with M2's sources on
the resistor. A PMOS mirror (M3, M4) forces equal branch currents, so the loop settles where the gate
voltage difference of M1 and M2 equals the resistor drop IR. Every main device has a cascode, and both
diode connections wrap around the cascodes (M1's gate on M1c's drain, M4's gate on M4c's drain), so each
stacked device needs only its saturation voltage.

The resistor is one res_xhigh_po segment between two dummy segments, in series with a res_generic_nd
trim that carries 0.6 of R. The trim's positive TC flattens the current over temperature, which matters
most on silicon that follows the res_xhigh_po model card, whose TC ngspice drops.

Four branches, each fed by a PMOS copy on PG and PC, make the cascode gates:

* NC1, M1c's gate: a diode of the NMOS cascode's kind, five times narrower, over the resistor Rb.
* NC2, M2c's gate: the same diode over Rb and a full copy of the core's resistor chain, so M2's drain
  sits as far above its source as M1's above VSS.
* PC: the resistor Rp from VDD and a diode of the PMOS cascode's kind, four times narrower, fed by a
  copy of M1's stack.
* NCAS: two diodes of the array's cascode over the resistor Rn.

Every bias resistor is res_xhigh_po in series with res_generic_nd in the core's own proportion. Its drop
is then a fixed multiple of the core's IR, which is a PTAT voltage, whatever the resistor corner and
whichever TC the res_xhigh_po body follows. The narrow bias diodes add n UT ln of their width ratio to
each drop. That offset keeps M1 and M2 out of deep triode at low current, which removes a second,
starved operating point that a sketch with equal diodes showed.

The start-up is sensed. The current of a native nfet_03v3_nvt leaker, with its gate on VSS and
about 1 Mohm of res_xhigh_po under its source, is mirrored onto a sense node, and a cascoded copy of
M1's stack pulls that node down once the core runs. While the sense node is high, four nfet_01v8_lvt
injectors pull the PMOS gate line (PG) and the PMOS cascode line (PC) toward VSS and lift NC1 and NC2. The sense copy is sized to sink twice the
leaker's largest simulated current (231 nA at 85 C, 1.32 V). The start-up and its benches are described
in the Start-up document.

A PMOS copy equal to M3 and M4, with its own cascode, sits in the core beside them and leaves it at
IREF. Its cascode starts twice as wide as the core's, which gives the copy more drain-source voltage
where a current 3 sigma above nominal squeezes it, and is then narrowed as far as the headroom allows,
because its drain junction loads IREF. IREF carries the bypass that the supply bench asks for
(Supply rejection and decoupling, section Bypass).

Sizing
------

``aqueduct size`` sizes the mirror array's output unit, then the core, and writes ``build/bias_tree.json``.
The sizer is the package ``aqueduct.sizing``, with a module for each stage (``output_unit``, ``current``,
``resistor``, ``startup``, ``headroom``, ``bypass``) and ``tree`` to run them in turn. The output unit comes first,
because its sigma sets the share left for K. The core is sized in this order:

#. The core current is the window's geometric centre, 0.98 uA at tt, 27 C.
#. The trim fraction gives the least window spread of a PTAT current over -40 C to 85 C and the resistor
   corners under the card's TC, with the spreads and TCs read from the kit (1.99 at 0.6, against 2.83
   for res_xhigh_po alone). The fraction is capped at 0.6, because the kit models no mismatch for the
   trim and its junction grows with its length.
#. K and M1 give the least NMOS-pair area for its share of a 3 % common-current sigma, from the gm/ID
   tables, with IR kept under 60 mV at sf, -40 C. K is 4 and M1 is 10.81/4 um.
#. The PMOS mirror's area comes from its share of the sigma, and its length (8 um) from the table's
   headroom at sf, -40 C and at fs, 85 C.
#. R is scaled until the simulated current at tt, 27 C is 0.98 uA (51.1 kohm).
#. The segment count is capped so that one shorted segment lifts the largest 85 C current at least 3 %
   over 1.6 uA. At 1.08 uA the cap is one segment, so the window row can catch the fault.
#. The three bias drops, the PMOS width, the two cascode widths, the copy's cascode and the array
   cascode's length (0.35 to 0.6 um) are set by the headroom search below, until every main device
   keeps its saturation voltage plus 50 mV in every judged case and the sense node stays under 0.1 V.
#. The bypass stage adds capacitance to the line with the largest share of the 1 MHz supply
   sensitivity until every point of the specification holds 12 %/V, and the start-up bench at the
   capacitor-high corners bounds it (Supply rejection and decoupling, section Bypass).

The sizer's decks load only the continuous models of each library section, which takes about 4 s less
a run than the whole section, and the resistor-value and mirror-unit decks gave the same figures to
every printed digit both ways (``tests/test_pdk.py::test_resistor_value_as_with_whole_library``,
``tests/test_sizing.py::test_unit_bench_as_with_whole_library``). Sign-off's benches load the whole
library. Both find every operating point by source stepping (``.option gminsteps=0 noopiter``, and
``options = "gminsteps=0 noopiter"`` in the ``[spice]`` table of ``signoff/bias_tree.toml``). Under gmin
stepping the res_xhigh_po body, whose resistance turns negative far outside the supply, let the solver
settle false points with nodes many volts beyond the rails, and so did ngspice's first, unstepped
Newton solve from zero on the first sizing of the converged search, made before its own decks skipped
that solve and not kept: at tt, 85 C, 1.08 V sign-off's dc bench read 6.83 uA on every
output with M2's sources at -6.4 V, and at ss, resistors low, -40 C, 1.08 V the supply bench read
11.88 %/V with a resistor body at 29 kV, against 12.26 %/V at the true point. A deck with node sets
keeps ``.option gminsteps=0``, because ``noopiter`` skips the solve that starts from them.

Headroom search
---------------

The search moves eight knobs: the three bias drops (Rb, Rp and Rn, in volts at the nominal current),
the widths of the PMOS mirror, of the PMOS cascodes, of the NMOS cascodes and of the copy's cascode
(as logarithms of their scale) and the array cascode's length. Its judged cases are the four process
corners crossed with nominal, high and low resistors, at -40 C and 85 C and 1.08 V, each in four
modes: with the simulator's resistor TC or the card's (applied through each res_xhigh_po body's
length), and with the array fed its nominal current or 3 sigma of common current more. That makes 96
cases, one deck each.

The drops start where the gm/ID tables put the least margin of their devices highest over the
process corners. The tables are taken with the source on the bulk, so a device whose source sits at
V is given (n - 1) V more gate-source voltage, with n from the table's gm/ID in weak inversion, and a
bias diode over its resistor rises by the same law as the cascode it biases. The widths start as the
loop sized them, the copy's cascode at twice the core's cascodes and the array cascode at its own
length. On the tree of commit cc157ad this start holds a least margin of 34.67 mV (M4's cascode at fs,
resistors high, 85 C).

The cases with the array fed 3 sigma high are judged at the start. In them the core's own margins are
those of the nominal feed and every copy and array margin is smaller, so the other 48 cases are left
to the judgement at the end. Each device's two least cases are searched. A round takes the linear
program that maximises the least linearised margin inside a trust region of twice each knob's step
times a scale, and simulates the step on the searched cases. A step that lowers their least margin is
undone and the scale halved, and a step that gains less than a quarter of its prediction halves it
too. The margins are linearised by finite differences when the search starts, when a case joins, and
after two undone rounds in a row. Every simulated step in between updates them by Broyden's rule,
undone ones included. The common-current sigma's slack to its 3 % target enters the linear program
as one more margin (20 mV a percent), because a narrower PMOS mirror buys headroom with sigma.

Once the searched cases hold the rule, the copy's cascode is narrowed step by step, as far as the
linearised margins keep 50.2 mV, because its drain junction is most of IREF's capacitance to VDD. The
narrowing ends when a step would move it less than 2 %. Every case is then judged, and a case that
misses joins the search. The search stops with an error that names the least margin, its device and
case and every margin within 1 mV of it when the linear program promises less than 0.1 mV more, when a
step moves no drawn size by the 5 nm grid, or after 24 simulated rounds.

A false operating point, with any node outside -0.1 V to VDD + 0.1 V, is run again from Newton at
zero and then from node sets near the running state, and is never taken as a margin. Each deck writes
every node to its raw file for this. A trial step that finds only a false point is undone, a finite
difference that finds one is taken backwards, and a judged case that finds one stops the sizer.

In the sizing of commit cc157ad the search simulated 18 rounds on 14 searched cases. One trial step
landed on a false point at fs, resistors high, 85 C with the card's TC and was undone. Every case
holds the rule with a least margin of 50.14 mV (M1 at sf, resistors low, -40 C, the array fed 3 sigma
high), and 50.66 mV with nominal resistors (M1 at sf, -40 C). The copy's cascode came down from twice
the width of the core's cascodes to 1.02 times it (98.75 um against 97.2 um), and the common-current
sigma ends at 2.99 %.

.. list-table:: Decks of the sizing of commit cc157ad, by stage
   :header-rows: 1

   * - Stage
     - Decks
     - CPU s
   * - mirror array unit
     - 4
     - 19.3
   * - start-up leaker
     - 10
     - 1.2
   * - resistor lines
     - 4
     - 0.3
   * - resistance and segment cap
     - 18
     - 9.2
   * - headroom (130 judged, 336 for differences, 252 trial steps, and 5 decks run again from
       another start)
     - 723
     - 322.3
   * - window
     - 84
     - 37.8
   * - bypass
     - 228
     - 131.6
   * - total
     - 1,071
     - 521.8

The sized record holds these counts and times under ``cost``, and ``make benchmark`` copies them into
``tables/benchmark.json``. The sizer of commit 9a54ac4 ran 3,870 decks, 3,424 of them in the headroom
search. The count is the same on every machine, and
``tests/test_tree_sizing.py::test_sized_tree_counts_its_decks_by_stage`` holds it to 1,200. The sizing
of commit c548f57, whose bypass stage carries the drawn core's wiring and measures the pfet capacitor's
density too, ran 1,131 decks: 692 in the headroom search, 319 in the bypass stage and 84 for the window.
The CPU
seconds vary from run to run, so the sized record is no longer the same byte for byte. On 8 cores the
sizing took 1 min 36 s of wall time. On a clean clone of commit cc157ad pinned to two cores with
``taskset``, with an empty HOME, ``.ci/run`` passed in 11 min 35 s: 20 s to install, 4 min 44 s for the
sizer (the same sizing apart from its CPU seconds), 34 s for the 40-sample proof, 2 min 11 s for the
tests and 3 min 43 s for sign-off. The same run at commit 9a54ac4 took 29 minutes, 20.5 of them in the
sizer. The runner starts a deck as soon as one of its workers is free,
where spicelib's own waits had added about 1 s at the end of every batch and 0.1 s between starts.

Figures
-------

The figures below come from the sizing run of ``aqueduct size`` on 2026-12-25 with the sizer of commit
cc157ad, recorded in ``build/bias_tree.json``, and from ``signoff run signoff/bias_tree.toml`` on the same
tree and day (on the schematic, since the tree is not drawn yet). Every transistor carries the
junctions of its drawn fingering.

.. list-table:: Sized devices
   :header-rows: 1

   * - Device
     - Kind
     - W/L (um)
   * - M1, and four instances for M2
     - nfet_01v8_lvt
     - 10.81/4
   * - M1c, M2c
     - nfet_01v8_lvt
     - 24.54/1
   * - M3, M4, the copy
     - pfet_01v8_lvt
     - 47.46/8
   * - M3c, M4c
     - pfet_01v8_lvt
     - 97.2/1
   * - the copy's cascode
     - pfet_01v8_lvt
     - 98.75/1
   * - the array's unit segments and cascodes
     - nfet_01v8_lvt
     - 1.24/12 and 1.24/0.35
   * - resistor segment
     - res_xhigh_po
     - 1.41/13.8 (20.4 kohm)
   * - trim
     - res_generic_nd
     - 1/259.735 as seven pieces of 37.105 (30.6 kohm)
   * - bias resistors Rb, Rp and Rn, each with its trim
     - res_xhigh_po
     - 0.69/9.23, 0.69/12.89 and 0.69/37.35 (drops of 71, 100 and 289 mV at 0.98 uA)
   * - sense copy and its cascode
     - nfet_01v8_lvt
     - 2.53/1 and 2.53/0.5
   * - start-up leaker
     - nfet_03v3_nvt over res_xhigh_po
     - 4.2/0.9 over four 0.35/33.92 segments

.. list-table:: Predicted and measured figures
   :header-rows: 1

   * - Figure
     - Value
     - Source
   * - least headroom margin, nominal resistors
     - 50.66 mV (M1, sf, -40 C, 1.08 V)
     - sizer, 32 cases
   * - least headroom margin, every case
     - 50.14 mV (M1, sf, resistors low, -40 C, 1.08 V, array fed 3 sigma high)
     - sizer, 96 cases
   * - window spread, simulator's TC
     - 1.53 (0.79 to 1.21 uA)
     - sizer, every process and resistor section, three temperatures, both supplies
   * - window spread, card's TC
     - 1.76 (0.73 to 1.28 uA)
     - as above
   * - common-current sigma
     - 2.99 % (bound 5.86 %)
     - sizer, from the tables and Pelgrom's constants, worst at sf, -40 C
   * - output current at tt, 27 C, 1.2 V
     - 0.977 uA, against 0.853 uA from n UT ln(K) / R with n 1.22 and R 51.08 kohm
     - sign-off's dc bench, and the hand value formed as in ``tests/test_bias_tree.py`` on this tree
   * - output window, schematic
     - 0.768 to 1.247 uA (least at ff with resistors high, -40 C, 1.08 V)
     - sign-off, five process corners and four resistor crossings, three supplies, three temperatures
   * - line regulation, schematic
     - 1.26 to 3.14 %/V (worst at ss with resistors low, -40 C)
     - sign-off
   * - quiescent current (stretch row)
     - 5.56 to 9.18 uA, against 4 uA
     - sign-off

The common-current sigma ends at the sizer's 3 % target, which the search holds as a limit. The
search widened the PMOS mirror from 45.02 um to 47.46 um for it, and the sigma stays well inside the
bound that keeps 3 sigma within the window at -40 C and 85 C with the card's TC (5.86 %). Its parts
are the NMOS pair (2.01 %), the PMOS mirror (1.29 %), the PMOS copy (1.49 %), the res_xhigh_po segment
(0.42 %) and the array's reference unit (0.90 %). The trim's share is unknown, since the kit models no
mismatch for res_generic_nd.

The hand calculation takes n from the table's gm/ID in deep weak inversion. M1 runs in moderate
inversion, so its gate-source difference to M2 is larger than n UT ln(K), and the simulated current is
15 % above the hand value.

The quiescent stretch row is missed. The core's two branches, its four bias branches and the array's
reference each draw about 1 uA, and the leaker and its mirror add up to 0.45 uA at 85 C.

Layout
------

``aqueduct.layout.bias_tree`` draws the block from the sized object. ``bias_core`` sits on top and the
mirror array, as drawn and signed off alone, sits low in a band of the core's width under it. Both
are cells of their own, referenced from the top cell, so that each keeps its own guard ring and the
project's checks can tell the tree's routing from the cells' insides. The outline is 81.32 by
232.66 um, 18,920 um2 (sign-off's ``bias_tree.area_um2``).

.. list-table:: Ports of the drawn block, all on met3 along the bottom edge
   :header-rows: 1

   * - Port
     - Place
   * - VSS
     - left, under the IREF and NCAS channel
   * - OUT1 to OUT8
     - in order at a 1 um pitch, right of the array
   * - VDD
     - right, under the core's VDD pin

IREF and NCAS leave the core on met3 and run down a channel left of the array into its left edge.
The channel is a VSS pour on met3 with a 0.4 um gap to each line (the wide-metal spacing, within the
0.6 um that the shield check allows), over a VSS plate on met2 that covers the whole channel. Each
island of the pour is tied to the plate by a via2. The core's NCAS pin is moved one spine pitch away
from IREF under its rows, so that a VSS shield fits between the two lines.

The outputs leave the array's right edge on met2 and step down to their pins, OUT1 turning first, so
that no line crosses another. They run in a VDD pour on met2 with a 0.24 um gap to each line, over a
VDD plate on met1. Inside the array a VDD track runs on both sides of every output in the channel,
joined by a met3 bar over the ring, so that no output runs beside IREF. The outputs' shields and
plate are tied to VDD because each output node follows VDD through its load.

An outer p-tap ring surrounds the block, 0.22 um clear of the cells' own rings, with its p+ implant
run into theirs. VDD comes from the core's pin down a met3 strap to the VDD pin and joins the
outputs' pour through a met2 bar. The project's capm.10 script finds no straddle on the block.

``aqueduct check shields`` (``make shields``, run by CI on the built block) reads the nets from the
labels and judges every line's run in the top cell and every ring.

.. list-table:: The shield check on the block of commit a40ffce
   :header-rows: 1

   * - Line or ring
     - Result
   * - IREF, NCAS
     - 98.0 % and 97.7 % of 42.04 and 36.06 um shielded by VSS on both sides with a VSS plate
   * - OUT1 to OUT8
     - 95.2 % (OUT1, the shortest) to 96.6 % (OUT8) of 32.74 to 46.74 um
   * - the array's, the core's NMOS and n-well rings, the block's ring
     - closed, each on its rail

The parts of an output's run without a plate are its first 0.3 um at the array's edge, where the
plate keeps the wide-metal spacing to the array's ring, and its last 0.8 um over the outer ring
beside its pin.

Planted faults
--------------

The half-width output is planted in the sized object. ``tests/faults/half_width_output.py`` gives
output 1 of the mirror array one segment instead of two (``MirrorArray.unit_segments``), and ``aqueduct
build`` then writes the netlist with one unit and draws a dummy in the other's place, so the schematic,
the layout and the extraction agree and LVS passes. The opened leaker is planted in the device list
from which both the core's netlist and its drawing are written (``tests/faults/open_leaker.patch``),
since the sized object has no way to express an open drain. In the sign-off run of commit a40ffce,
after extraction and with LVS matching in the fault's copy, OUT1 reads 0.384 uA at ff with resistors
high, -40 C, 1.08 V against the window's 0.6 uA, and the opened leaker never settles at 66 of the 81
points.
