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

After extraction
----------------

``aqueduct mismatch --extracted PATH`` runs the breakdown and the Monte Carlo on the block's extracted
netlist. The flat subcircuit ``bias_tree`` that Magic writes takes the place of the schematic's cells,
and the loads, the supply, the probes and the chunks stay as they are. The wiring capacitors (``Cw``
lines) stay in every deck. They carry no current at the operating point, so they move neither the
breakdown nor the draws. Magic writes res_xhigh_po as the kit's fixed-width cells (for example
``sky130_fd_pr__res_xhigh_po_0p69``), which the decks' continuous models do not hold. Each such cell
holds one res_xhigh_po of its width, so the reader writes the base device with that width in its place,
and the segment's head and body nets are reached as in the schematic.
``tests/test_extracted_mismatch.py`` checks at tt, 27 C that a ``res_xhigh_po_0p69`` cell and the base
device written in its place carry the same current at 1 V.

Every transistor of the extracted netlist keeps Magic's name, so finger ``X37`` gets the gate source
``Vg_37`` and its delvto is read back from ``@m.xdut.x37.msky130_fd_pr__pfet_01v8_lvt``. Each finger
takes its own draw and has its own share. The report therefore also lists the common part by device,
with the transistors of one kind and length on the same gate, bulk and pair of drain and source nets
taken together and their shares added in root-sum-square. The breakdown does not depend on the seed, and it came out the same
in both pairs of runs. The reader fails on a missing file, a file
without exactly the one subcircuit ``bias_tree`` with the schematic's ports, any line other than a kit
device, a capacitor or a comment, a fixed width the kit does not have, a name used twice, a net that
would clash with the sensitivity view's own nets (``sg_`` and ``sr_``), and a capacitor that is not
between 0 and 1 nF. The breakdown fails on a resistor without a mismatch model other than
res_generic_nd, where it used to list it as a trim that the kit does not model.

The figures below come from four runs on 2026-12-26 at commit d0889ab, with nothing uncommitted, with
``--jobs 8`` on the machine's eight cores, one after the other. The sizing was ``build/bias_tree.json``
of ``make views`` at that commit (sha256 c6cda463...), and the extracted netlist the
``build/extracted/bias_tree.spice`` that ``signoff extract signoff/bias_tree.toml bias_tree`` wrote from
it (sha256 1c6a8af3...), both copied to ``build/mc_runs/`` first. The netlist holds 317 kit device
instances (fingers, dummies and capacitors included) and 677 wiring capacitors. Each run was
``PYTHONPATH=src build/venv/bin/python -m aqueduct.cli`` with these arguments, from the project's
root::

  mismatch --sized build/mc_runs/bias_tree.json --samples 200 --seed 1 --out build/mc_runs/schematic_seed1 --decide --jobs 8
  mismatch --sized build/mc_runs/bias_tree.json --samples 200 --seed 1 --out build/mc_runs/extracted_seed1 --decide --jobs 8 --extracted build/mc_runs/bias_tree.spice
  mismatch --sized build/mc_runs/bias_tree.json --samples 200 --seed 2 --out build/mc_runs/schematic_seed2 --decide --jobs 8
  mismatch --sized build/mc_runs/bias_tree.json --samples 200 --seed 2 --out build/mc_runs/extracted_seed2 --decide --jobs 8 --extracted build/mc_runs/bias_tree.spice

The same four runs made earlier the same day on three cores, on the uncommitted tree before that commit,
gave the same figures to every printed digit. ``make mismatch200-extracted`` makes the extracted run
of seed 1.

The breakdown gives every output 2.743 % on the schematic and 2.745 % after extraction. The nominal
output current is 0.9771 uA in both.

.. list-table:: Monte Carlo sigma of each output, % (ratio to the breakdown)
   :header-rows: 1

   * - Output
     - Schematic, seed 1
     - Extracted, seed 1
     - Schematic, seed 2
     - Extracted, seed 2
   * - OUT1
     - 2.698 (0.984)
     - 2.919 (1.063)
     - 2.649 (0.966)
     - 2.824 (1.029)
   * - OUT2
     - 2.707 (0.987)
     - 2.808 (1.023)
     - 2.570 (0.937)
     - 2.862 (1.043)
   * - OUT3
     - 2.782 (1.014)
     - 2.762 (1.006)
     - 2.534 (0.924)
     - 2.764 (1.007)
   * - OUT4
     - 2.726 (0.994)
     - 2.662 (0.970)
     - 2.643 (0.963)
     - 2.711 (0.988)
   * - OUT5
     - 2.805 (1.023)
     - 2.710 (0.987)
     - 2.661 (0.970)
     - 2.781 (1.013)
   * - OUT6
     - 2.692 (0.981)
     - 2.778 (1.012)
     - 2.630 (0.959)
     - 2.759 (1.005)
   * - OUT7
     - 2.719 (0.991)
     - 2.816 (1.026)
     - 2.641 (0.963)
     - 2.872 (1.046)
   * - OUT8
     - 2.788 (1.016)
     - 2.834 (1.032)
     - 2.669 (0.973)
     - 2.866 (1.044)

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic, seed 1
     - Extracted, seed 1
     - Schematic, seed 2
     - Extracted, seed 2
   * - slope of simulated on predicted deviation
     - 1.001 to 1.004
     - 1.002 to 1.006
     - 0.996 to 0.999
     - 1.000 to 1.003
   * - residual
     - 0.016 to 0.017
     - 0.016 to 0.018
     - 0.015 to 0.017
     - 0.016 to 0.018
   * - sigma of ``branch_dev_pct``, % (breakdown 1.303 and 1.307)
     - 1.267
     - 1.454
     - 1.223
     - 1.303
   * - chunks run again with node sets
     - 124, 153, 193
     - none
     - 102, 115, 174, 179
     - none
   * - wall time on eight cores, s
     - 36
     - 85
     - 37
     - 85

