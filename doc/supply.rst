Supply rejection and decoupling
===============================

Every output sinks its current from a consumer whose diode-connected pfet_01v8_lvt follows VDD, so a
ripple on VDD reaches an output only through the tree's lines to VSS-referenced nets. The core runs at
gm/ID near 20, where 1 % of the supply ripple on a gate-source voltage is 20 %/V of current. The 1 MHz
row allows 20 %/V, and the sizer holds the schematic to 12 %/V, the core's share, so that the output
lines and the wiring that extraction adds can take the rest (design review R5 and C2).

Junctions
---------

The largest capacitances to the wrong rail are drain junctions, so the netlist writer gives every
transistor the drain and source areas and perimeters of its drawn fingering. One function,
``aqueduct.diffusion.fingered``, turns a width, a finger count and the side of the drain into ``ad``,
``as``, ``pd`` and ``ps``, and the layout generators use the same strip lengths (0.33 um at an end,
0.37 um between two gates). A perimeter is the whole edge of its strip, gate edges included, as the
kit's models take it (``permod = 1``). Fingers are at most 10 um wide, and the sizer puts every
finger width and every res_xhigh_po segment length on the 5 nm drawing grid. The PMOS cascodes, the
NMOS cascodes and the copy's cascode each land a drain on a line of the other rail (M3c on M1's gate
line, M2c on PG, the copy's cascode on IREF), so every cascode takes an even finger count with its drain
on the inner strips, which halves the junction on the line. M3, M4 and the copy also take an even finger
count with the drain inside, so that the drawn core can interleave them in pairs of fingers around a
drain (Reference core layout, section Matched devices). The mirror array's segments share one diffusion
with their cascodes, and the writer splits the shared strip between the two
(``aqueduct.layout.Stack.junctions``).

Every res_generic_nd trim is a whole number of equal pieces of at most 40 um on the grid, as the layout
draws it, and the netlist writes the pieces as series instances (``XRt_1`` to ``XRt_7`` for the core's
trim of 259.735 um).

.. list-table:: Drain junctions on the lines, sizing of commit cc157ad
   :header-rows: 1

   * - Device
     - W/L (um), fingers
     - Drain
     - ad (um2), pd (um)
   * - the copy's cascode
     - 98.75/1, 10
     - IREF
     - 18.27, 102.45
   * - M3c, and each bias branch's PMOS cascode
     - 97.2/1, 10
     - M1's gate line, NC1, NC2, NCAS
     - 17.98, 100.9
   * - M1c, M2c
     - 24.54/1, 4
     - M1's gate line, PG
     - 4.54, 26.02

The PMOS copy that feeds the array and its cascode sit inside ``bias_core`` (design review L4), whose
ports are VDD, VSS, IREF and NCAS. PG and PC are inner nets of the core.

Benches
-------

Both benches load every output with the consumer's pfet and read the block at its ports only.

.. list-table::
   :header-rows: 1

   * - Bench
     - Deck
     - Figure
   * - supply
     - ``benches/supply.sp``
     - ``sens_1mhz_pct_per_v`` and ``sens_10mhz_pct_per_v``: 100 \|i_out\| / I_out per volt of VDD, worst
       output, from an AC analysis with VDD as the source and I_out from an operating point of the
       same run
   * - drift
     - ``benches/drift.sp``
     - ``drift_pct``: 100 (I_max - I_min) / I(27 C), worst output, from an operating point every 5 C
       from -40 C to 125 C and at 27 C, at the corner's supply

The drift bench runs an operating point at each temperature rather than a DC sweep of temperature. When
the bench was written (commit 02c3fde), under sign-off's ngspice compatibility mode, every step of the
sweep restarted with gmin stepping, and one step settled a false point of 12.6 uA at ff with resistors
low, 12 C, where an operating point at 12 C gives 1.074 uA. Sign-off has since moved to source stepping
(below), and the bench still runs separate operating points.

