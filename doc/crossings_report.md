# bias_tree at the process and resistor crossings

Made by `aqueduct crossings --out build/crossings` at commit f4f7fa0 with ngspice-45 on 2026-12-25 10:34 UTC, 92 runs of the dc bench. The run column names each run's folder under this one. 1 of them first settled with a net outside -0.3 to 1.6 V, a false operating point of the res_xhigh_po model, and was run again with node sets from a plausible point (under runs/guided): ss high -40 C 1.32 V.

Every run is as simulated, with no resistor TC applied by hand. Every output is inside 0.6 to 1.6 uA at every point: yes.

## Extremes

| figure | value | point | run |
|---|---|---|---|
| least current, out4 | 0.7719 uA | ff high -40 C 1.08 V | runs/run020 |
| greatest current, out1 | 1.2498 uA | ss low 85 C 1.32 V | runs/run064 |
| least margin, margin_m2c_v | 0.0456 V | sf low -40 C 1.08 V | runs/run074 |

## Points

| run | process | res | T C | vdd V | least uA | greatest uA | iq uA | least margin V | margin | inside |
|---|---|---|---|---|---|---|---|---|---|---|
| runs/run000 | ss | nom | -40 | 1.08 | 0.9231 | 0.9231 | 6.311 | 0.0662 | margin_unit_v | yes |
| runs/run001 | ff | nom | 85 | 1.08 | 1.0149 | 1.0149 | 7.815 | 0.0605 | margin_m1c_v | yes |
| runs/run002 | tt | high | -40 | 1.08 | 0.7927 | 0.7927 | 5.591 | 0.0736 | margin_m3_v | yes |
| runs/run003 | tt | high | -40 | 1.2 | 0.7943 | 0.7943 | 5.614 | 0.0748 | margin_m4_v | yes |
| runs/run004 | tt | high | -40 | 1.32 | 0.7957 | 0.7957 | 5.634 | 0.0750 | margin_m4_v | yes |
| runs/run005 | tt | high | 27 | 1.08 | 0.8615 | 0.8615 | 6.302 | 0.0748 | margin_m4_v | yes |
| runs/run006 | tt | high | 27 | 1.2 | 0.8628 | 0.8628 | 6.327 | 0.0750 | margin_m4_v | yes |
| runs/run007 | tt | high | 27 | 1.32 | 0.8639 | 0.8639 | 6.347 | 0.0752 | margin_m4_v | yes |
| runs/run008 | tt | high | 85 | 1.08 | 0.9223 | 0.9223 | 6.908 | 0.0757 | margin_m4_v | yes |
| runs/run009 | tt | high | 85 | 1.2 | 0.9235 | 0.9235 | 6.939 | 0.0759 | margin_m4_v | yes |
| runs/run010 | tt | high | 85 | 1.32 | 0.9244 | 0.9244 | 6.960 | 0.0760 | margin_m4_v | yes |
| runs/run011 | ss | high | -40 | 1.08 | 0.8124 | 0.8124 | 5.553 | 0.0715 | margin_unit_v | yes |
| runs/run012 | ss | high | -40 | 1.2 | 0.8143 | 0.8143 | 5.575 | 0.0745 | margin_unit_v | yes |
| runs/guided/run000 | ss | high | -40 | 1.32 | 0.8159 | 0.8159 | 5.594 | 0.0760 | margin_m4_v | yes |
| runs/run014 | ss | high | 27 | 1.08 | 0.8853 | 0.8853 | 6.287 | 0.0753 | margin_m4_v | yes |
| runs/run015 | ss | high | 27 | 1.2 | 0.8868 | 0.8868 | 6.312 | 0.0755 | margin_m4_v | yes |
| runs/run016 | ss | high | 27 | 1.32 | 0.8881 | 0.8881 | 6.332 | 0.0757 | margin_m4_v | yes |
| runs/run017 | ss | high | 85 | 1.08 | 0.9490 | 0.9490 | 6.911 | 0.0760 | margin_m4_v | yes |
| runs/run018 | ss | high | 85 | 1.2 | 0.9503 | 0.9503 | 6.940 | 0.0762 | margin_m4_v | yes |
| runs/run019 | ss | high | 85 | 1.32 | 0.9514 | 0.9514 | 6.961 | 0.0763 | margin_m4_v | yes |
| runs/run020 | ff | high | -40 | 1.08 | 0.7719 | 0.7719 | 5.625 | 0.0740 | margin_m4_v | yes |
| runs/run021 | ff | high | -40 | 1.2 | 0.7733 | 0.7733 | 5.649 | 0.0742 | margin_m4_v | yes |
| runs/run022 | ff | high | -40 | 1.32 | 0.7746 | 0.7746 | 5.670 | 0.0744 | margin_m4_v | yes |
| runs/run023 | ff | high | 27 | 1.08 | 0.8367 | 0.8367 | 6.307 | 0.0749 | margin_m4_v | yes |
| runs/run024 | ff | high | 27 | 1.2 | 0.8379 | 0.8379 | 6.333 | 0.0751 | margin_m4_v | yes |
| runs/run025 | ff | high | 27 | 1.32 | 0.8389 | 0.8389 | 6.354 | 0.0753 | margin_m4_v | yes |
| runs/run026 | ff | high | 85 | 1.08 | 0.8951 | 0.8951 | 6.900 | 0.0584 | margin_m1c_v | yes |
| runs/run027 | ff | high | 85 | 1.2 | 0.8961 | 0.8961 | 6.933 | 0.0578 | margin_m1c_v | yes |
| runs/run028 | ff | high | 85 | 1.32 | 0.8970 | 0.8970 | 6.955 | 0.0574 | margin_m1c_v | yes |
| runs/run029 | sf | high | -40 | 1.08 | 0.7904 | 0.7904 | 5.448 | 0.0676 | margin_m2c_v | yes |
| runs/run030 | sf | high | -40 | 1.2 | 0.7923 | 0.7923 | 5.472 | 0.0787 | margin_unit_v | yes |
| runs/run031 | sf | high | -40 | 1.32 | 0.7937 | 0.7937 | 5.493 | 0.0809 | margin_unit_v | yes |
| runs/run032 | sf | high | 27 | 1.08 | 0.8594 | 0.8594 | 6.166 | 0.0814 | margin_m4_v | yes |
| runs/run033 | sf | high | 27 | 1.2 | 0.8607 | 0.8607 | 6.189 | 0.0816 | margin_m4_v | yes |
| runs/run034 | sf | high | 27 | 1.32 | 0.8619 | 0.8619 | 6.210 | 0.0817 | margin_m4_v | yes |
| runs/run035 | sf | high | 85 | 1.08 | 0.9198 | 0.9198 | 6.773 | 0.0830 | margin_m4_v | yes |
| runs/run036 | sf | high | 85 | 1.2 | 0.9210 | 0.9210 | 6.797 | 0.0832 | margin_m4_v | yes |
| runs/run037 | sf | high | 85 | 1.32 | 0.9220 | 0.9220 | 6.818 | 0.0834 | margin_m4_v | yes |
| runs/run038 | fs | high | -40 | 1.08 | 0.7953 | 0.7953 | 5.743 | 0.0661 | margin_m4_v | yes |
| runs/run039 | fs | high | -40 | 1.2 | 0.7969 | 0.7969 | 5.772 | 0.0663 | margin_m4_v | yes |
| runs/run040 | fs | high | -40 | 1.32 | 0.7984 | 0.7984 | 5.793 | 0.0666 | margin_m4_v | yes |
| runs/run041 | fs | high | 27 | 1.08 | 0.8643 | 0.8643 | 6.430 | 0.0664 | margin_m4_v | yes |
| runs/run042 | fs | high | 27 | 1.2 | 0.8657 | 0.8657 | 6.471 | 0.0666 | margin_m4_v | yes |
| runs/run043 | fs | high | 27 | 1.32 | 0.8669 | 0.8669 | 6.493 | 0.0668 | margin_m4_v | yes |
| runs/run044 | fs | high | 85 | 1.08 | 0.9272 | 0.9272 | 7.040 | 0.0522 | margin_m4c_v | yes |
| runs/run045 | fs | high | 85 | 1.2 | 0.9284 | 0.9284 | 7.104 | 0.0520 | margin_m4c_v | yes |
| runs/run046 | fs | high | 85 | 1.32 | 0.9294 | 0.9294 | 7.128 | 0.0519 | margin_m4c_v | yes |
| runs/run047 | tt | low | -40 | 1.08 | 1.0400 | 1.0400 | 7.333 | 0.0684 | margin_m3_v | yes |
| runs/run048 | tt | low | -40 | 1.2 | 1.0424 | 1.0424 | 7.367 | 0.0701 | margin_m4_v | yes |
| runs/run049 | tt | low | -40 | 1.32 | 1.0444 | 1.0444 | 7.394 | 0.0704 | margin_m4_v | yes |
| runs/run050 | tt | low | 27 | 1.08 | 1.1329 | 1.1329 | 8.281 | 0.0697 | margin_m4_v | yes |
| runs/run051 | tt | low | 27 | 1.2 | 1.1348 | 1.1348 | 8.321 | 0.0699 | margin_m4_v | yes |
| runs/run052 | tt | low | 27 | 1.32 | 1.1364 | 1.1364 | 8.349 | 0.0701 | margin_m4_v | yes |
| runs/run053 | tt | low | 85 | 1.08 | 1.2088 | 1.2088 | 9.040 | 0.0694 | margin_m4_v | yes |
| runs/run054 | tt | low | 85 | 1.2 | 1.2105 | 1.2105 | 9.096 | 0.0696 | margin_m4_v | yes |
| runs/run055 | tt | low | 85 | 1.32 | 1.2119 | 1.2119 | 9.125 | 0.0697 | margin_m4_v | yes |
| runs/run056 | ss | low | -40 | 1.08 | 1.0674 | 1.0674 | 7.301 | 0.0596 | margin_unit_v | yes |
| runs/run057 | ss | low | -40 | 1.2 | 1.0702 | 1.0702 | 7.333 | 0.0631 | margin_unit_v | yes |
| runs/run058 | ss | low | -40 | 1.32 | 1.0726 | 1.0726 | 7.359 | 0.0655 | margin_unit_v | yes |
| runs/run059 | ss | low | 27 | 1.08 | 1.1663 | 1.1663 | 8.284 | 0.0677 | margin_unit_v | yes |
| runs/run060 | ss | low | 27 | 1.2 | 1.1685 | 1.1685 | 8.322 | 0.0707 | margin_m4_v | yes |
| runs/run061 | ss | low | 27 | 1.32 | 1.1704 | 1.1704 | 8.350 | 0.0709 | margin_m4_v | yes |
| runs/run062 | ss | low | 85 | 1.08 | 1.2461 | 1.2461 | 9.068 | 0.0699 | margin_m4_v | yes |
| runs/run063 | ss | low | 85 | 1.2 | 1.2482 | 1.2482 | 9.121 | 0.0701 | margin_m4_v | yes |
| runs/run064 | ss | low | 85 | 1.32 | 1.2498 | 1.2498 | 9.150 | 0.0703 | margin_m4_v | yes |
| runs/run065 | ff | low | -40 | 1.08 | 1.0112 | 1.0112 | 7.360 | 0.0689 | margin_m4_v | yes |
| runs/run066 | ff | low | -40 | 1.2 | 1.0133 | 1.0133 | 7.394 | 0.0691 | margin_m4_v | yes |
| runs/run067 | ff | low | -40 | 1.32 | 1.0151 | 1.0151 | 7.423 | 0.0694 | margin_m4_v | yes |
| runs/run068 | ff | low | 27 | 1.08 | 1.0983 | 1.0983 | 8.265 | 0.0695 | margin_m4_v | yes |
| runs/run069 | ff | low | 27 | 1.2 | 1.1000 | 1.1000 | 8.307 | 0.0697 | margin_m4_v | yes |
| runs/run070 | ff | low | 27 | 1.32 | 1.1014 | 1.1014 | 8.336 | 0.0699 | margin_m4_v | yes |
| runs/run071 | ff | low | 85 | 1.08 | 1.1707 | 1.1707 | 9.001 | 0.0627 | margin_m1c_v | yes |
| runs/run072 | ff | low | 85 | 1.2 | 1.1722 | 1.1722 | 9.062 | 0.0621 | margin_m1c_v | yes |
| runs/run073 | ff | low | 85 | 1.32 | 1.1735 | 1.1735 | 9.092 | 0.0616 | margin_m1c_v | yes |
| runs/run074 | sf | low | -40 | 1.08 | 1.0367 | 1.0367 | 7.154 | 0.0456 | margin_m2c_v | yes |
| runs/run075 | sf | low | -40 | 1.2 | 1.0395 | 1.0395 | 7.187 | 0.0686 | margin_unit_v | yes |
| runs/run076 | sf | low | -40 | 1.32 | 1.0416 | 1.0416 | 7.215 | 0.0709 | margin_unit_v | yes |
| runs/run077 | sf | low | 27 | 1.08 | 1.1298 | 1.1298 | 8.116 | 0.0770 | margin_m3_v | yes |
| runs/run078 | sf | low | 27 | 1.2 | 1.1318 | 1.1318 | 8.149 | 0.0776 | margin_m4_v | yes |
| runs/run079 | sf | low | 27 | 1.32 | 1.1334 | 1.1334 | 8.177 | 0.0778 | margin_m4_v | yes |
| runs/run080 | sf | low | 85 | 1.08 | 1.2051 | 1.2051 | 8.885 | 0.0778 | margin_m4_v | yes |
| runs/run081 | sf | low | 85 | 1.2 | 1.2068 | 1.2068 | 8.920 | 0.0780 | margin_m4_v | yes |
| runs/run082 | sf | low | 85 | 1.32 | 1.2082 | 1.2082 | 8.949 | 0.0782 | margin_m4_v | yes |
| runs/run083 | fs | low | -40 | 1.08 | 1.0438 | 1.0438 | 7.515 | 0.0601 | margin_m4_v | yes |
| runs/run084 | fs | low | -40 | 1.2 | 1.0463 | 1.0463 | 7.564 | 0.0603 | margin_m4_v | yes |
| runs/run085 | fs | low | -40 | 1.32 | 1.0484 | 1.0484 | 7.593 | 0.0606 | margin_m4_v | yes |
| runs/run086 | fs | low | 27 | 1.08 | 1.1371 | 1.1371 | 8.419 | 0.0600 | margin_m4_v | yes |
| runs/run087 | fs | low | 27 | 1.2 | 1.1392 | 1.1392 | 8.497 | 0.0602 | margin_m4_v | yes |
| runs/run088 | fs | low | 27 | 1.32 | 1.1409 | 1.1409 | 8.529 | 0.0604 | margin_m4_v | yes |
| runs/run089 | fs | low | 85 | 1.08 | 1.2153 | 1.2153 | 9.169 | 0.0581 | margin_m4_v | yes |
| runs/run090 | fs | low | 85 | 1.2 | 1.2172 | 1.2172 | 9.287 | 0.0583 | margin_m4_v | yes |
| runs/run091 | fs | low | 85 | 1.32 | 1.2187 | 1.2187 | 9.327 | 0.0584 | margin_m4_v | yes |
