# bias_tree at the process and resistor crossings

Made by `aqueduct crossings --out build/crossings --jobs 3` at commit cc157ad with ngspice-45 on 2026-12-25 22:33 UTC, 92 runs of the headroom bench. The run column names each run's folder under this one.

Every run is as simulated, with no resistor TC applied by hand. Every output is inside 0.6 to 1.6 uA at every point: yes.

## Extremes

| figure | value | point | run |
|---|---|---|---|
| least current, out7 | 0.7675 uA | ff high -40 C 1.08 V | runs/run020 |
| greatest current, out5 | 1.2473 uA | ss low 85 C 1.32 V | runs/run064 |
| least margin, margin_m4c_v | 0.0498 V | fs high 85 C 1.32 V | runs/run046 |

## Points

| run | process | res | T C | vdd V | least uA | greatest uA | iq uA | least margin V | margin | inside |
|---|---|---|---|---|---|---|---|---|---|---|
| runs/run000 | ss | nom | -40 | 1.08 | 0.9167 | 0.9167 | 6.310 | 0.0523 | margin_m1_v | yes |
| runs/run001 | ff | nom | 85 | 1.08 | 1.0113 | 1.0113 | 7.816 | 0.0679 | margin_m4_v | yes |
| runs/run002 | tt | high | -40 | 1.08 | 0.7878 | 0.7878 | 5.589 | 0.0594 | margin_m1_v | yes |
| runs/run003 | tt | high | -40 | 1.2 | 0.7903 | 0.7903 | 5.616 | 0.0597 | margin_m1_v | yes |
| runs/run004 | tt | high | -40 | 1.32 | 0.7924 | 0.7924 | 5.639 | 0.0599 | margin_m1_v | yes |
| runs/run005 | tt | high | 27 | 1.08 | 0.8580 | 0.8580 | 6.306 | 0.0664 | margin_m1_v | yes |
| runs/run006 | tt | high | 27 | 1.2 | 0.8600 | 0.8600 | 6.334 | 0.0667 | margin_m1_v | yes |
| runs/run007 | tt | high | 27 | 1.32 | 0.8617 | 0.8617 | 6.357 | 0.0669 | margin_m1_v | yes |
| runs/run008 | tt | high | 85 | 1.08 | 0.9192 | 0.9192 | 6.912 | 0.0709 | margin_m4_v | yes |
| runs/run009 | tt | high | 85 | 1.2 | 0.9208 | 0.9208 | 6.945 | 0.0711 | margin_m4_v | yes |
| runs/run010 | tt | high | 85 | 1.32 | 0.9223 | 0.9223 | 6.967 | 0.0713 | margin_m4_v | yes |
| runs/run011 | ss | high | -40 | 1.08 | 0.8069 | 0.8069 | 5.551 | 0.0528 | margin_m1_v | yes |
| runs/run012 | ss | high | -40 | 1.2 | 0.8099 | 0.8099 | 5.578 | 0.0531 | margin_m1_v | yes |
| runs/run013 | ss | high | -40 | 1.32 | 0.8124 | 0.8124 | 5.602 | 0.0533 | margin_m1_v | yes |
| runs/run014 | ss | high | 27 | 1.08 | 0.8817 | 0.8817 | 6.296 | 0.0591 | margin_m1_v | yes |
| runs/run015 | ss | high | 27 | 1.2 | 0.8840 | 0.8840 | 6.324 | 0.0594 | margin_m1_v | yes |
| runs/run016 | ss | high | 27 | 1.32 | 0.8859 | 0.8859 | 6.347 | 0.0596 | margin_m1_v | yes |
| runs/run017 | ss | high | 85 | 1.08 | 0.9458 | 0.9458 | 6.919 | 0.0662 | margin_m1_v | yes |
| runs/run018 | ss | high | 85 | 1.2 | 0.9477 | 0.9477 | 6.952 | 0.0664 | margin_m1_v | yes |
| runs/run019 | ss | high | 85 | 1.32 | 0.9494 | 0.9494 | 6.974 | 0.0666 | margin_m1_v | yes |
| runs/run020 | ff | high | -40 | 1.08 | 0.7675 | 0.7675 | 5.621 | 0.0667 | margin_m1_v | yes |
| runs/run021 | ff | high | -40 | 1.2 | 0.7697 | 0.7697 | 5.648 | 0.0670 | margin_m1_v | yes |
| runs/run022 | ff | high | -40 | 1.32 | 0.7715 | 0.7715 | 5.671 | 0.0673 | margin_m1_v | yes |
| runs/run023 | ff | high | 27 | 1.08 | 0.8335 | 0.8335 | 6.308 | 0.0702 | margin_m4_v | yes |
| runs/run024 | ff | high | 27 | 1.2 | 0.8352 | 0.8352 | 6.336 | 0.0705 | margin_m4_v | yes |
| runs/run025 | ff | high | 27 | 1.32 | 0.8367 | 0.8367 | 6.358 | 0.0707 | margin_m4_v | yes |
| runs/run026 | ff | high | 85 | 1.08 | 0.8922 | 0.8922 | 6.900 | 0.0705 | margin_m4_v | yes |
| runs/run027 | ff | high | 85 | 1.2 | 0.8936 | 0.8936 | 6.933 | 0.0707 | margin_m4_v | yes |
| runs/run028 | ff | high | 85 | 1.32 | 0.8949 | 0.8949 | 6.956 | 0.0709 | margin_m4_v | yes |
| runs/run029 | sf | high | -40 | 1.08 | 0.7856 | 0.7856 | 5.447 | 0.0511 | margin_m1_v | yes |
| runs/run030 | sf | high | -40 | 1.2 | 0.7885 | 0.7885 | 5.476 | 0.0513 | margin_m1_v | yes |
| runs/run031 | sf | high | -40 | 1.32 | 0.7908 | 0.7908 | 5.501 | 0.0515 | margin_m1_v | yes |
| runs/run032 | sf | high | 27 | 1.08 | 0.8565 | 0.8565 | 6.175 | 0.0579 | margin_m1_v | yes |
| runs/run033 | sf | high | 27 | 1.2 | 0.8585 | 0.8585 | 6.201 | 0.0581 | margin_m1_v | yes |
| runs/run034 | sf | high | 27 | 1.32 | 0.8603 | 0.8603 | 6.225 | 0.0583 | margin_m1_v | yes |
| runs/run035 | sf | high | 85 | 1.08 | 0.9174 | 0.9174 | 6.781 | 0.0655 | margin_m1_v | yes |
| runs/run036 | sf | high | 85 | 1.2 | 0.9190 | 0.9190 | 6.808 | 0.0657 | margin_m1_v | yes |
| runs/run037 | sf | high | 85 | 1.32 | 0.9205 | 0.9205 | 6.831 | 0.0659 | margin_m1_v | yes |
| runs/run038 | fs | high | -40 | 1.08 | 0.7898 | 0.7898 | 5.737 | 0.0603 | margin_copy_v | yes |
| runs/run039 | fs | high | -40 | 1.2 | 0.7923 | 0.7923 | 5.770 | 0.0620 | margin_m4_v | yes |
| runs/run040 | fs | high | -40 | 1.32 | 0.7945 | 0.7945 | 5.793 | 0.0623 | margin_m4_v | yes |
| runs/run041 | fs | high | 27 | 1.08 | 0.8602 | 0.8602 | 6.428 | 0.0624 | margin_m4_v | yes |
| runs/run042 | fs | high | 27 | 1.2 | 0.8622 | 0.8622 | 6.474 | 0.0626 | margin_m4_v | yes |
| runs/run043 | fs | high | 27 | 1.32 | 0.8639 | 0.8639 | 6.498 | 0.0628 | margin_m4_v | yes |
| runs/run044 | fs | high | 85 | 1.08 | 0.9238 | 0.9238 | 7.040 | 0.0501 | margin_m4c_v | yes |
| runs/run045 | fs | high | 85 | 1.2 | 0.9255 | 0.9255 | 7.108 | 0.0500 | margin_m4c_v | yes |
| runs/run046 | fs | high | 85 | 1.32 | 0.9270 | 0.9270 | 7.134 | 0.0498 | margin_m4c_v | yes |
| runs/run047 | tt | low | -40 | 1.08 | 1.0333 | 1.0333 | 7.332 | 0.0585 | margin_m1_v | yes |
| runs/run048 | tt | low | -40 | 1.2 | 1.0369 | 1.0369 | 7.370 | 0.0588 | margin_m1_v | yes |
| runs/run049 | tt | low | -40 | 1.32 | 1.0399 | 1.0399 | 7.402 | 0.0591 | margin_m1_v | yes |
| runs/run050 | tt | low | 27 | 1.08 | 1.1282 | 1.1282 | 8.291 | 0.0640 | margin_copy_v | yes |
| runs/run051 | tt | low | 27 | 1.2 | 1.1310 | 1.1310 | 8.334 | 0.0655 | margin_m1_v | yes |
| runs/run052 | tt | low | 27 | 1.32 | 1.1334 | 1.1334 | 8.365 | 0.0658 | margin_m1_v | yes |
| runs/run053 | tt | low | 85 | 1.08 | 1.2044 | 1.2044 | 9.050 | 0.0651 | margin_m4_v | yes |
| runs/run054 | tt | low | 85 | 1.2 | 1.2069 | 1.2069 | 9.108 | 0.0653 | margin_m4_v | yes |
| runs/run055 | tt | low | 85 | 1.32 | 1.2090 | 1.2090 | 9.140 | 0.0655 | margin_m4_v | yes |
| runs/run056 | ss | low | -40 | 1.08 | 1.0599 | 1.0599 | 7.301 | 0.0517 | margin_m1_v | yes |
| runs/run057 | ss | low | -40 | 1.2 | 1.0643 | 1.0643 | 7.340 | 0.0520 | margin_m1_v | yes |
| runs/run058 | ss | low | -40 | 1.32 | 1.0679 | 1.0679 | 7.372 | 0.0523 | margin_m1_v | yes |
| runs/run059 | ss | low | 27 | 1.08 | 1.1615 | 1.1615 | 8.300 | 0.0577 | margin_m1_v | yes |
| runs/run060 | ss | low | 27 | 1.2 | 1.1649 | 1.1649 | 8.343 | 0.0579 | margin_m1_v | yes |
| runs/run061 | ss | low | 27 | 1.32 | 1.1677 | 1.1677 | 8.375 | 0.0582 | margin_m1_v | yes |
| runs/run062 | ss | low | 85 | 1.08 | 1.2419 | 1.2419 | 9.085 | 0.0639 | margin_copy_v | yes |
| runs/run063 | ss | low | 85 | 1.2 | 1.2448 | 1.2448 | 9.142 | 0.0644 | margin_m1_v | yes |
| runs/run064 | ss | low | 85 | 1.32 | 1.2473 | 1.2473 | 9.174 | 0.0647 | margin_m1_v | yes |
| runs/run065 | ff | low | -40 | 1.08 | 1.0050 | 1.0050 | 7.355 | 0.0621 | margin_copy_v | yes |
| runs/run066 | ff | low | -40 | 1.2 | 1.0080 | 1.0080 | 7.393 | 0.0645 | margin_m4_v | yes |
| runs/run067 | ff | low | -40 | 1.32 | 1.0107 | 1.0107 | 7.425 | 0.0648 | margin_m4_v | yes |
| runs/run068 | ff | low | 27 | 1.08 | 1.0937 | 1.0937 | 8.269 | 0.0651 | margin_m4_v | yes |
| runs/run069 | ff | low | 27 | 1.2 | 1.0961 | 1.0961 | 8.313 | 0.0654 | margin_m4_v | yes |
| runs/run070 | ff | low | 27 | 1.32 | 1.0983 | 1.0983 | 8.344 | 0.0656 | margin_m4_v | yes |
| runs/run071 | ff | low | 85 | 1.08 | 1.1664 | 1.1664 | 9.006 | 0.0646 | margin_m4_v | yes |
| runs/run072 | ff | low | 85 | 1.2 | 1.1685 | 1.1685 | 9.066 | 0.0649 | margin_m4_v | yes |
| runs/run073 | ff | low | 85 | 1.32 | 1.1704 | 1.1704 | 9.098 | 0.0651 | margin_m4_v | yes |
| runs/run074 | sf | low | -40 | 1.08 | 1.0305 | 1.0305 | 7.155 | 0.0501 | margin_m1_v | yes |
| runs/run075 | sf | low | -40 | 1.2 | 1.0347 | 1.0347 | 7.195 | 0.0504 | margin_m1_v | yes |
| runs/run076 | sf | low | -40 | 1.32 | 1.0380 | 1.0380 | 7.228 | 0.0506 | margin_m1_v | yes |
| runs/run077 | sf | low | 27 | 1.08 | 1.1263 | 1.1263 | 8.132 | 0.0567 | margin_m1_v | yes |
| runs/run078 | sf | low | 27 | 1.2 | 1.1293 | 1.1293 | 8.169 | 0.0569 | margin_m1_v | yes |
| runs/run079 | sf | low | 27 | 1.32 | 1.1318 | 1.1318 | 8.201 | 0.0571 | margin_m1_v | yes |
| runs/run080 | sf | low | 85 | 1.08 | 1.2021 | 1.2021 | 8.901 | 0.0638 | margin_m1_v | yes |
| runs/run081 | sf | low | 85 | 1.2 | 1.2046 | 1.2046 | 8.939 | 0.0640 | margin_m1_v | yes |
| runs/run082 | sf | low | 85 | 1.32 | 1.2067 | 1.2067 | 8.970 | 0.0642 | margin_m1_v | yes |
| runs/run083 | fs | low | -40 | 1.08 | 1.0358 | 1.0358 | 7.508 | 0.0536 | margin_copy_v | yes |
| runs/run084 | fs | low | -40 | 1.2 | 1.0394 | 1.0394 | 7.563 | 0.0563 | margin_m4_v | yes |
| runs/run085 | fs | low | -40 | 1.32 | 1.0425 | 1.0425 | 7.595 | 0.0566 | margin_m4_v | yes |
| runs/run086 | fs | low | 27 | 1.08 | 1.1309 | 1.1309 | 8.420 | 0.0563 | margin_m4_v | yes |
| runs/run087 | fs | low | 27 | 1.2 | 1.1339 | 1.1339 | 8.504 | 0.0566 | margin_m4_v | yes |
| runs/run088 | fs | low | 27 | 1.32 | 1.1364 | 1.1364 | 8.540 | 0.0568 | margin_m4_v | yes |
| runs/run089 | fs | low | 85 | 1.08 | 1.2101 | 1.2101 | 9.176 | 0.0541 | margin_m4_v | yes |
| runs/run090 | fs | low | 85 | 1.2 | 1.2127 | 1.2127 | 9.296 | 0.0543 | margin_m4_v | yes |
| runs/run091 | fs | low | 85 | 1.32 | 1.2149 | 1.2149 | 9.339 | 0.0545 | margin_m4_v | yes |
