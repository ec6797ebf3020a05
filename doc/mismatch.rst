Mismatch breakdown
==================

The breakdown gives each device's share of every output's current error, and a Monte Carlo of the
tree proves it. Both run on the block as the dc bench holds it: ``bias_tree`` at 1.2 V with its eight
pfet_01v8_lvt loads (W 5 um, L 1 um), at tt and 27 C. ``aqueduct mismatch`` runs both and writes
``report.md``, ``report.json``, two Pareto plots and the output histograms into ``build/mismatch/``.

Breakdown
---------

The sensitivity view is the block's own netlist with a zero-volt source in series with every gate
(``Vg_<instance>``, which lifts the gate above its net) and with every resistor segment
(``Vr_<instance>``, between the segment's first terminal and its net). It is written from the same
text as the block, so it cannot drift from it. Each output gets a deck of its own whose only analysis
is ``.sens`` of that output's load current. ngspice 45 prints "Fatal error" lines for the W and L of
every BSIM4 device during ``.sens`` and still exits with code 0, so the runner lets exactly those lines
pass, fails on any other error line or a non-zero exit, and fails when the raw file lacks any inserted
source.

A gate source is not exactly a threshold shift. The scale deck places every transistor alone at the
terminal voltages of the nominal operating point, steps its gate by plus and minus 1 mV and then its
delvto by plus and minus 1 mV with ``alter``, and takes dVGS/d(delvto) as the ratio of the two current
changes. The terminal voltages come from the nets, because BSIM4 reports a pfet's vgs, vds and vbs
with the sign of its type folded in. In the tree of commit 90d2f17 the scale is 0.99 to 1.01 for the
nfet_01v8_lvt devices, 1.03 for the native leaker and 0.89 to 0.93 for the pfet_01v8_lvt devices, in
line with the 0.86 to 0.89 of the design review (case R8).

The share of transistor k in output i is S_ik s_k A_k / sqrt(W_k L_k), with S_ik the ``.sens``
sensitivity to its gate source, s_k its scale and A_k the kit's mismatch constant. The share of a
res_xhigh_po segment is S_ik I_k R_k sigma_k, where the segment's current and its head and body values
are read at the operating point and sigma_k combines 4.64 % / sqrt(W L) for the body with
6.3 % / sqrt(W) for each head. The kit gives res_generic_nd no mismatch, so each trim is reported with
its sensitivity and as a contributor the kit does not model, never with a zero share. The two
start-up injectors that pull up the NMOS cascode lines (``xcore.xi3`` and ``xi4``) sit with their
gates far below their sources and carry only gmin current, so they have no scale and no share.

Each output's shares are split into the part common to all outputs (their mean) and the part that
differs from branch to branch. The root-sum-square of the difference between outputs 1 and 2 is the
breakdown's prediction of the match bench's ``branch_dev_pct``.

Monte Carlo
-----------

Copies of the block, each with its own loads, run under the kit's ``tt_mm`` section, a chunk of copies
a deck and one operating point a chunk. The chunk size is the one that the committed benchmark record
``tables/benchmark.json`` chose (see Run time), and ``aqueduct mismatch`` reads it from there unless
``--chunk`` is given. Chunk n of a run with seed S carries
``.option seed=`` 1000 S + n + 1, because ``set rndseed`` does not fix the kit's draws (case S5). The
chunks share the cores at one thread each through spicelib's ``SimRunner``.

Every sample's delvto of every transistor is read back, and every resistor segment's value from its
voltage and current at the operating point. Less the nominal values, these are the draws in the
breakdown's own units, so the breakdown's linear prediction of every output can be set against the
simulated deviation sample by sample (case R10).

The resistor body's value depends on its own voltage, which lets ngspice settle a bias branch at a
false operating point. When the check was added (commit e41c372), copy 18 of chunk 3 of seed 1 held a
node of M1's cascode-bias branch at 13 kV and another at -0.76 V while the outputs still read about
0.95 uA. Every operating point is checked against the rails (-0.3 V to 1.6 V). A chunk with a copy
outside them runs once more with the nominal operating point as node sets. That chunk was also run both
ways side by side once: every delvto draw came out the same, and the other copies' currents moved by at
most 12 pA. ``tests/test_chunks.py::test_node_sets_keep_the_draws`` checks on the two-transistor mirror
that the draws are the same and the currents agree within 0.01 %. A chunk still outside the rails after
its second run fails the run. The Monte Carlo decks do not carry the source-stepping option
(``.option gminsteps=0``) that the sizer's decks and sign-off's benches use.

Results
-------

The figures below come from ``aqueduct mismatch --samples 40 --seed 1`` (the run of ``make mismatch``)
and ``aqueduct mismatch --samples 200 --seed 1 --decide --jobs 4`` (the command of
``make mismatch200`` on four cores), both run on 2026-12-25 on the tree of commit 90d2f17, with the
junctions of every transistor and the bypass capacitors on IREF and NCAS, in chunks of 2 as the
benchmark record chose. The MOS capacitors take draws like every transistor, but they carry no DC
current and take no part in the breakdown. The 40-sample run writes the same decks as the first 20
chunks of the 200-sample run. In both runs chunk 3 settled on a false operating point, with the second
copy's bias branch of M2's cascode (NC2) holding a node at 13.6 kV and another at -0.83 V, and its
second run with node sets settled.

.. list-table::
   :header-rows: 1

   * - Figure
     - Breakdown
     - 40 samples
     - 200 samples
   * - sigma of each output, %
     - 2.739
     - 2.24 to 2.61
     - 2.64 to 2.94
   * - ratio of Monte Carlo to breakdown sigma
     -
     - 0.82 to 0.95
     - 0.96 to 1.07
   * - slope of simulated on predicted deviation
     -
     - 1.000 to 1.008
     - 0.999 to 1.003
   * - residual, rms of the misfit over rms of the deviation
     -
     - 0.012 to 0.015
     - 0.016 to 0.017
   * - sigma of ``branch_dev_pct``, %
     - 1.305
     - 1.250
     - 1.334

All eight outputs agree within 20 % at 200 samples, where this comparison decides, and the 95 %
chi-square interval of every output holds the breakdown's 2.739 % in both runs. At 40 samples every
output lies under the breakdown, and at 200 samples six of the eight lie above it. The sample-by-sample
check is the one that CI gates: the slope must lie within 0.1 of one and the residual must stay under
0.2 for every output.

The common part is 2.60 % of every output and the branch part 0.86 %. The sizer's estimate of the
common-current sigma, 2.97 %, is taken at its worst corner (sf, -40 C), not at tt, 27 C. The largest
shares are:

.. list-table::
   :header-rows: 1

   * - Device
     - W/L um
     - Share of each output, %
   * - M1 (``xcore.xm1``)
     - 10.81/4
     - 1.54
   * - M4 (``xcore.xm4``)
     - 50.07/8
     - 1.31
   * - PMOS copy into the array (``xcore.xcp``)
     - 50.07/8
     - 0.69
   * - each array reference segment (``xarray.xur_1``, ``xur_2``)
     - 1.24/12
     - 0.65
   * - M3 (``xcore.xm3``)
     - 50.07/8
     - 0.62
   * - the core resistor (``xcore.xr_1``)
     - 1.41/13.8
     - 0.47

The main trim, seven equal pieces ``xcore.xrt_1`` to ``xrt_7`` of 1/37.105 um, moves every output by
0.097 % for each percent of one piece's value, so 0.68 % for each percent of the whole trim. That is the
largest of the trims and is the share of the common error that no simulation here can see.

Sign-off runs the match bench over its own 40 mismatch samples for ``branch_mismatch`` (limit 2 %), and
the project's row ``output_window_mismatch`` holds every output of the dc bench inside 0.6 to 1.6 uA
over 40 samples at -40 C and 85 C at tt. On the schematic
(``signoff run signoff/bias_tree.toml --only spec -v`` on 2026-12-25, on the tree of commit 90d2f17)
``branch_dev_pct`` has a sigma of 1.01 %, and the outputs stay between 0.838 uA (-40 C) and 1.093 uA
(85 C). That sigma lies just under the 95 % interval of the project's 40-sample run (1.02 to 1.61 %),
and the cause has not been examined. Both rows stay on the pending list until the block has a layout.

Run time
--------

``make benchmark`` times the breakdown and 20 samples in chunks of 1, 2, 5, 10 and 20, in CPU seconds
with the ngspice runs included, chooses the chunk, runs 200 samples in it and writes
``tables/benchmark.json``. The chunk of least CPU time wins, except that a larger chunk within 5 % of the
least is taken instead, since it writes fewer run folders and reads the kit fewer times. The record
now committed was made on 2026-12-25 at commit 93487ab (8 cores, eight runs at once):

.. list-table::
   :header-rows: 1

   * - Part
     - CPU s
     - Wall s
   * - breakdown (operating point, scale deck, eight ``.sens`` decks)
     - 37.0
     - 16.3
   * - 20 samples in chunks of 1
     - 12.5
     - 2.7
   * - 20 samples in chunks of 2
     - 11.3
     - 2.3
   * - 20 samples in chunks of 5
     - 12.4
     - 4.3
   * - 20 samples in chunks of 10
     - 14.5
     - 8.5
   * - 20 samples in chunks of 20
     - 34.2
     - 34.8
   * - 200 samples in chunks of 2
     - 96.0
     - 17.5

Chunks of 2 were chosen. An earlier run of the same benchmark on the same block, an hour before, gave
10.5, 10.8, 11.7, 16.2 and 24.5 s for chunks of 1, 2, 5, 10 and 20, and also chose 2. Between the two
runs single runs moved by 19 % and chunks of 20 by 39 %, so the order of chunks of 1, 2 and 5 lies within the noise of one
timing, while chunks of 10 and 20 are clearly slower. Every deck here reads only the continuous models of
its library section, so a single run loads in well under a second, and ngspice expands the kit's
mismatch parameters ever slower as copies are added. This reverses the finding of the design review
(case S2), which was measured on the mirror array with the full library. The breakdown costs about a
third of the 200-sample Monte Carlo.

Limits
------

- The breakdown is taken at tt, 27 C only. Sign-off judges the window over mismatch at -40 C and 85 C
  without it.
- The runner lets the .sens "Fatal error" lines through by their text. A new wording in a later
  ngspice would fail every breakdown, not pass one.
- The benchmark record holds one timing of each chunk size, taken on one machine. A change of the
  block that moves the timings needs ``make benchmark`` again, and nothing checks that the record
  still fits the block.
- Sign-off's own mismatch runs can meet the same false operating point, and nothing in this project
  screens them.
