Start-up
========

The beta multiplier has a second operating point with no current in it. With the PMOS gate lines at VDD
and the NMOS gate lines at VSS nothing conducts, and the loop holds that state through a slow supply
ramp. ``bias_core`` therefore carries a sensed start-up. A sense node (``sn``) is pulled up by a copy of
a native leaker's current and pulled down by a copy of the core current. While the node is high, four
nfet_01v8_lvt injectors pull the PMOS gate line (PG) and the PMOS cascode line (PC) toward VSS and lift
the two NMOS cascode lines (NC1, NC2). Once the core runs, its copy holds the node near VSS and every
injector is off.

Circuit
-------

.. list-table:: Start-up devices (``aqueduct size``, sizer of commit cc157ad, 2026-12-25)
   :header-rows: 1

   * - Instance
     - Kind
     - W/L (um)
     - Connection
   * - Xlk
     - nfet_03v3_nvt
     - 4.2/0.9
     - drain on ``lp``, gate on VSS, source on ``ls``
   * - XRL_1 to XRL_4
     - res_xhigh_po
     - 0.35/33.92 each (1 Mohm in all)
     - from ``ls`` to VSS
   * - Xlkp, Xlko
     - pfet_01v8_lvt
     - 2/1
     - diode on ``lp``, and its copy into ``sn``
   * - Xsnc, Xsn
     - nfet_01v8_lvt
     - 2.53/0.5 and 2.53/1
     - cascoded copy of M1, gates on NC1 and NG
   * - Xi1, Xi2
     - nfet_01v8_lvt
     - 0.42/1
     - pull PG and PC down, gates on ``sn``
   * - Xi3, Xi4
     - nfet_01v8_lvt
     - 0.42/1
     - lift NC1 and NC2 from VDD, gates on ``sn``

The leaker is a native device with its gate on VSS and about 1 Mohm between its source and VSS. It is a
self-biased current source: the current settles where VGS = -I R, so the resistor compresses the
native's spread. Over the nine tabled conditions the pull-up into the sense node spans 29.0 nA (fs, -40
C, 1.08 V) to 231 nA (ff and sf, 85 C, 1.32 V), against 0.28 nA to 1.34 uA for a bare 0.42/0.9 device at
VGS = 0. The sizer simulates this current at every condition and sizes the sense copy to sink twice the
largest (2.53 um at ff, 85 C). With the core running the sense node stays under 41.0 mV at every
headroom case of the sizer (highest at ff, resistors high, 85 C, with the card's TC and the array fed
3 sigma high).

The architecture's leaker had its gate tied to its source on the sense node. That node rises, so the
device's source rises above its body, and the body effect chokes it off. In single-device runs at fs,
-40 C (W/L 0.42/0.9, drain at 1.2 V, one-off decks that are not committed) its current fell from 0.28 nA
with the source at 0 V to 9 pA at 0.3 V, where the injectors conduct only picoamperes. With that leaker
the start-up bench printed the failing value at ss and fs at -40 C for every supply, it took 17.8 to
21.7 us at tt, -40 C, and the slow ramp left 1.9 nA per output at fs, -40 C, 1.08 V (``signoff sim`` of
both benches on the netlists of commit fd93e1e). Moving the native's source to a resistor on VSS and
mirroring its drain current onto the sense node removes the body effect from the sense node, and lets
the node rise to within a PMOS saturation voltage of VDD.

Benches
-------

Both benches load every output with the diode-connected pfet_01v8_lvt (W 5 um, L 1 um) from VDD, and
both start their transient with ``uic`` from the all-zero state. VDD is a source with a DC value of
``{vdd}`` and a ramp from 0 V, so the operating point sees the full supply and the transient the ramp.

.. list-table::
   :header-rows: 1

   * - Bench
     - Run
     - Figure
   * - ``benches/startup.sp``
     - operating point, then a 10 us ramp and 40 us of transient (at most 40 ns a step)
     - ``settle_us``: the latest time at which any output last rises through 90 % of its own
       operating-point current; 1000 when an output ends the run below that mark
   * - ``benches/slowramp.sp``
     - a 1 ms ramp (at most 5 us a step)
     - ``iout_ua`` of each output at the end of the ramp

The last rise is found by ``meas ... cross=last`` on each output whose final value is above its mark,
so an output that rings through the mark is timed from its final crossing. An output that ends below it
is counted as never settled, whatever it did before. ``tests/test_startup.py`` runs the bench's own
control block on a stand-in ``bias_tree`` made of current sources with known ramps
(``tests/cases/startup``): the last of eight outputs at 25.5 us in both orders (output 5 last, and output
1 last), an output that dips and crosses again at 30 us, and two cases that end below the mark, which
print 1000.

Results
-------

``signoff run signoff/bias_tree.toml`` on the schematic on 2026-12-25, on the tree of commit cc157ad,
with the junctions of every transistor and the bypass of 8.29 pF on IREF alone (Supply rejection and
decoupling, section Figures), at the five process corners and the four resistor crossings, three
supplies and three temperatures:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Result
   * - ``startup_settle``
     - 20 us at most
     - 9.9 to 14.3 us over 81 runs, worst at ss with resistors and capacitors high, -40 C, 1.08 V
   * - ``startup_no_zero_state``
     - 0.6 uA at least
     - 0.767 uA least, at ff with resistors high, -40 C, 1.08 V
   * - ``open_leaker`` fault
     - must fail ``startup_settle``
     - caught: 56 of 81 runs over 20 us, 54 of them printing 1000 us (never settled)

Before the bypass and the junctions the block settled in 5.43 to 8.35 us (sign-off at commit 93487ab).
IREF's capacitor is charged by the copy, which conducts hard while the injectors pull PG down, and
the sizer's bypass stage runs the start-up bench at every process with capacitors high and refuses a
sizing that takes more than 20 us there (11.28 to 14.32 us for this one, slowest at ss with resistors
high, -40 C, 1.08 V).

The opened leaker (``tests/faults/open_leaker.patch``) cuts the native's drain from the mirror. The
block then still settles within the limit at 25 of the 81 points, all of them at 27 C or 85 C. What
starts it there has not been examined.

Neither row has been judged after extraction, because ``bias_tree`` has no layout yet. ``bias_core`` is
drawn (Reference core layout), and the wiring study's rerun of the bypass stage, with the extracted core
and the capacitance it adds in the tree, takes 11.33 to 14.35 us at the 30 points with capacitors high
(slowest at ss with resistors high, -40 C, 1.08 V).
