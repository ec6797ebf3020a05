Design review findings
======================

The plan of the block was checked against the requirements before any design work, and its findings
R1 to R15 are listed in the Design review of the architecture. Each finding changed the plan. The table
below gives, for every finding, the case that failed, its severity, the fix now in the plan and the test
or run that covers it. A finding that no test covers yet names the step that will cover it. The steps
are the project's issues.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Step
     - Content
   * - step 1
     - Kit reader, output-unit sizer, layout and sign-off of ``mirror_array``
   * - step 2
     - The sizer, the reference core and the tree at DC
   * - step 3
     - Mismatch breakdown and Monte Carlo
   * - step 4
     - Start-up benches, crossings and the resistor-TC study
   * - step 5
     - Supply rejection, drift and decoupling
   * - step 6
     - Device generators proved one at a time, and ``bias_core`` drawn and extracted
   * - repairs before step 7
     - A headroom search that converges and the sizer's cost counted in decks, then ``bias_core``
       drawn to the kit's capm.10 with its bypass sized with its own wiring
   * - step 7
     - The whole block drawn, shielded and extracted, every row after extraction
   * - release 2
     - Layout of the whole block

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
     - ``benches/startup.sp`` under sign-off at every process corner and the four resistor
       crossings, every supply and temperature: 11.5 to 16.5 us on the schematic with junctions and
       the sized bypass, against 20 us. The ``open_leaker`` [[fault]] fails ``startup_settle``
       (``doc/startup.rst``).
   * - R2
     - The native leaker with its gate on VSS acts as a source follower. At fs, -40 C it gives
       10.6 nA/um with its source at 0 V and about 1 pA at 0.25 V, so it lifts the NMOS line only to
       0.11 to 0.26 V for any width from 1 to 85 um and then switches off.
     - Blocks ``startup_settle``.
     - The leaker becomes the weak pull-up of the sense node, with its gate tied to its source. The
       core-current copy must exceed its largest current (1.34 uA at W/L 0.42/0.9, sf, 85 C), and its
       smallest (0.28 nA, fs, -40 C) must charge the sense node within about 5 us (AqueductBias
       architecture, section Start-up).
     - The gate-on-source leaker failed in step 4. Its body effect on the rising sense node cut its
       current from 0.28 nA to 9 pA by 0.3 V at fs, -40 C, and the start-up bench never settled at
       ss and fs, -40 C, and took up to 21.7 us at tt, -40 C. The leaker now has its gate on VSS, 1 Mohm under its source and a PMOS
       mirror onto the sense node, which gives 29.0 nA to 231 nA over the tabled conditions. The sizer
       simulates that current at every condition (``aqueduct.sizing.startup.leaker_currents``, checked
       against a second simulation of the native and the mirror apart in
       ``tests/test_tree_sizing.py::test_leaker_current_against_the_native_alone``) and sizes the sense
       copy to sink twice the largest
       (``tests/test_tree_sizing.py::test_sense_width_follows_largest_leak``, both orders). The sense
       node stays under 0.1 V with the core running at every headroom case
       (``tests/test_bias_tree.py::test_record_meets_headroom_and_startup``). The start-up benches
       meet both rows on the schematic (``doc/startup.rst``).
   * - R3
     - The zero-state row as first written cannot fail. A DC sweep of VDD has no capacitors and
       reaches 0.83 to 1.22 uA at every corner even without the leaker. A settle time referred to the
       final current also passes a hung core, since 4.5 pA never falls below 90 % of 4.5 pA.
     - Blocks release 2, because the opened-leaker fault could not be caught.
     - The zero-state row is a 1 ms transient ramp from all-zero, judged at its end. ``settle_us`` is
       referred to 90 % of a separate DC operating point, and a run that never crosses it prints a
       failing value. The opened-leaker fault targets ``startup_settle`` (AqueductBias architecture,
       section Verification).
     - ``benches/slowramp.sp`` (a 1 ms ramp from all-zero, judged at its end) gives at least 0.772 uA
       at every corner, supply and temperature on the schematic. ``benches/startup.sp`` refers each
       output to its own operating point and prints 1000 us when an output ends below 90 % of it
       (``tests/test_startup.py``, with stand-in outputs of known ramps). The ``open_leaker``
       [[fault]] is caught by ``startup_settle`` at 54 of 81 points.
   * - R4
     - A quarter-aspect cascode bias diode raises the cascode gate by n UT ln 4 (about 47 mV) in weak
       inversion, while saturation needs about 4 UT (80 to 123 mV). On a sketch at tt the NMOS devices
       had 45 to 56 mV of VDS, the PMOS devices 54 to 69 mV, and M2 sat only 10 to 15 mV above its
       resistor drop. The core ran at 0.716 uA instead of 1.057 uA (32 % low) at 27 C, 1.2 V.
     - Blocks the output window and line regulation rows.
     - The M2-side cascode has its own bias, lifted by a matching resistor segment. The sizer refuses
       any main device with less than its saturation voltage plus 50 mV at any corner (AqueductBias
       architecture, sections Reference core and Headroom at 1.08 V).
     - The M2-side cascode bias carries a copy of the resistor chain. The sizer judges every main
       device's drain-source voltage less vdsat at the four process corners crossed with nominal, high
       and low resistors, at -40 C and 85 C and 1.08 V, with the simulator's resistor TC, with the
       card's, and with the array fed 3 sigma high, and refuses a margin under 50 mV with nominal
       resistors (``aqueduct.sizing.headroom.headroom_met``,
       ``tests/test_tree_sizing.py::test_headroom_rule_around_50_mv`` and
       ``::test_least_margin_both_orders``). At the resistor crossings the sizing keeps 50.4 mV
       (``tests/test_bias_tree.py::test_headroom_rule_holds_at_the_resistor_crossings``,
       ``doc/crossings.rst``). ``benches/schematic/headroom.sp`` prints the margin of
       every main device, and ``aqueduct crossings`` runs it at every process and resistor corner.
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
     - ``benches/supply.sp`` under sign-off at every corner, supply and temperature, the four
       resistor crossings included, on the schematic with the junctions of the array's drawn stacks on
       every output: 3.70 to 10.92 %/V. The bypass stage holds the schematic to 12 %/V, which leaves the
       output lines 8 %/V (``doc/supply.rst``). ``tests/test_supply_drift.py`` checks the bench against
       2 pi f C / I on a stand-in with a known capacitor at each output. The 10 MHz stretch row stays
       unmet (19.7 to 97.7 %/V, on ``signoff/pending``). Release 2 (supply bench on the extracted
       ``bias_tree``, shield and ring check of the shield net).
   * - R6
     - With 20:1 own-rail to wrong-rail bypass, 1/21 (4.8 %) of the ripple reaches a gate line at high
       frequency, which is 95 %/V at gm/ID of 20. With gm of 13.6 uS and 10 fF on the wrong rail the
       ripple was 13.5 %/V at 1 MHz and 78 %/V at 10 MHz.
     - Blocks ``supply_sensitivity_1mhz``.
     - Own-rail capacitance of at least 100 times the extracted wrong-rail capacitance, bounded by the
       start-up charge budget of about 7.5 pF across the PMOS gate and mirror lines (AqueductBias
       architecture, section Supply rejection). The 100:1 ratio is superseded by the 170:1 rule of case
       C2 below.
     - The ratio rule gave way to sizing by simulation (L1). The bypass stage
       (``aqueduct.sizing.bypass``) adds capacitance to the line with the largest share of the 1 MHz
       figure until all 81 points hold 12 %/V, and the start-up bench at the capacitor-high corners
       bounds the total (13.3 to 16.5 us). ``tests/test_bypass.py`` runs the stage on figures just
       under and just over the target and on start-up times just under and just over 20 us. The
       supply bench under sign-off covers the result (``doc/supply.rst``).
   * - R7
     - A PMOS gate line sits 0.3 to 0.76 V below VDD, where a pfet MOS capacitor is in depletion. A
       20 x 20 um pfet_01v8_lvt capacitor gave 0.78 to 1.4 pF, 27 to 46 % of its 3.0 pF in inversion.
     - Erodes the 1 MHz margin and can block it at the cold corners.
     - PMOS lines use cap_mim_m3_1 capacitors to VDD placed over the devices, or MOS capacitors sized
       from the worst-corner C-V (AqueductBias architecture, section Decoupling).
     - PMOS lines take cap_mim_m3_1 to VDD only. NMOS lines take nfet_01v8_lvt MOS capacitors under
       MIM, sized from the C-V bench (``aqueduct.analysis.capacitance``) at the line's voltage at the
       three worst points (7.15 fF/um2 on IREF, against 8.33 in strong inversion).
       ``tests/test_capacitance.py`` checks the bench against W L Cox in strong inversion and the MIM
       against the card's area capacitance, both by hand.
   * - R8
     - A gate source is not an exact threshold shift for pfet_01v8_lvt. A 1 mV delvto moves VSG by only
       0.86 to 0.89 mV (0.873 mV at W/L 5/1, 1 uA, tt). Uncorrected, the breakdown of a PMOS-dominated
       tree gave 8.48 % against 7.59 % from 200 Monte Carlo samples, 12 % high.
     - Weakens the release 1 mismatch proof.
     - Every gate sensitivity is scaled by its device's dVGS/d(delvto), measured with an ``alter`` of
       delvto in a second deck (AqueductBias architecture, section Mismatch breakdown).
     - ``aqueduct.analysis.breakdown`` scales every gate sensitivity by dVGS/d(delvto) from a deck of
       its own (0.88 to 0.93 for the tree's pfet_01v8_lvt devices).
       ``tests/test_breakdown.py::test_pmos_share_against_delvto_difference`` sets M4's corrected
       share against a 1 mV delvto difference in a second simulation of the tree, within 5 %.
       ``::test_mirror_against_hand_calculation`` checks both devices of a two-transistor mirror
       against gm/ID times A / sqrt(W L).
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
     - ``make test`` runs ``aqueduct mismatch`` with 40 samples, and
       ``tests/test_mismatch_proof.py::test_prediction_tracks_each_sample`` requires the slope of
       every output within 0.1 of one and the residual under 0.2 (seed 1: slopes 0.991 to 0.996,
       residuals 0.017 to 0.019). ``make mismatch200`` decides the 20 % agreement of sigmas with
       chi-square intervals (seed 1: ratios 0.96 to 1.05, every output within). Figures in
       ``doc/mismatch.rst``.
   * - R11
     - The shorted-segment fault can pass the window row. At 1.414 uA at 85 C, shorting one of nine
       segments gives 1.591 uA, inside the 1.6 uA limit, while eight segments give 1.616 uA. With a TC
       trim holding 85 C at 1.36 uA, only six segments or fewer are caught.
     - Blocks release 2 if the sizer chooses too many segments.
     - The sizer caps the active segment count so that one shorted segment lifts the worst 85 C current
       at least 3 % above 1.6 uA. If no count meets this together with the TC trim, the window part of
       the fault stays a listed miss and LVS still catches it (AqueductBias architecture, section Window
       over temperature).
     - ``aqueduct.sizing.resistor.segment_cap``, with
       ``tests/test_tree_sizing.py::test_segment_cap_at_the_review_point`` (the review's own numbers,
       where 1.414 uA gives a cap of 7 with the 3 % margin and 8 without it) and
       ``::test_segment_cap_with_trim_by_hand``. The shorted-segment fault itself is not yet built.
       Release 2 (once for the window row and once for LVS).
   * - R12
     - nfet_03v3_nvt has model bins only for L of 0.5 to 0.908 um. The bins at L of 8 to 25 um first
       assumed belong to another native device, and W 10 um, L 10 um stops ngspice with "could not find
       a valid modelname". The lvt devices stop at L of about 20 um.
     - Blocks every run with such a size.
     - ``aqueduct.pdk`` reads the bins from the model files, and the sizer refuses any size outside
       them (AqueductBias architecture, section Start-up).
     - ``tests/test_pdk.py`` (a length just inside and just outside each bin edge of nfet_01v8_lvt,
       pfet_01v8_lvt and nfet_03v3_nvt, read from the model files, with ngspice runs inside the native
       device's bins and 2 nm past its last edge) and
       ``tests/test_bias_tree.py::test_sized_devices_lie_in_their_bins``. The sizer checks every device
       it sizes against the kit's bins.
   * - R13
     - The cascode alone at the output of the stand-in output stage gave 4.9 %/V at 1 MHz and 48 %/V at
       10 MHz (sf, -40 C), before any line capacitance.
     - Bounds the supply rows.
     - Included in the 8 %/V output budget of R5, with the cascode drain junction counted in the 8 fF
       (AqueductBias architecture, section Supply rejection).
     - ``benches/supply.sp`` on the schematic, whose array segments carry the junctions of their drawn
       stacks, including the cascode drain on each output. A trial deck with ideal 100 pF on every core
       line left 23.1 %/V at 10 MHz (ss, resistors high, -40 C, 1.08 V), which is the output node's own
       share (``doc/supply.rst``). Release 2 (supply bench after extraction).
   * - R14
     - The CI time estimate omitted the planted faults, about 130 bench runs on top of the 225 of the
       limits, with about 2.8 s per run to load the library.
     - Reduces the CI time margin.
     - The budget counts the faults, 9 to 30 minutes on two workers against the 60-minute limit
       (AqueductBias architecture, section CI time).
     - Not yet covered. The CI log of each landing times the full run once the benches (steps 2 to 5)
       and the planted faults (step 4 and release 2) are in.
   * - R15
     - At the resistor corners (plus and minus 15 %) a plain PTAT current reaches 0.577 of its 27 C
       value at res high, -40 C and 1.63 at res low, 85 C, outside the window. A positive-TC series
       segment must carry at least 20 % of R to recover it. A plain PTAT core also misses the drift
       stretch row (103 % against 40 %).
     - Affects the resistor-corner crossing and a stretch row.
     - The sizer sizes the TC trim with the 20 % floor. The drift row is printed as unmet until the trim
       is in (AqueductBias architecture, section Window over temperature).
     - The sizer sizes the TC trim. Its fraction of R is chosen for the least window spread under the
       card's TC and is capped at 0.6 (S1). Sign-off judges every row at four resistor crossings
       (ss and ff, each with resistors and capacitors high and low), and ``aqueduct crossings`` runs
       the dc bench at both resistor corners against every process outside CI
       (``doc/crossings.rst``). ``benches/drift.sp`` under sign-off at the nine corners gives 19.7 to
       21.7 % against the stretch row's 40 % with the simulator's resistor TC; with the card's TC it is
       missed at ss with resistors high (``doc/supply.rst``).

Second round
------------

A second round of findings is given in the Design review of the architecture, section Second round.
C1 and C2 came from a second reading of the plan against the requirements. S1 to S3 came from the
measurements made on the signed-off mirror array, and the runs behind S1 and S2 were single-thread
ngspice 45 runs on the combined sky130 library. S4 to S7 came from a further reading of the changed plan,
in which cases were worked through the changed sections with single-thread ngspice 45 runs. Each finding
changed the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 35 14 26 20

   * - ID
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - C1
     - No limit bounded the mismatch of the core. At -40 C the nominal output is 1.02 x 0.663 =
       0.676 uA, only 11 % above the 0.6 uA floor. A 5/1 pfet_01v8_lvt pair has an offset sigma of
       about 6.9 mV, which is 14 % of current at gm/ID of 20 before the NMOS pair is counted, and
       the error is common to every output. The window row runs without mismatch and the branch row
       cancels common errors, so about one block in five could have every output under 0.6 uA while
       every row passes.
     - Blocks the window over mismatch.
     - The sizer bounds the sigma of the common current so that the nominal current, its process and
       supply spread and 3 sigma stay inside 0.6 to 1.6 uA at -40 C and 85 C, and a Monte Carlo at
       both temperatures checks the bound (AqueductBias architecture, section Matching).
     - The sizer estimates the common-current sigma from the NMOS pair, the PMOS mirror, the PMOS
       copy into the array, the resistor and the array's reference unit
       (``aqueduct.sizing.matching.sigma_parts``, with a hand calculation in
       ``tests/test_tree_sizing.py::test_sigma_parts_by_hand``). It bounds that sigma so that
       3 sigma keeps the simulated window inside 0.6 to 1.6 uA at -40 C and 85 C, with and without
       the card's TC (``aqueduct.sizing.matching.sigma_bound_pct``,
       ``::test_sigma_bound_picks_tighter_temperature``), and records both in
       ``build/bias_tree.json``. The project's row ``output_window_mismatch`` in
       ``signoff/bias_tree.toml`` has sign-off run the dc bench over 40 mismatch samples at -40 C and
       85 C at tt. On the schematic every output stays between 0.838 and 1.106 uA. The row stays
       pending until the block has a layout.
   * - C2
     - The 100:1 bypass rule of R6 spends the whole 1 MHz limit on the core instead of its 12 %/V
       share. A ratio of 100 leaves 0.99 % of the ripple on a source-gate voltage, which is 19.8 %/V
       at gm/ID of 20. With the 8 fF allowed at an output adding 7.4 %/V, the sum in quadrature is
       about 21 %/V against the limit of 20, and the excess shows only after extraction.
     - Blocks ``supply_sensitivity_1mhz``.
     - Own-rail capacitance is at least 170 times the wrong-rail capacitance, scaled up by the
       worst-corner gm/ID over 20 where that is higher, and is checked against the start-up charge
       budget of about 7.5 pF before layout. This rule replaces the 100:1 of R6 (AqueductBias
       architecture, section Supply rejection).
     - The ratio rule gave way to sizing by simulation (L1). The bypass stage holds the schematic to
       12 %/V, 8 %/V under the limit, at all 81 points with the junctions of every device
       (``tests/test_bypass.py``, ``doc/supply.rst``), and ``benches/supply.sp`` under sign-off gives
       10.92 %/V at worst. Release 2 (supply bench on the extracted ``bias_tree``).
   * - S1
     - ngspice 45 drops the model card's tc1 and tc2 on res_xhigh_po, whose body is a resistor valued
       by an expression of its own voltage. A 1.41/20 um resistor read 29.587, 29.591 and
       29.581 kohm at -40 C, 27 C and 85 C. Sign-off therefore judges a plain PTAT core, while the
       card's TC would spread the current by a factor of 2.83 over temperature and resistor corners,
       where the window allows 2.67.
     - Blocks the crossings on silicon, and sign-off cannot see it.
     - A res_generic_nd trim (tc1 of +1.42e-3 /K in simulation) carries a fraction of R chosen for the
       least spread under the card's TC. A study of the project's own reruns the window with the
       card's TC applied through each res_xhigh_po body's length (AqueductBias architecture, section
       Window over temperature).
     - The sizer chooses the res_generic_nd trim fraction for the least window spread under the
       card's TC (``aqueduct.sizing.resistor.card_spread`` and ``choose_trim_fraction``).
       ``tests/test_tree_sizing.py::test_card_spread_of_plain_xhigh_by_hand`` reproduces the review's
       2.09 and 2.83. Every headroom and window run of the sizer is made with the simulator's TC and
       again with the card's TC, which is applied through the length of each res_xhigh_po body
       (``tests/test_bias_tree.py::test_card_tc_stretches_only_xhigh_bodies``). ``aqueduct study
       resistor-tc`` reruns the dc bench at -40 C and 85 C at every process and resistor corner with
       each res_xhigh_po body stretched by the card's TC, and reports the window with and without it
       (``doc/crossings.rst``). ``tests/test_passives.py`` checks the stretch against the card's formula
       by hand and fails a netlist with no res_xhigh_po. The crossing corners are in
       ``signoff/bias_tree.toml``.
   * - S2
     - Copies of the block in one deck do not scale. One deck of the mirror array took 5.1 s for one
       copy, 11.5 s for 25 and 59 s for 50, and 200 copies had not finished after 15 minutes, which
       is longer than 200 single runs.
     - Blocks the 200-sample target and slows CI.
     - Samples run in chunks of about 20 copies, each chunk with its own fixed seed, in parallel at
       one thread each. 200 samples took 14 s on 8 cores (AqueductBias architecture, section CI
       time).
     - ``aqueduct.analysis.montecarlo`` runs chunks of copies through spicelib's ``SimRunner``, in the
       chunk size that the committed record ``tables/benchmark.json`` chose, and ``make mismatch200``
       runs 200 samples. ``make benchmark`` times 20 samples in chunks of 1, 2, 5, 10 and 20 and
       chose 2 (11.3 s CPU, against 34.2 s for one chunk of 20). With decks that read only the
       continuous models, small chunks cost less than large ones for this block, the reverse of this
       finding (``doc/mismatch.rst``, ``tests/test_benchmark.py``).
   * - S3
     - Output compliance was judged at sf, -40 C alone, with the unit drain held at 0.2 V. The unit
       needs 0.184 V at tt, 27 C, so a fixed bias leaves it near triode there, and the other corners
       at -40 C were not checked.
     - Degrades ``output_window`` and ``branch_mismatch``.
     - Compliance is judged at the four process corners at -40 C and 85 C with the cascode bias that
       the core generates (AqueductBias architecture, section Headroom at 1.08 V).
     - The array's cascode gate (NCAS) is made in the core by a diode of the array's cascode over a
       resistor of the same res_xhigh_po and res_generic_nd mix as the core's, so the unit drain sits
       at a fixed multiple of the core's PTAT voltage. The sizer judges the unit and cascode margins
       at each corner, as in R4, and ``benches/schematic/headroom.sp`` prints the array's worst unit
       and cascode margins.
   * - S4
     - The kit models no mismatch for res_generic_nd. Two 1/20 um trims under ``tt_mm`` at 1 uA both
       read 2.359882 mV. At x = 0.6 the trim carries 60 % of R, and its mismatch would move the
       common current one for one with that share, unseen by the breakdown and by Monte Carlo. The
       res_xhigh_po body draw sits in a behavioural source, where a readback of delvto cannot see it.
     - Degrades the window over mismatch and the 40-sample proof.
     - The breakdown lists the trim as a contributor the kit does not model, never as a zero.
       Resistor body draws are read back from the voltage and current at the operating point
       (AqueductBias architecture, sections Window over temperature and Monte Carlo).
     - The sizer records the trim as a contributor the kit does not model. The breakdown lists every
       res_generic_nd trim with its sensitivity and no share
       (``tests/test_breakdown.py::test_tree_lists_the_trims_as_not_modelled``,
       ``tests/test_mismatch_proof.py::test_trims_are_listed_and_never_zero``). The Monte Carlo reads
       each res_xhigh_po segment's value back from its voltage and current, and the sample-by-sample
       check uses those values.
   * - S5
     - ``set rndseed`` in ``.control`` or in ``.spiceinit`` does not fix the kit's draws. One delvto
       read +5.11 mV in one run and -1.96 mV in the next. Only ``.option seed`` repeats them.
     - Blocks a reproducible proof in chunks.
     - Every chunk deck carries ``.option seed=`` with its own value (AqueductBias architecture,
       section Monte Carlo).
     - ``tests/test_chunks.py::test_one_chunk_repeats_and_two_share_no_draw`` reruns one chunk for
       identical draws and finds no draw shared between two chunks.
   * - S6
     - The corners of res_generic_nd are plus and minus 10 % in the combined library (120 plus or
       minus 12 ohm/sq), not 7 %. Under the card's TC the spreads become 2.51, 2.24 and 1.99 at
       x = 0.2, 0.4 and 0.6. At x = 0.6 this leaves a factor of 1.34 for process, supply and
       3 sigma, so the common-current sigma must be about 3 % or less.
     - Degrades the window and its common-current bound.
     - The sizer reads the resistor corners from the kit's parameter files, as it does the mismatch
       constants, and derives x and the bound from them (AqueductBias architecture, section Window
       over temperature).
     - ``aqueduct.pdk.ResistorData`` reads the corner spreads of both resistors and the cards' TCs
       from the kit's parameter and model files. ``tests/test_resistors.py`` checks them against the
       numbers in those files and fails on garbled or missing copies.
   * - S7
     - Compliance was planned at the card-TC current of 0.68 uA, but at sf, -40 C the signed-off
       netlist carries 0.79 uA as plain PTAT and 0.84 uA with a trim of 0.6. The plan's unit of
       2.34/12.4 with a 4/1 cascode keeps 72 mV at 0.68 uA, 46 mV at 0.84 uA and 30 mV at 0.95 uA
       (the upper 3 sigma at a common sigma of 4 %).
     - Degrades ``output_window`` and ``branch_mismatch`` at sf, -40 C.
     - Compliance is judged at the current each netlist carries at each corner, up to its upper
       3-sigma common current, with both resistor TCs (AqueductBias architecture, section Headroom at
       1.08 V).
     - The sizer's headroom runs feed the array 3 sigma of common current above what the netlist
       carries at each corner, with both TCs, and the array cascode's length is one of their knobs.
       The unit's compliance is judged again in those runs, not at a fixed drain voltage.

Release 2 round
---------------

Before the layout of release 2, the plan was read once more with the requirements and the landed
schematic, and four findings (L1 to L4) were worked on the landed netlists with single-thread ngspice
45 runs on the combined sky130 library. They are given in the Design review of the architecture, section
Release 2 round.

.. list-table::
   :header-rows: 1
   :widths: 5 35 14 26 20

   * - ID
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - L1
     - The schematic's transistors carry no drain or source areas, so the kit gives them no junctions.
       With the areas of a folded layout written in, the 1 MHz supply sensitivity at tt, 27 C, 1.2 V
       rose from 28.9 to 46.4 %/V without bypass. The drains of the wide PMOS cascodes put 77 fF from
       VDD on IREF, 34 fF on M1's gate line and 9 fF on PG. A 170:1 bypass rule then needs about
       40 pF, and at capacitors high the start-up took 18.9 us at ss, resistors high, -40 C, 1.08 V.
     - Blocks ``supply_sensitivity_1mhz`` after extraction, or the area row.
     - Every transistor in the netlist carries the areas and perimeters of its drawn fingering. The
       bypass is sized by the supply bench on that netlist at the worst corners and bounded by the
       start-up bench at the capacitor-high corners. Only the lines that need it are bypassed, and the
       copy's cascode is narrowed to cut IREF's junction (AqueductBias architecture, section
       Decoupling).
     - Every transistor line carries ``ad``, ``as``, ``pd`` and ``ps`` from
       ``aqueduct.diffusion.fingered``, the function the layout generators use
       (``tests/test_junctions.py``: one, two and three fingers against the arithmetic by hand, and
       every transistor of the block). In the sizing of commit cc157ad the headroom search narrowed the
       copy's cascode from twice the core's cascodes to 98.75 um, and the bypass stage put 8.29 pF on
       IREF alone. On the schematic the 1 MHz figure is 3.76 to 11.68 %/V and start-up 9.9 to 14.3 us
       (``signoff run signoff/bias_tree.toml`` on that tree), and the estimated area is 14,518 um2
       (``doc/supply.rst``). With the drawn core extracted in its place (``aqueduct wiring`` at
       cc157ad), the worst point reads 15.52 %/V, and the bypass stage sized again adds 3.69 pF on NCAS
       and PG (``doc/bias_core.rst``, ``doc/wiring_report.md``). After extraction of the drawn
       ``bias_tree`` (``signoff run signoff/bias_tree.toml`` on the block of commit a40ffce) the 1 MHz
       row holds 4.73 to 11.59 %/V over all 81 points (worst at sf, -40 C, 1.08 V, against 8.83 on the
       schematic) and start-up 9.4 to 13.7 us at every point (``doc/extraction_report.md``).
   * - L2
     - ``benches/dc.sp`` read its headroom margins through device paths
       (``@m.xdut.xcore.xm1...[vdsat]``) and inner nets. Extraction renames both, and on the extracted
       array the deck printed 34 "no such device or model name" lines and exited 0, which voids the
       run in sign-off.
     - Blocks ``output_window`` and the half-width fault after extraction.
     - Every bench that sign-off runs prints only figures read at the block's ports. The margins move
       to a bench of the project's own, run on the schematic (AqueductBias architecture, section
       Verification).
     - ``benches/dc.sp``, ``line.sp``, ``match.sp``, ``startup.sp`` and ``slowramp.sp`` read load
       currents and the supply current only. The margins are printed by
       ``benches/schematic/headroom.sp``, which ``aqueduct crossings`` and ``aqueduct study
       resistor-tc`` run, and the sizer prints the same margin lines in its own decks.
       ``tests/test_port_benches.py::test_every_signoff_deck_reads_the_same_figures_after_renaming``
       runs each sign-off deck on the bias_tree netlist and on a flat copy with every device numbered
       afresh and every inner net renamed (``xcore/ng`` becoming ``xcore_ng``), and requires the same
       figures and no error line. ``::test_schematic_headroom_deck_fails_after_renaming`` shows that
       the margin deck voids its run on such a copy. Release 2 (every bench after extraction).
   * - L3
     - The half-width and opened-leaker faults patch only the netlist writer. The layout writer draws
       from the sized object, so the GDS stays whole, and once the rows run on the extracted netlist
       OUT1 reads 0.981 uA against 0.447 uA on the patched schematic. Only LVS would see the fault.
     - Blocks release 2, because no fault would make its row fail.
     - Both faults are planted in the sized object, so that schematic, GDS and extraction agree and
       LVS passes. Only the shorted segment is planted in the layout writer alone, because it must
       fail LVS (AqueductBias architecture, section Releases).
     - The half-width output is planted in the sized object (``tests/faults/half_width_output.py``
       gives output 1 one segment of two, and ``aqueduct build`` writes and draws it so), and the
       opened leaker in the device list from which both the core's netlist and its drawing are
       written (``tests/faults/open_leaker.patch``). In the sign-off run of commit a40ffce each fault's
       copy is extracted and matches its schematic uniquely, and the rows fail after extraction: OUT1
       at 0.384 uA on ``output_window`` (ff, resistors high, -40 C, 1.08 V) and no settling at 66 of 81
       points on ``startup_settle`` (``doc/bias_tree.rst``, section Planted faults).
   * - L4
     - The plan interleaves the tree's PMOS copy with M3 and M4 inside the core and lets IREF leave
       the core, but bias_core's netlist has the ports VDD, VSS, PG, PC and NCAS and no copy. Drawn
       as planned, the core would hold devices and a pin that its schematic lacks.
     - Blocks LVS of ``bias_core``.
     - The copy and its cascode move into ``bias_core``, with IREF as a port, and PG and PC become
       inner nets (AqueductBias architecture, section Layout).
     - ``bias_core`` holds the copy and its cascode and has the ports VDD, VSS, IREF and NCAS
       (``tests/test_junctions.py::test_the_core_holds_the_copy_and_feeds_iref``). The core is drawn
       with the copy interleaved between M3 and M4 on one centroid and IREF labelled at the top edge,
       and ``signoff run signoff/bias_tree.toml --only drc,lvs,pex,lef,rebuilt`` at commit 18a49a6
       passes drc, lvs, pex, lef and rebuilt for ``bias_core`` (``doc/bias_core.rst``).