All four runs pass ``--decide``, and in every run the 95 % interval of every output holds the
breakdown. On the schematic the Monte Carlo reads 2 % under to 2 % over the breakdown with seed 1 and
3 to 8 % under with seed 2, and the 200-sample run of commit cc157ad (see Results) read 6 % under to
1 % over. After extraction it reads 3 % under to 6 % over with seed 1 and 1 % under to 5 % over with
seed 2. The mean ratio of the eight outputs is 0.999 and 0.957 on the schematic and 1.015 and 1.022
after extraction. The eight outputs share most of their error, so each run gives about one estimate,
and at 200 samples its 95 % interval spans about -9 to +11 %. The extracted runs draw for every
finger, so their draws are not those of the schematic's run of the same seed. Because the breakdown's
prediction on each sample's own draws follows the simulation with a slope within 0.006 of one, a ratio
under one comes from the spread of that seed's draws and not from a missing or wrong share. Extraction
does not change the under-reading by more than two seeds of 200 samples can resolve, which is a few
percent. The ``branch_dev_pct`` sigma of the extracted seed 1 (1.454 %) is the only figure whose
interval (1.324 to 1.612 %) misses its breakdown, and the same block gives 1.303 % with seed 2.
Neither extracted run met a false operating point, where the schematic's runs met three and four. The
extracted runs take 2.3 times the wall time of the schematic's.

Extraction leaves the breakdown's common part at 2.605 % (2.604 % on the schematic) and its branch part
at 0.865 % (0.862 %). The largest shares are the same devices in both:

.. list-table::
   :header-rows: 1

   * - Device
     - Schematic W/L um
     - Drawn as
     - Share of each output, schematic, %
     - Share after extraction, %
   * - M1 (``xcore.xm1``)
     - 10.81/4
     - 1 x 10.81/4
     - 1.528
     - 1.531
   * - M4 (``xcore.xm4``)
     - 47.46/8
     - 6 x 7.91/8
     - 1.325
     - 1.325
   * - M2 (``xcore.xm2_1`` to ``xm2_4``)
     - 4 x 10.81/4
     - 4 x 10.81/4
     - 0.770
     - 0.771
   * - PMOS copy into the array (``xcore.xcp``)
     - 47.46/8
     - 6 x 7.91/8
     - 0.700
     - 0.700
   * - each array reference unit (``xarray.xur_1``, ``xur_2``)
     - 1.24/12
     - 1 x 1.24/12
     - 0.649
     - 0.652
   * - M3 (``xcore.xm3``)
     - 47.46/8
     - 6 x 7.91/8
     - 0.627
     - 0.626
   * - the core resistor (``xcore.xr_1``)
     - 1.41/13.795
     - 1 x 1.41/13.795
     - 0.474
     - 0.474
   * - each bias copy of the cascode lines (``xcore.xb1p``, ``xb2p``)
     - 11.87/2
     - 2 x 5.935/2
     - 0.115, 0.112
     - 0.091, 0.093

The bias copies are the one place where extraction moves a share. ``xb1p``, ``xb2p`` and ``xbnp`` are
drawn as two fingers of 5.935 um, which fall into the kit's W bin of 5 to 7 um, while the schematic's
11.87 um devices lie in the bin of 7 to 1010 um (finding L11). After extraction the three copies carry
11 % more current (1.022 to 1.138 uA in the branch of NC1, 1.016 to 1.127 uA in that of NCAS). NC1
moves from 551 to 566 mV, NC2 from 612 to 634 mV and NCAS from 857 to 899 mV, while the outputs stay at
0.9771 uA.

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
- ``--extracted`` checks the netlist's subcircuit and ports, never that it was drawn from the sizing
  given with ``--sized``.
- A transistor whose drain, source and bulk share one net is taken as a capacitor and left out of the
  breakdown, in the extracted netlist as in the schematic, so a drawn short across a device is not seen
  here.
