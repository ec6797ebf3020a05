# bias_core wiring after extraction

Made by `aqueduct wiring --config signoff/bias_tree.toml --markdown build/wiring/report.md --jobs 3` at commit cc157ad on 2026-12-25 22:32 UTC, 384 ngspice runs. The sized tree is `build/bias_tree.json`.

The core was extracted by `signoff extract signoff/bias_tree.toml bias_core` (exit 0) and read from `build/wiring/bias_core.extracted.spice`.
The schematic that the layout is matched against, `build/netlist/bias_core.spice`, is the sized tree's core as the netlist writer gives it.
Wiring is Magic's extraction of the core alone, so the array's share of IREF and NCAS is not in it. Junctions are the drain and source junctions (capbd, capbs) of the schematic tree at tt, 27 C, 1.2 V, from one operating point.

## Lines

| line | line voltage V | wiring to VDD fF | wiring to VSS fF | wiring to others fF | largest others fF | junctions, VDD bulk fF | junctions, VSS bulk fF |
|---|---|---|---|---|---|---|---|
| IREF | 0.637 | 3.51 | 175.59 | 37.60 | NCAS 11.33, pcp 6.66, pc 6.01 | 29.15 | 1.33 |
| NCAS | 0.859 | 5.05 | 3.12 | 44.29 | IREF 11.33, bnp 6.33, pc 6.03 | 31.47 | 1.08 |
| ng | 0.448 | 3.24 | 27.15 | 77.48 | nc2 13.73, d2 10.53, d1 9.99 | 26.78 | 7.62 |
| PG | 0.677 | 75.07 | 9.68 | 100.60 | p4 24.58, pcp 17.49, pc 17.19 | 29.14 | 7.12 |

## 1 MHz supply sensitivity

The first point is the worst that the bypass stage's record names (predicted.bypass), and the others are the next worst of the schematic's own screen of all sign-off points. The extracted core takes the place of the schematic's in the same decks, and the middle column drops its wiring capacitors and keeps its devices as drawn.

| point | from | schematic %/V | extracted, no wiring %/V | extracted %/V |
|---|---|---|---|---|
| ss res low -40 C, 1.08 V | record | 11.71 | 11.63 | 15.52 |
| ss -40 C, 1.08 V | screen | 11.29 | 10.67 | 14.47 |
| sf -40 C, 1.08 V | screen | 11.23 | 11.52 | 15.18 |

The record gives 11.71 %/V at ss res low -40 C, 1.08 V, where the schematic reads 11.71 %/V here. The extracted core misses 12 %/V at 9 of 81 points, worst 15.52 %/V at ss res low -40 C, 1.08 V.

## Bypass stage

The stage was rerun with the extracted core in place, because the extracted core misses 12 %/V at 9 of 81 points, worst 15.52 %/V at ss res low -40 C, 1.08 V. It added 3.69 pF on top of the drawn bypass, and the worst point then reads 11.69 %/V at sf -40 C, 1.08 V.

| line | rail | units | pF |
|---|---|---|---|
| NCAS | VSS | 3 | 2.79 |
| PG | VDD | 5 | 0.90 |

## Not run

- sign-off's own pex check and its benches on the extracted netlist
- the wiring of the mirror array and of the lines between the core and the array
- junctions at any corner but tt, 27 C, 1.2 V
