# bias_core wiring after extraction

Made by `aqueduct wiring --config signoff/bias_tree.toml --markdown build/wiring/report.md --jobs 4` at commit 18a49a6 on 2026-12-25 18:45 UTC, 397 ngspice runs. The sized tree is `build/bias_tree.json`.

The core was extracted by `signoff extract signoff/bias_tree.toml bias_core` (exit 0) and read from `build/wiring/bias_core.extracted.spice`.
The schematic that the layout is matched against, `build/netlist/bias_core.spice`, is the sized tree's core as the netlist writer gives it.
Wiring is Magic's extraction of the core alone, so the array's share of IREF and NCAS is not in it. Junctions are the drain and source junctions (capbd, capbs) of the schematic tree at tt, 27 C, 1.2 V, from one operating point.

## Lines

| line | line voltage V | wiring to VDD fF | wiring to VSS fF | wiring to others fF | largest others fF | junctions, VDD bulk fF | junctions, VSS bulk fF |
|---|---|---|---|---|---|---|---|
| IREF | 0.637 | 3.07 | 172.35 | 52.44 | NCAS 20.08, pcp 9.95, pc 9.54 | 44.36 | 1.33 |
| NCAS | 0.858 | 3.86 | 39.86 | 66.20 | IREF 20.08, bnp 9.85, pc 9.83 | 48.63 | 1.08 |
| ng | 0.447 | 2.78 | 30.49 | 87.34 | nc2 13.98, pc 11.16, d2 10.36 | 41.39 | 7.95 |
| PG | 0.681 | 75.17 | 10.96 | 106.57 | p4 26.81, pc 20.73, pcp 15.74 | 45.13 | 7.41 |

## 1 MHz supply sensitivity

The first point is the worst that the bypass stage's record names (predicted.bypass), and the others are the next worst of the schematic's own screen of all sign-off points. The extracted core takes the place of the schematic's in the same decks, and the middle column drops its wiring capacitors and keeps its devices as drawn.

| point | from | schematic %/V | extracted, no wiring %/V | extracted %/V |
|---|---|---|---|---|
| sf -40 C, 1.08 V | record | 11.70 | 12.10 | 15.93 |
| ss res low -40 C, 1.08 V | screen | 11.50 | 11.21 | 15.39 |
| ss -40 C, 1.08 V | screen | 10.92 | 10.43 | 14.36 |

The record gives 11.70 %/V at sf -40 C, 1.08 V, where the schematic reads 11.70 %/V here. The extracted core misses 12 %/V at 14 of 81 points, worst 15.93 %/V at sf -40 C, 1.08 V.

## Bypass stage

The stage was rerun with the extracted core in place, because the extracted core misses 12 %/V at 14 of 81 points, worst 15.93 %/V at sf -40 C, 1.08 V. It added 4.49 pF on top of the drawn bypass, and the worst point then reads 11.24 %/V at sf -40 C, 1.08 V.

| line | rail | units | pF |
|---|---|---|---|
| IREF | VSS | 2 | 1.79 |
| PG | VDD | 15 | 2.70 |

## Not run

- sign-off's own pex check and its benches on the extracted netlist
- the wiring of the mirror array and of the lines between the core and the array
- junctions at any corner but tt, 27 C, 1.2 V
