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
changes. The terminal voltages come from the nets, because BSIM4 reports a pfet's vgs, vds and vbs with
the sign of its type folded in. In the tree of commit cc157ad (``build/mismatch/report.json``) the
scale is 0.99 to 1.01 for the nfet_01v8_lvt devices, 1.03 for the native leaker and 0.89 to 0.93 for
the pfet_01v8_lvt devices, in line with the 0.86 to 0.89 of the design review (case R8).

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
its second run fails the run. Neither the breakdown's decks nor the Monte Carlo decks carry the
source-stepping options (``.option gminsteps=0 noopiter``) that the sizer's decks and sign-off's
benches use.

Results
-------

The figures below come from ``aqueduct mismatch --samples 40 --seed 1`` (the run of ``make mismatch``,
in ``build/mismatch/``) and ``aqueduct mismatch --samples 200 --seed 1 --decide`` (the command of
``make mismatch200``, in ``build/mismatch200/``), both run with ``--jobs 3`` on 2026-12-25 on the tree
of commit cc157ad, with the junctions of every transistor and the bypass capacitors on IREF, in chunks
of 1 as the benchmark record chose. The MOS capacitors take draws like every transistor, but they
carry no DC current and take no part in the breakdown. The 40-sample run writes the same decks as the
first 40 chunks of the 200-sample run. Every chunk of the 40-sample run settled on its first run. In
the 200-sample run chunk 69 settled on a false operating point, with its copy's bias branch of M1's
cascode (NC1) holding a node at 13.7 kV and another at -0.84 V, and its second run with node sets
settled.

.. list-table::
   :header-rows: 1

   * - Figure
     - Breakdown
     - 40 samples
     - 200 samples
   * - sigma of each output, %
     - 2.742
     - 2.14 to 2.73
     - 2.58 to 2.76
   * - ratio of Monte Carlo to breakdown sigma
     -
     - 0.78 to 0.99
     - 0.94 to 1.01
   * - slope of simulated on predicted deviation
     -
     - 0.997 to 1.005
     - 1.000 to 1.002
   * - residual, rms of the misfit over rms of the deviation
     -
     - 0.017 to 0.019
     - 0.017 to 0.018
   * - sigma of ``branch_dev_pct``, %
     - 1.303
     - 1.330
     - 1.194

All eight outputs agree within 20 % at 200 samples, where this comparison decides, and there the 95 %
chi-square interval of every output holds the breakdown's 2.742 %. At 40 samples every output lies
under the breakdown. Output 2 lies furthest under it (ratio 0.78, outside the 20 % band), and the top
of its interval (1.749 to 2.741 %) falls just short of 2.742 %. At 200 samples six of the eight lie
under the breakdown and outputs 5 and 8 just above it. The sample-by-sample check is the one that CI
gates: the slope must lie within 0.1 of one and the residual must stay under 0.2 for every output.

The common part is 2.60 % of every output and the branch part 0.86 %. The sizer's estimate of the
common-current sigma, 2.99 %, is taken at its worst corner (sf, -40 C), not at tt, 27 C. The largest
shares are:

.. list-table::
   :header-rows: 1

   * - Device
     - W/L um
     - Share of each output, %
   * - M1 (``xcore.xm1``)
     - 10.81/4
     - 1.53
   * - M4 (``xcore.xm4``)
     - 47.46/8
     - 1.32
   * - PMOS copy into the array (``xcore.xcp``)
     - 47.46/8
     - 0.70
   * - each array reference segment (``xarray.xur_1``, ``xur_2``)
     - 1.24/12
     - 0.65
   * - M3 (``xcore.xm3``)
     - 47.46/8
     - 0.63
   * - the core resistor (``xcore.xr_1``)
     - 1.41/13.8
     - 0.47

The main trim, seven equal pieces ``xcore.xrt_1`` to ``xrt_7`` of 1/37.105 um, moves every output by
0.097 % for each percent of one piece's value, so 0.68 % for each percent of the whole trim. That is the
largest of the trims and is the share of the common error that no simulation here can see.

Sign-off runs the match bench over its own 40 mismatch samples for ``branch_mismatch`` (limit 2 %), and
the project's row ``output_window_mismatch`` holds every output of the dc bench inside 0.6 to 1.6 uA
over 40 samples at -40 C and 85 C at tt. On the schematic (``signoff run signoff/bias_tree.toml`` on
2026-12-25, on the tree of commit cc157ad, ``build/signoff/bias_tree/report.json``) ``branch_dev_pct``
has a sigma of 1.318 %, and the outputs stay between 0.8354 uA (-40 C) and 1.1105 uA (85 C). That
sigma lies inside the 95 % interval of the project's 40-sample run (1.090 to 1.708 %). Both rows stay
on the pending list until the block has a layout.

Run time
--------

``make benchmark`` times the breakdown and 20 samples in chunks of 1, 2, 5, 10 and 20, in CPU seconds
with the ngspice runs included, chooses the chunk, runs 200 samples in it and writes
``tables/benchmark.json``. The chunk of least CPU time wins, except that a larger chunk within 5 % of the
least is taken instead, since it writes fewer run folders and reads the kit fewer times. The record in
``tables/benchmark.json`` was made on 2026-12-25 at commit cc157ad with ``--jobs 3`` (three runs at
once on six of the machine's eight cores):

.. list-table::
   :header-rows: 1

   * - Part
     - CPU s
     - Wall s
   * - breakdown (operating point, scale deck, eight ``.sens`` decks)
     - 32.4
     - 19.4
   * - 20 samples in chunks of 1
     - 10.3
     - 5.4
   * - 20 samples in chunks of 2
     - 10.9
     - 5.7
   * - 20 samples in chunks of 5
     - 15.3
     - 8.8
   * - 20 samples in chunks of 10
     - 19.6
     - 10.4
   * - 20 samples in chunks of 20
     - 42.6
     - 42.6
   * - 200 samples in chunks of 1
     - 108.2
     - 40.8

Chunks of 1 were chosen, where the earlier record (commit 93487ab, eight runs at once) chose 2. Chunks
of 2 took 6 % more CPU time than chunks of 1, just past the 5 % tie. Two runs of that earlier benchmark
an hour apart moved single runs by 19 %, so the choice between chunks of 1 and 2 lies within the noise
of one timing, while chunks of 5, 10 and 20 are clearly slower. The 200-sample timing includes the
second run of chunk 69 with node sets. Every deck here reads only the continuous models of its library
section, so a single run loads in well under a second, and ngspice expands the kit's mismatch
parameters ever slower as copies are added. This reverses the finding of the design review (case S2),
which was measured on the mirror array with the full library. The breakdown costs about a third of the
200-sample Monte Carlo.

The record also holds the sizer's decks and CPU seconds by stage, copied from ``build/bias_tree.json``.
The sizing of commit cc157ad ran 1,071 decks in 521.8 CPU s, of which the headroom search took 723
decks and 322.3 s and the bypass 228 decks and 131.6 s.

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
