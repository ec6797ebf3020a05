Design review findings
======================

The plan of the block was checked against the requirements before any design work, and its findings
R1 to R15 are listed in the Design review of the architecture. Each finding changed the plan. The table
below gives, for every finding, the case that failed, its severity, the fix now in the plan and the test
or run that covers it. A finding that no test covers yet names the step that will cover it. The steps
are the project's issues, from step 1 (kit reader, output-unit sizer, layout and sign-off of
``mirror_array``) to step 4 (supply rejection, drift and decoupling), with release 2 for the layout of
the whole block.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 35 14 26 20

   * - ID
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - R1
     - After a 10 us ramp from all-zero, the block stays dead. Each output carries 2.3 pA at 30 us and
       1.7 pA at 2 ms (tt, 27 C, 1.2 V), because the bypass pins every gate line to its own rail and the
       cascode bias branches draw from the loop itself. A second leaker on the NMOS cascode line still
       leaves 1 to 5 pA after 60 us at fs, ss and tt, -40 C.
     - Blocks the start-up settle row (``startup_settle``).
     - Sensed start-up. A sense node pulled up by the native leaker and down by a copy of the core
       current drives pull-downs on the PMOS gate and cascode lines and a pull-up on the NMOS cascode
       line (AqueductBias architecture, section Start-up).
     - Not yet covered. Step 2 (startup bench at every corner, supply and temperature, and the
       opened-leaker fault).
   * - R2
     - The native leaker with its gate on VSS acts as a source follower. At fs, -40 C it gives
       10.6 nA/um with its source at 0 V and about 1 pA at 0.25 V, so it lifts the NMOS line only to
       0.11 to 0.26 V for any width from 1 to 85 um and then switches off.
     - Blocks ``startup_settle``.
     - The leaker becomes the weak pull-up of the sense node, with its gate tied to its source. The
       core-current copy must exceed its largest current (1.34 uA at W/L 0.42/0.9, sf, 85 C), and its
       smallest (0.28 nA, fs, -40 C) must charge the sense node within about 5 us (AqueductBias
       architecture, section Start-up).
     - Not yet covered. Step 2 (startup benches, and a sizer test with the two extreme leaker currents
       in both orders).
   * - R3
     - The zero-state row as first written cannot fail. A DC sweep of VDD has no capacitors and
       reaches 0.83 to 1.22 uA at every corner even without the leaker. A settle time referred to the
       final current also passes a hung core, since 4.5 pA never falls below 90 % of 4.5 pA.
     - Blocks release 2, because the opened-leaker fault could not be caught.
     - The zero-state row is a 1 ms transient ramp from all-zero, judged at its end. ``settle_us`` is
       referred to 90 % of a separate DC operating point, and a run that never crosses it prints a
       failing value. The opened-leaker fault targets ``startup_settle`` (AqueductBias architecture,
       section Verification).
     - Not yet covered. Step 2 (slowramp and startup benches, opened-leaker fault).
   * - R4
     - A quarter-aspect cascode bias diode raises the cascode gate by n UT ln 4 (about 47 mV) in weak
       inversion, while saturation needs about 4 UT (80 to 123 mV). On a sketch at tt the NMOS devices
       had 45 to 56 mV of VDS, the PMOS devices 54 to 69 mV, and M2 sat only 10 to 15 mV above its
       resistor drop. The core ran at 0.716 uA instead of 1.057 uA (32 % low) at 27 C, 1.2 V.
     - Blocks the output window and line regulation rows.
     - The M2-side cascode has its own bias, lifted by a matching resistor segment. The sizer refuses
       any main device with less than its saturation voltage plus 50 mV at any corner (AqueductBias
       architecture, sections Reference core and Headroom at 1.08 V).
     - Not yet covered for the core. Step 2 (core sizer test at the worst corner, dc bench printing the
       VDS margin of every main device). In step 1 the same 50 mV rule is applied only to the mirror
       array's output unit at sf, -40 C, 1.08 V (``tests/test_sizing.py``).
   * - R5
     - Each output node follows VDD through the consumer's diode, so any capacitance from the output
       line to VSS converts supply ripple into current, 0.92 %/V per fF at 1 MHz and 0.68 uA. With VSS
       shields and plate, 45 fF of line (about 160 um of met2) gave 23.3 %/V at 1 MHz against a limit
       of 20, and 283 %/V at 10 MHz. The same line tied to VDD gave 5.4 %/V.
     - Blocks the 1 MHz supply row (``supply_sensitivity_1mhz``) after extraction.
     - Shields and plates of the output lines are tied to VDD. The 20 %/V is split into 12 %/V for the
       core and 8 %/V for the output node, which keeps each output's capacitance to VSS under 8 fF. The
       10 MHz stretch row (about 2 fF allowed) is expected to stay unmet (AqueductBias architecture,
       sections Mirror tree and Supply rejection).
     - Not yet covered. Step 4 (supply bench on the schematic). Release 2 (supply bench on the
       extracted ``bias_tree``, shield and ring check of the shield net).
   * - R6
     - With 20:1 own-rail to wrong-rail bypass, 1/21 (4.8 %) of the ripple reaches a gate line at high
       frequency, which is 95 %/V at gm/ID of 20. With gm of 13.6 uS and 10 fF on the wrong rail the
       ripple was 13.5 %/V at 1 MHz and 78 %/V at 10 MHz.
     - Blocks ``supply_sensitivity_1mhz``.
     - Own-rail capacitance of at least 100 times the extracted wrong-rail capacitance, bounded by the
       start-up charge budget of about 7.5 pF across the PMOS gate and mirror lines (AqueductBias
       architecture, section Supply rejection). The 100:1 ratio is superseded by the 170:1 rule of case
       C2 below.
     - Not yet covered. Step 4 (decoupling sizing with a test of the ratio just under and just over its
       limit, supply bench).
   * - R7
     - A PMOS gate line sits 0.3 to 0.76 V below VDD, where a pfet MOS capacitor is in depletion. A
       20 x 20 um pfet_01v8_lvt capacitor gave 0.78 to 1.4 pF, 27 to 46 % of its 3.0 pF in inversion.
     - Erodes the 1 MHz margin and can block it at the cold corners.
     - PMOS lines use cap_mim_m3_1 capacitors to VDD placed over the devices, or MOS capacitors sized
       from the worst-corner C-V (AqueductBias architecture, section Decoupling).
     - Not yet covered. Step 4 (C-V characterisation bench of the chosen capacitor at its operating
       voltage).
   * - R8
     - A gate source is not an exact threshold shift for pfet_01v8_lvt. A 1 mV delvto moves VSG by only
       0.86 to 0.89 mV (0.873 mV at W/L 5/1, 1 uA, tt). Uncorrected, the breakdown of a PMOS-dominated
       tree gave 8.48 % against 7.59 % from 200 Monte Carlo samples, 12 % high.
     - Weakens the release 1 mismatch proof.
     - Every gate sensitivity is scaled by its device's dVGS/d(delvto), measured with an ``alter`` of
       delvto in a second deck (AqueductBias architecture, section Mismatch breakdown).
     - Not yet covered. Step 3 (a test of one device's corrected contribution against a delvto finite
       difference).
   * - R9
     - The kit scales the mismatch draw by the subcircuit's ``mult``, which ``m=`` does not set, so
       ``m=4`` gets one draw at single-unit sigma. Over 300 samples an nfet_01v8_lvt 5/1 with ``m=4``
       gave 2.34 mV of sigma(VGS) against 2.40 mV with ``m=1``, where Pelgrom predicts 1.22 mV.
     - Blocks the release 1 mismatch proof wherever ``m=`` is used.
     - No instance carries ``m=``. Units are repeated instances with one draw each, as drawn in the
       layout (AqueductBias architecture, section Matching).
     - ``tests/test_montecarlo.py`` (copies of a device in one netlist under ``tt_mm`` with a fixed
       seed, where four parallel instances show about half the sigma of one).
       ``tests/test_layout.py::test_netlist_repeats_instances`` (the netlist writer repeats instances
       and writes no ``m=``).
   * - R10
     - With 40 samples the 20 % agreement check mostly measures sampling noise. A perfect breakdown
       fails it on 8.9 % of seeds for one output and on 19 to 53 % across eight outputs, while a
       breakdown 25 % wrong passes about a third of the time. At 200 samples a perfect breakdown fails
       on 0.3 % of seeds across all outputs.
     - Undermines the release 1 mismatch proof.
     - The 40-sample check in CI reads back every sample's delvto and compares the breakdown's linear
       prediction on the same draws. The plain 20 % comparison, with its chi-square interval, is made
       at 200 samples (AqueductBias architecture, section Monte Carlo).
     - Not yet covered. Step 3 (40-sample check in CI sample by sample, 200-sample make target).
   * - R11
     - The shorted-segment fault can pass the window row. At 1.414 uA at 85 C, shorting one of nine
       segments gives 1.591 uA, inside the 1.6 uA limit, while eight segments give 1.616 uA. With a TC
       trim holding 85 C at 1.36 uA, only six segments or fewer are caught.
     - Blocks release 2 if the sizer chooses too many segments.
     - The sizer caps the active segment count so that one shorted segment lifts the worst 85 C current
       at least 3 % above 1.6 uA. If no count meets this together with the TC trim, the window part of
       the fault stays a listed miss and LVS still catches it (AqueductBias architecture, section Window
       over temperature).
     - Not yet covered. Step 2 (segment cap in the core sizer). Release 2 (shorted-segment fault, once
       for the window row and once for LVS).
   * - R12
     - nfet_03v3_nvt has model bins only for L of 0.5 to 0.908 um. The bins at L of 8 to 25 um first
       assumed belong to another native device, and W 10 um, L 10 um stops ngspice with "could not find
       a valid modelname". The lvt devices stop at L of about 20 um.
     - Blocks every run with such a size.
     - ``aqueduct.pdk`` reads the bins from the model files, and the sizer refuses any size outside
       them (AqueductBias architecture, section Start-up).
     - ``tests/test_pdk.py`` (a length just inside and just outside each bin edge of nfet_01v8_lvt,
       pfet_01v8_lvt and nfet_03v3_nvt, read from the model files, with ngspice runs inside the native
       device's bins and 2 nm past its last edge). Partly covered for the sizer, which refuses sizes outside the bins
       through the kit reader. The core sizer follows in step 2.
   * - R13
     - The cascode alone at the output of the stand-in output stage gave 4.9 %/V at 1 MHz and 48 %/V at
       10 MHz (sf, -40 C), before any line capacitance.
     - Bounds the supply rows.
     - Included in the 8 %/V output budget of R5, with the cascode drain junction counted in the 8 fF
       (AqueductBias architecture, section Supply rejection).
     - Not yet covered. Step 4 (supply bench).
   * - R14
     - The CI time estimate omitted the planted faults, about 130 bench runs on top of the 225 of the
       limits, with about 2.8 s per run to load the library.
     - Reduces the CI time margin.
     - The budget counts the faults, 9 to 30 minutes on two workers against the 60-minute limit
       (AqueductBias architecture, section CI time).
     - Not yet covered. The CI log of each landing times the full run once the benches (steps 2 to 4)
       and the planted faults (step 2 and release 2) are in.
   * - R15
     - At the resistor corners (plus and minus 15 %) a plain PTAT current reaches 0.577 of its 27 C
       value at res high, -40 C and 1.63 at res low, 85 C, outside the window. A positive-TC series
       segment must carry at least 20 % of R to recover it. A plain PTAT core also misses the drift
       stretch row (103 % against 40 %).
     - Affects the resistor-corner crossing and a stretch row.
     - The sizer sizes the TC trim with the 20 % floor. The drift row is printed as unmet until the trim
       is in (AqueductBias architecture, section Window over temperature).
     - Not yet covered. Step 2 (crossing runs outside CI). Step 4 (TC trim, drift bench).

Cases of the second review
--------------------------

A second review of the plan found the following cases by reading and arithmetic alone. Nothing was
simulated for them. Both are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 40 35 20

   * - ID
     - Case
     - Rule in the plan
     - Status
   * - C1
     - No limit bounds the mismatch of the core. At -40 C the nominal output is 1.02 x 0.663 =
       0.676 uA, so a fall of 11 % reaches the 0.6 uA floor. A 5/1 pfet_01v8_lvt copy has a pair sigma
       of about 6.9 mV, which at gm/ID of 20 is about 14 % in the current fed to the array, common to
       every output. The window row runs without mismatch and the branch row cancels common
       errors, so roughly one block in five could have all outputs under 0.6 uA while every row passes.
     - Step 2 sizer. The sigma of the common current is bounded so that the process and supply spread
       plus 3 sigma stays within 0.6 to 1.6 uA, checked by Monte Carlo at -40 C and 85 C.
     - Not built yet. Listed in ``signoff/pending`` under ``aqueduct:sizer:sizing``.
   * - C2
     - The 100:1 bypass rule of R6 spends the whole 1 MHz limit instead of the core's 12 %/V share.
       1/101 of the ripple is 0.99 % on a source-gate voltage, 19.8 %/V at gm/ID of 20. With the 8 fF
       allowed at an output adding 7.4 %/V, the total is about 21 %/V in quadrature against the limit
       of 20.
     - Step 4 decoupling. Own-rail capacitance of at least 170 times the wrong-rail capacitance, more
       where the worst-corner gm/ID exceeds 20, checked against the 7.5 pF start-up budget before
       layout. This rule supersedes the 100:1 of R6.
     - Not built yet. Listed in ``signoff/pending`` under ``aqueduct:sizer:sizing``.