Layout round
------------

After ``bias_core`` was drawn in step 6, the plan was measured against the drawn core and read again,
and five findings (L5 to L9) were taken into it. They are given in the Design review of the
architecture, section Layout round. L10 was found in the repair of ``bias_core`` that followed.

.. list-table::
   :header-rows: 1
   :widths: 5 35 14 26 20

   * - ID
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - L5
     - Every MIM unit of the drawn core breaks the kit's capm.10, with 451 edges of diff, tap, poly,
       li1 and met1 inside capm, and neither deck that sign-off runs holds the rule.
     - Blocks tape-out of ``bias_core``.
     - Each capm lies inside its MOS capacitor's channel or over bare field, and the project holds
       capm.10 in a rule script of its own that sign-off runs (AqueductBias architecture, section
       Layout).
     - ``rules/capm.drc``, the project's script of the rule, which ``tests/test_capm_rule.py`` runs on
       every cell that sign-off judges as ``make views`` built it (no straddle on the core of commit
       c548f57, where the core of 9a54ac4 gave 215 markers), on the stacked bypass unit ``mim_on_nfet``
       with its capm moved 1 um across the diffusion edge and with a met1 stripe under it (each fails),
       and on a garbled and a missing GDS (each fails). Each MIM unit is stacked in its MOS capacitor's
       channel (``mim_on_nfet`` and ``mim_on_pfet`` pass drc and lvs alone). Sign-off cannot run the
       script itself, because it takes own decks for a block only, which ``signoff/pending`` lists.
   * - L6
     - The matched groups of the drawn core are not covered alike by capm, met3 and met4, and the
       pair row's dummies sit off the units' pitch.
     - Degrades branch and common-current mismatch.
     - No capm, met3 or met4 over a matched group unless every unit is covered alike, every dummy
       at the units' pitch, both checked by the drawing.
     - ``aqueduct.layout.matching``, called by the drawings of ``bias_core`` and ``mirror_array``.
       ``tests/test_core_layout.py`` covers one unit of the M1 and M2 row under met4 (fails), a dummy
       moved by one grid step (fails), and the built core's groups (pass). The M1 and M2 units are single
       fingers with dummies framed to the units' pitch, and no spine passes over a matched row.
   * - L7
     - The drawn core's wiring moves the worst 1 MHz figure from 11.70 to 15.93 %/V, and a table of
       the lines' capacitance to the rails alone would miss most of it.
     - Blocks the core's 12 %/V share after extraction.
     - Sensitive spines between spines of their own rail, and every coupling of the extracted core
       above 0.5 fF in a committed wiring table that the bypass stage adds to the schematic.
     - The spines of ``bias_core`` run in two groups, M1's gate line and M2's source between VSS
       spines at the left edge and PG and PC between VDD spines at the right edge (``doc/bias_core.rst``).
       ``aqueduct wiring`` writes ``tables/wiring.json`` and the bypass stage adds it. At commit c548f57
       the extracted core in the schematic tree holds 11.18 %/V at worst over all 81 points (sf, -40 C,
       1.08 V; ``doc/wiring_report.md``). The staleness test,
       ``tests/test_wiring_table.py::test_the_committed_table_matches_the_core_just_built``, is a listed
       miss. With the committed table, made from the core of the sizing before, it passes at commit
       c548f57 (10.78 against 11.18 %/V at sf, -40 C, 1.08 V), but a table made from the same core
       misses: even on the extraction that made a table the two figures differ by 0.63 %/V, because the
       extracted core's devices alone read 0.88 %/V over the schematic's at that point (9.59 against
       8.71 %/V with no wiring), while the table matches the schematic with every extracted capacitor
       within 0.1 %/V. The gap is the schematic's transistors against the drawn fingers (L11). With
       the whole block drawn and extracted, the 1 MHz row holds 11.59 %/V at worst (sf, -40 C, 1.08 V)
       in the sign-off run of commit a40ffce. Removing one group of wiring capacitors at a time from
       the same extracted netlist (``doc/extraction_report.md``, runs of commit 5ad6778) shows IREF's
       wiring moving it most (10.36 %/V without it) and the rest of the core's next (11.02 %/V).
   * - L8
     - Side by side the core and the array take about 20,600 um2 of the 20,000 um2 area row.
     - Blocks the area row.
     - The array sits in a band under the core, which is budgeted at 13,000 um2.
     - ``bias_core`` is 79.56 by 161.72 um, 12,866 um2, at commit c548f57 (sign-off's
       ``bias_core.area_um2``). ``bias_tree`` is drawn with the array in a band under the core, 81.32 by
       232.66 um, 18,920 um2 at commit a40ffce (sign-off's ``bias_tree.area_um2``, inside the 19,000 um2
       budget), and the sizer's estimate is that drawing (``tests/test_bypass.py``). A VDD track runs
       on both sides of every output inside the array, and each output's extracted capacitance to
       VSS-referenced nets is 1.14 to 1.76 fF against the 8 fF budget (``doc/extraction_report.md``).
   * - L9
     - The headroom search of step 6 ran 3,424 of the sizer's 3,870 decks and stopped at its round
       cap in both passes without converging (least margins 48, 50, -135, 47, 49 and 50 mV in the
       second), so the sizing was whatever the last round left.
     - Makes CI slow and the sizing arbitrary.
     - The search ends when every judged case holds the rule or stops with an error that names the
       binding cases, undoes a round that lowers the least margin and halves its step, searches the
       binding cases from the start, starts from the tables' prediction, reruns a false point, and
       the sizer counts its decks by stage (AqueductBias architecture, section Sizing).
     - ``aqueduct.sizing.headroom.converge`` (``doc/bias_tree.rst``, section Headroom search).
       ``tests/test_headroom_search.py`` runs it on stand-in margin functions: a known optimum within
       the count, one that cannot reach 50 mV, a lowering round in both orders, two cases that trade
       at a kink until the grid, a late case that joins, a false trial step and a false difference.
       ``tests/test_tree_runner.py`` holds a node at 3 kV to be rerun from every start and never
       taken, and a deck that exits with an error to fail its stage naming its log. The sizing of
       commit cc157ad converges in 18 simulated rounds to 50.14 mV over all 96 cases, and the sizer
       runs 1,071 decks (``tests/test_tree_sizing.py::test_sized_tree_counts_its_decks_by_stage``
       holds them to 1,200).
   * - L10
     - The small-signal solve of the core with its wiring can be wrong by a factor of 3 to 350 and
       still look plausible. At commit c548f57 sign-off's supply bench gave 1618 %/V on the schematic
       at ss, resistors low, 85 C, 1.2 V with the default solver and a shunt on every node, where
       KLU gave 4.61; on the extracted core KLU without the shunt gave 712 %/V at 160 kHz at sf, 85 C,
       1.2 V, where a transient run with a 10 mV sine on VDD measured 8.14 %/V; on the schematic with
       the wiring table the default solver gave 249 %/V at 160 kHz at ff, resistors high, -40 C,
       1.08 V, where a transient run measured 12.9 and KLU 12.8. The sizer's bypass stage stepped on
       such a figure once (55.8 %/V), which drew five capacitor units where one held.
     - Makes the 1 MHz row and the bypass sizing untrustworthy, and can hide a real miss or add area.
     - Sign-off solves with KLU and a shunt of 1e15 ohm from every node to ground, which matched the
       transient runs in every case tried. The sizer's decks, which run without sign-off's
       compatibility mode, use the shunt with the default solver, because the sizing with KLU stalled
       at 84 %/V at ff, -40 C, 1.2 V and was not checked by a transient run.
     - Open. The cause of the ill-conditioning was not found. A bench that takes both solvers and
       settles their disagreement by a transient run is the next step.
   * - L11
     - The schematic gives a fingered transistor its whole width, and the kit's models are binned and
       shifted by the width they are given, while the layout draws, and Magic extracts, each finger
       at the finger's width. A pfet_01v8_lvt of 11.87 um and L 2 um carries 9 % less current than two
       fingers of 5.935 um at the same bias, so the PMOS bias copies of the extracted core carry about
       10 % more than the schematic's and NCAS sits 42 mV higher (0.847 against 0.804 V at sf, 85 C,
       1.2 V). This is the gap that makes the staleness test of L7 a listed miss: with the schematic's
       transistors put in the extracted core, its 1 MHz figure falls from 9.59 to 8.70 %/V, the
       schematic's own.
     - Makes every row judged after extraction differ from the schematic that the sizer sized.
     - Each fingered transistor written as its finger repeated (``m`` and the kit's ``mult``, which
       scales its mismatch), which ngspice solves exactly as the fingers drawn side by side.
     - Open. Tried in the repair of ``bias_core`` and withdrawn: the sizer then widened the PMOS
       cascodes to 168 um and the copy's cascode to 247 um, ran 1,929 decks and drew a core of
       16,763 um2. Step 7 was taken without the repair, and every binding row holds on the extracted
       block (sign-off run of commit a40ffce). The gap shows most in the 10 MHz stretch row: the
       extracted block with every wiring capacitor removed reads 36.60 %/V at sf, -40 C, 1.08 V against
       23.52 on the schematic (``doc/extraction_report.md``). A sizing with the drawn fingers is still
       to be made.