Every operating point of the sizer's decks and of sign-off's benches is found by source stepping, with
``.option gminsteps=0 noopiter`` (``aqueduct.spice.SOLVER_OPTIONS`` in the sizer, and
``options = "gminsteps=0 noopiter"`` in the ``[spice]`` table of ``signoff/bias_tree.toml``). Without
noopiter ngspice first tries a Newton solve from zero, and on the first sizing of the converged headroom
search, made before the sizer's own decks skipped that solve and not kept, it settled two false points whose port figures looked plausible. At tt, 85 C, 1.08 V sign-off's dc bench
read 6.83 uA on every output and 268 uA of supply current, with s2 at -6.4 V. At ss with resistors
low, -40 C, 1.08 V the supply bench read 11.88 %/V with a res_xhigh_po body at 29 kV, against 12.26 %/V
at the true point. Decks that start from node sets (the sizer's guided reruns and the reruns of the
crossings and the study) keep ``.option gminsteps=0`` (``aqueduct.spice.GUIDED_OPTIONS``), because
noopiter would skip the solve that starts from the node sets. On a false point the sizer's tree runner
tries source stepping, then Newton from zero, then the node sets.

``tests/test_supply_drift.py`` checks the supply bench against 100 x 2 pi f C / I on a stand-in whose
outputs are current sinks with a known capacitor to VSS (within 5 % at both frequencies), and the drift
bench against separate operating points on stand-ins whose current rises with temperature and falls
with it.

Bypass
------

The bypass is sized by simulation (``aqueduct.sizing.bypass``), as the last stage of the sizer:

#. The supply bench runs on the netlist with junctions at all 81 points of the specification (nine
   corners, three temperatures, three supplies). Every deck of the stage carries the drawn core's
   wiring: the couplings of ``tables/wiring.json`` as capacitors inside the core (Reference core
   layout, section Lines after extraction). They exist only in the stage's decks; the netlist that
   sign-off matches to the layout has none.
#. At the worst point a trial deck adds an ideal 1 pF from each line to its rail (IREF, M1's gate line,
   NCAS, NC1 and NC2 to VSS, PG and PC to VDD). Each line's trial slope gives the capacitance that
   reaches 12 %/V, between 0.5 and 4 pF, and the line whose step costs the fewest new capacitor units
   takes it; once one rail has bypass, the first units on the other rail cost a row of five more. Of equal costs the
   line whose trial lowers the figure most is taken.
#. Capacitance is built of units of a MOS capacitor (W 10 um, L 10 um, gate on the line) with a
   cap_mim_m3_1 of 10 um by 10 um in its channel: nfet_01v8_lvt to VSS on an NMOS line, pfet_01v8_lvt
   to VDD on a PMOS line. A pfet at 0.3 to 0.76 V from VDD is in depletion and gives only part of its
   oxide (design review R7), which the measured density carries. A MIM's top plate is on the line and
   its bottom plate on the rail.
#. The unit's capacitance is measured, not taken from the oxide. The C-V bench
   (``aqueduct.analysis.capacitance``) reads each line's voltage from an operating point at the three
   worst points and measures the MOS capacitor there, against VSS or against VDD, and the MIM alone, by
   an AC analysis at 1 MHz. The least density is used.
#. A figure taken before the last capacitance is taken again before it is used, and the stage ends
   when every point holds 12 %/V with the final capacitors.
#. The start-up bench then runs at every process with resistors and capacitors high, at -40 C, 27 C and
   85 C and at 1.08 V and 1.32 V, and the sizing fails if any output takes more than 20 us.

