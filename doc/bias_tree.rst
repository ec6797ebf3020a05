Bias tree
=========

The bias tree makes a reference current in ``bias_core``, copies it with a cascoded PMOS device into the
reference unit of ``mirror_array``, and sinks eight copies of it at its outputs. It runs from 1.08 V to
1.32 V. Every output is loaded, in every bench, by a diode-connected pfet_01v8_lvt (W 5 um, L 1 um) from
VDD. This document covers the block at DC on the schematic. The start-up, the mismatch proof, the
runs at the resistor crossings, the supply rejection with its bypass and the drawn core have documents
of their own. The tree itself is not laid out yet (``signoff/pending``).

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
because its drain junction loads IREF. IREF and NCAS carry the bypass that the supply bench asks for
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
#. The three bias drops, the PMOS width, the two cascode widths and the array cascode's length (0.35 to
   0.6 um) are set by a linear program that maximises the least headroom margin, linearised by finite
   differences in ngspice and checked by simulation after each step. The search starts on ss, ff, sf and
   fs at -40 C and 85 C with nominal resistors.
#. The judgement simulates the tree at every process corner crossed with nominal, high and low
   resistors, at -40 C and 85 C, 1.08 V, four ways: with the simulator's resistor TC, with the card's TC
   applied through each res_xhigh_po body's length, and each of those with the array fed 3 sigma of
   common current high. Every main device must keep its saturation voltage plus 50 mV, and the sense
   node must stay under 0.1 V. A crossing that comes within 5 mV of the rule joins the search, which
   runs again from where it stopped, up to three times. The rule is enforced with nominal resistors. At
   the crossings the least margin is recorded, and a miss is listed on ``signoff/pending``.
#. The copy's cascode is narrowed in steps while no margin falls below the least one held
   (Crossings and the resistor TC, section Headroom at the crossings).
#. The bypass stage adds capacitance to the line with the largest share of the 1 MHz supply
   sensitivity until every point of the specification holds 12 %/V, and the start-up bench at the
   capacitor-high corners bounds it (Supply rejection and decoupling, section Bypass).

The sizer's decks load only the continuous models of each library section, which takes about 4 s less
a run than the whole section. Sign-off's benches load the whole library. Both find their operating
points by source stepping (``.option gminsteps=0``, and ``options = "gminsteps=0"`` in the ``[spice]``
table of ``signoff/bias_tree.toml``). Under gmin stepping the res_xhigh_po body, whose resistance turns
negative far outside the supply, let the solver settle false points with nodes many volts beyond the
rails.

Figures
-------

The figures below come from the sizing run of ``aqueduct size`` on 2026-12-25 with the sizer of commit
90d2f17, recorded in ``build/bias_tree.json``, and from
``signoff run signoff/bias_tree.toml --only spec -v`` on the same tree and day. Every transistor carries
the junctions of its drawn fingering.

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
     - 25.6/1
   * - M3, M4, the copy
     - pfet_01v8_lvt
     - 50.07/8
   * - M3c, M4c, and the copy's cascode
     - pfet_01v8_lvt
     - 150.24/1
   * - the array's unit segments and cascodes
     - nfet_01v8_lvt
     - 1.24/12 and 1.24/0.35
   * - resistor segment
     - res_xhigh_po
     - 1.41/13.8 (20.4 kohm)
   * - trim
     - res_generic_nd
     - 1/259.735 as seven pieces of 37.105 (30.6 kohm)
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
     - 54.1 mV (the copy, fs, -40 C, 1.08 V, array fed 3 sigma high)
     - sizer, 32 operating points
   * - least headroom margin, resistor crossings
     - 50.5 mV (the copy, fs, resistors low, -40 C, 1.08 V, array fed 3 sigma high)
     - sizer, 64 more operating points
   * - window spread, simulator's TC
     - 1.53 (0.79 to 1.20 uA)
     - sizer, every process and resistor section, three temperatures, both supplies
   * - window spread, card's TC
     - 1.76 (0.73 to 1.28 uA)
     - as above
   * - common-current sigma
     - 2.97 % (bound 5.8 %)
     - sizer, from the tables and Pelgrom's constants, worst at sf, -40 C
   * - output current at tt, 27 C, 1.2 V
     - 0.974 uA, against 0.853 uA from n UT ln(K) / R with n 1.22 and R 51.08 kohm
     - sign-off's dc bench, and the hand value formed as in ``tests/test_bias_tree.py`` on this tree
   * - output window, schematic
     - 0.766 to 1.242 uA (least at ff with resistors high, -40 C, 1.08 V, greatest at ss with
       resistors low, 85 C, 1.32 V)
     - sign-off, five process corners and four resistor crossings, three supplies, three temperatures
   * - line regulation, schematic
     - 1.24 to 2.89 %/V (worst at ss with resistors low, -40 C)
     - sign-off
   * - quiescent current (stretch row)
     - 5.55 to 9.13 uA, against 4 uA
     - sign-off

The common-current sigma is just under the sizer's 3 % target, after the headroom search widened the
PMOS mirror from 45.02 um to 50.07 um, and well inside the bound that keeps 3 sigma within the window at
-40 C and 85 C with the card's TC (5.8 %). Its parts are the NMOS pair (2.01 %), the PMOS mirror
(1.27 %), the PMOS copy (1.47 %), the res_xhigh_po segment (0.42 %) and the array's reference unit
(0.90 %). The trim's share is unknown, since the kit models no mismatch for res_generic_nd.

The hand calculation takes n from the table's gm/ID in deep weak inversion. M1 runs in moderate
inversion, so its gate-source difference to M2 is larger than n UT ln(K), and the simulated current is
14 % above the hand value.

The quiescent stretch row is missed. The core's two branches, its four bias branches and the array's
reference each draw about 1 uA, and the leaker and its mirror add up to 0.45 uA at 85 C.

Not yet done
------------

``bias_core`` is drawn (Reference core layout), but ``bias_tree`` has no layout yet, so every row of the
specification is met only on the schematic, with the junctions of the drawn fingering and the sized
bypass. The full run of ``signoff run signoff/bias_tree.toml`` at commit 90d2f17 ends SIGNOFF OPEN for
that reason.
