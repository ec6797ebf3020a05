# bias_core wiring after extraction

Made by `aqueduct wiring --config signoff/bias_tree.toml --markdown doc/wiring_report.md --table build/wiring/wiring.json --jobs 3` at commit 8ee6de0 on 2026-12-26 01:48 UTC, 167 ngspice runs. The sized tree is `build/bias_tree.json`.

The core was extracted by `signoff extract signoff/bias_tree.toml bias_core` (exit 0) and read from `build/wiring/bias_core.extracted.spice`.
The schematic that the layout is matched against, `build/netlist/bias_core.spice`, is the sized tree's core as the netlist writer gives it.
Wiring is Magic's extraction of the core alone, so the array's share of IREF and NCAS is not in it. Junctions are the drain and source junctions (capbd, capbs) of the schematic tree at tt, 27 C, 1.2 V, from one operating point.

## Lines

| line | line voltage V | wiring to VDD fF | wiring to VSS fF | wiring to others fF | largest others fF | junctions, VDD bulk fF | junctions, VSS bulk fF |
|---|---|---|---|---|---|---|---|
| IREF | 0.637 | 1.33 | 160.99 | 35.79 | NCAS 20.07, pcp 6.63, pc 5.99 | 28.97 | 1.31 |
| NCAS | 0.857 | 1.74 | 68.15 | 80.76 | IREF 20.07, nc2 14.77, bnx 13.75 | 31.46 | 1.08 |
| ng | 0.448 | 1.81 | 26.34 | 49.22 | s2 10.58, pc 6.62, p3 6.52 | 26.79 | 8.69 |
| s2 | 0.050 | 0.00 | 8.36 | 26.04 | ng 10.58, d2 4.11, r1 3.75 | 0.00 | 25.61 |
| PG | 0.677 | 74.22 | 8.57 | 69.60 | p4 23.63, p3 12.84, pcp 11.85 | 29.16 | 8.08 |
| PC | 0.660 | 36.94 | 4.20 | 101.73 | pcp 13.34, p3 12.61, nc1 7.72 | 8.66 | 8.14 |

## 1 MHz supply sensitivity

The first point is the worst that the bypass stage's record names (predicted.bypass), and the others are the next worst of the schematic's own screen of all sign-off points. The extracted core takes the place of the schematic's in the same decks, and the middle column drops its wiring capacitors and keeps its devices as drawn.

| point | from | schematic %/V | extracted, no wiring %/V | extracted %/V |
|---|---|---|---|---|
| ss res low -40 C, 1.08 V | record | 8.84 | 8.60 | 10.67 |
| sf -40 C, 1.08 V | screen | 8.71 | 9.59 | 11.18 |
| ss -40 C, 1.08 V | screen | 8.22 | 7.88 | 9.78 |

The record gives 11.18 %/V at ss res low -40 C, 1.08 V, where the schematic reads 8.84 %/V here. The extracted core misses 12 %/V at 0 of 81 points, worst 11.18 %/V at sf -40 C, 1.08 V.

## Bypass stage

The stage was not rerun, because the extracted core holds 12 %/V at all 81 points, worst 11.18 %/V at sf -40 C, 1.08 V.

## Wiring table

`build/wiring/wiring.json` holds the 159 couplings above 0.5 fF, 1550.4 fF in all, and the 398 under it add 34.9 fF. At the extracted core's worst point, sf -40 C, 1.08 V, the extracted core reads 11.18 %/V and the schematic with the table 10.55 %/V, 0.63 %/V apart, which is more than the 0.5 %/V that the staleness test allows.

## Not run

- sign-off's own pex check and its benches on the extracted netlist
- the wiring of the mirror array and of the lines between the core and the array
- junctions at any corner but tt, 27 C, 1.2 V
- the bypass stage