``tests/test_capacitance.py`` checks the C-V bench against W L Cox in strong inversion (8.325 fF/um2
from the model's toxe of 4.148 nm; the bench reads 0.94 of it at 1.8 V) and the MIM against the card's
area capacitance. ``tests/test_bypass.py`` runs the stage on bench figures just under and just over the
target and on start-up times just under and just over 20 us.

Figures
-------

The figures below come from the sizing of commit c548f57 with the committed wiring table
(``build/bias_tree.json``, 1,131 ngspice decks, 319 of them in the bypass stage), from ``signoff run
signoff/bias_tree.toml`` on the schematic of the same tree on 2026-12-26, which ends SIGNOFF OPEN with
every failing row pending, and from ``aqueduct wiring`` on the core drawn from it (``doc/wiring_report.md``).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Source
   * - 1 MHz sensitivity without bypass, with the wiring table
     - 54.8 %/V at worst (ss, resistors high, -40 C, 1.08 V)
     - sizer
   * - bypass on IREF
     - 7.37 pF: 8 units (MOS capacitor 7.15 fF/um2 at the line's voltage, MIM 2.06 fF/um2)
     - sizer
   * - bypass on NCAS
     - 2.85 pF: 3 units (MOS capacitor 7.43 fF/um2)
     - sizer
   * - bypass on nc2
     - 0.91 pF: 1 unit (MOS capacitor 7.04 fF/um2)
     - sizer
   * - 1 MHz sensitivity, the stage's last check
     - 11.18 %/V at worst (ss, resistors low, -40 C, 1.08 V)
     - sizer, 81 points with the table
   * - 1 MHz sensitivity
     - 3.59 to 8.83 %/V (worst at ss, resistors low, -40 C, 1.08 V), limit 20
     - sign-off on the schematic, 81 points
   * - 1 MHz sensitivity, extracted core
     - 11.18 %/V at worst (sf, -40 C, 1.08 V)
     - ``aqueduct wiring``, 81 points
   * - 10 MHz sensitivity (stretch row)
     - 23.52 %/V at worst, against 20
     - sign-off on the schematic, 81 points
   * - start-up, capacitors high
     - 10.5 to 13.7 us (slowest at ss, resistors high, -40 C, 1.08 V)
     - sizer, 30 points
   * - start-up settle
     - 9.4 to 13.7 us, limit 20
     - sign-off, 81 points
   * - drift (stretch row)
     - 21.9 % at worst with the simulator's resistor TC, which drops the res_xhigh_po body TC; with
       the model card's TC the row is missed at ss with resistors high; limit 40
     - sign-off, nine corners at 1.2 V
   * - estimated area
     - 19,133 um2, limit 20,000
     - sizer, from the drawn parts

The stage took four steps: IREF took 3.06 pF at ss with resistors high, -40 C, 1.08 V (54.8 %/V) and
4.0 pF more at sf, -40 C, 1.08 V (24.1 %/V), NCAS 2.15 pF at ss with resistors low, -40 C, 1.08 V
(16.8 %/V), and nc2 0.5 pF at that point (12.4 %/V). Each line's capacitance is rounded up to whole
units. With the wiring table in its decks the stage needs more than the 8.29 pF on IREF alone that
it put on the schematic without wiring at commit cc157ad, and the extracted core holds the stage's
12 %/V over all 81 points.

The 10 MHz stretch row is missed. Its worst figure fell from 91.1 %/V at commit cc157ad, where only
IREF was bypassed, to 23.52 %/V with NCAS and nc2 bypassed too. On the sizing of commit 02c3fde a trial
deck with ideal 100 pF capacitors on every core line still gave 23.1 %/V at ss, resistors high, -40 C,
1.08 V, which placed the rest at the output node's own capacitance to VSS-referenced nets, the array
cascode's drain junction and overlap. That trial has not been repeated on this sizing.

The small-signal solve of a circuit with the wiring can go wrong by a large factor and still look
plausible (Design review findings, L10). The sizer's decks solve with a shunt of 1e15 ohm on every
node and sign-off's with KLU and the shunt, and the figures above come from those.

The sizer's area is the drawn core (79.56 by 161.72 um, 12,866 um2) and the drawn mirror array in the
block's plan: a band of the core's width as tall as the array and its output channel (2.4 um) under
the core, and 1.5 um of outer ring and straps round both.
