# bias_tree at the process and resistor crossings

Made by `aqueduct crossings --out build/crossings --jobs 4` at commit 90d2f17 with ngspice-45 on 2026-12-25 18:16 UTC, 92 runs of the headroom bench. The run column names each run's folder under this one.

Every run is as simulated, with no resistor TC applied by hand. Every output is inside 0.6 to 1.6 uA at every point: yes.

## Extremes

| figure | value | point | run |
|---|---|---|---|
| least current, out7 | 0.7658 uA | ff high -40 C 1.08 V | runs/run020 |
| greatest current, out1 | 1.2415 uA | ss low 85 C 1.32 V | runs/run064 |
| least margin, margin_m4c_v | 0.0506 V | fs high 85 C 1.32 V | runs/run046 |

## Points

| run | process | res | T C | vdd V | least uA | greatest uA | iq uA | least margin V | margin | inside |
|---|---|---|---|---|---|---|---|---|---|---|
| runs/run000 | ss | nom | -40 | 1.08 | 0.9141 | 0.9141 | 6.292 | 0.0622 | margin_copy_v | yes |
| runs/run001 | ff | nom | 85 | 1.08 | 1.0088 | 1.0088 | 7.792 | 0.0673 | margin_m4_v | yes |
| runs/run002 | tt | high | -40 | 1.08 | 0.7859 | 0.7859 | 5.574 | 0.0656 | margin_copy_v | yes |
| runs/run003 | tt | high | -40 | 1.2 | 0.7882 | 0.7882 | 5.599 | 0.0684 | margin_copy_v | yes |
| runs/run004 | tt | high | -40 | 1.32 | 0.7901 | 0.7901 | 5.621 | 0.0700 | margin_m4_v | yes |
| runs/run005 | tt | high | 27 | 1.08 | 0.8552 | 0.8552 | 6.282 | 0.0681 | margin_copy_v | yes |
| runs/run006 | tt | high | 27 | 1.2 | 0.8571 | 0.8571 | 6.310 | 0.0694 | margin_m4_v | yes |
| runs/run007 | tt | high | 27 | 1.32 | 0.8587 | 0.8587 | 6.331 | 0.0696 | margin_m4_v | yes |
| runs/run008 | tt | high | 85 | 1.08 | 0.9165 | 0.9165 | 6.888 | 0.0699 | margin_m4_v | yes |
| runs/run009 | tt | high | 85 | 1.2 | 0.9181 | 0.9181 | 6.920 | 0.0701 | margin_m4_v | yes |
| runs/run010 | tt | high | 85 | 1.32 | 0.9195 | 0.9195 | 6.942 | 0.0702 | margin_m4_v | yes |
| runs/run011 | ss | high | -40 | 1.08 | 0.8049 | 0.8049 | 5.538 | 0.0643 | margin_copy_v | yes |
| runs/run012 | ss | high | -40 | 1.2 | 0.8075 | 0.8075 | 5.562 | 0.0672 | margin_copy_v | yes |
| runs/run013 | ss | high | -40 | 1.32 | 0.8098 | 0.8098 | 5.583 | 0.0697 | margin_copy_v | yes |
| runs/run014 | ss | high | 27 | 1.08 | 0.8784 | 0.8784 | 6.270 | 0.0664 | margin_copy_v | yes |
| runs/run015 | ss | high | 27 | 1.2 | 0.8805 | 0.8805 | 6.297 | 0.0690 | margin_copy_v | yes |
| runs/run016 | ss | high | 27 | 1.32 | 0.8823 | 0.8823 | 6.318 | 0.0700 | margin_m4_v | yes |
| runs/run017 | ss | high | 85 | 1.08 | 0.9424 | 0.9424 | 6.891 | 0.0689 | margin_copy_v | yes |
| runs/run018 | ss | high | 85 | 1.2 | 0.9442 | 0.9442 | 6.922 | 0.0703 | margin_m4_v | yes |
| runs/run019 | ss | high | 85 | 1.32 | 0.9458 | 0.9458 | 6.944 | 0.0705 | margin_m4_v | yes |
| runs/run020 | ff | high | -40 | 1.08 | 0.7658 | 0.7658 | 5.606 | 0.0673 | margin_copy_v | yes |
| runs/run021 | ff | high | -40 | 1.2 | 0.7679 | 0.7679 | 5.632 | 0.0693 | margin_m4_v | yes |
| runs/run022 | ff | high | -40 | 1.32 | 0.7696 | 0.7696 | 5.655 | 0.0695 | margin_m4_v | yes |
| runs/run023 | ff | high | 27 | 1.08 | 0.8313 | 0.8313 | 6.287 | 0.0694 | margin_m4_v | yes |
| runs/run024 | ff | high | 27 | 1.2 | 0.8329 | 0.8329 | 6.315 | 0.0696 | margin_m4_v | yes |
| runs/run025 | ff | high | 27 | 1.32 | 0.8344 | 0.8344 | 6.337 | 0.0698 | margin_m4_v | yes |
| runs/run026 | ff | high | 85 | 1.08 | 0.8901 | 0.8901 | 6.880 | 0.0670 | margin_m1c_v | yes |
| runs/run027 | ff | high | 85 | 1.2 | 0.8916 | 0.8916 | 6.913 | 0.0665 | margin_m1c_v | yes |
| runs/run028 | ff | high | 85 | 1.32 | 0.8928 | 0.8928 | 6.936 | 0.0660 | margin_m1c_v | yes |
| runs/run029 | sf | high | -40 | 1.08 | 0.7838 | 0.7838 | 5.436 | 0.0693 | margin_copy_v | yes |
| runs/run030 | sf | high | -40 | 1.2 | 0.7864 | 0.7864 | 5.461 | 0.0721 | margin_copy_v | yes |
| runs/run031 | sf | high | -40 | 1.32 | 0.7884 | 0.7884 | 5.484 | 0.0746 | margin_copy_v | yes |
| runs/run032 | sf | high | 27 | 1.08 | 0.8534 | 0.8534 | 6.150 | 0.0721 | margin_copy_v | yes |
| runs/run033 | sf | high | 27 | 1.2 | 0.8553 | 0.8553 | 6.175 | 0.0745 | margin_copy_v | yes |
| runs/run034 | sf | high | 27 | 1.32 | 0.8569 | 0.8569 | 6.198 | 0.0754 | margin_m4_v | yes |
| runs/run035 | sf | high | 85 | 1.08 | 0.9142 | 0.9142 | 6.755 | 0.0755 | margin_copy_v | yes |
| runs/run036 | sf | high | 85 | 1.2 | 0.9158 | 0.9158 | 6.781 | 0.0766 | margin_m4_v | yes |
| runs/run037 | sf | high | 85 | 1.32 | 0.9172 | 0.9172 | 6.803 | 0.0768 | margin_m4_v | yes |
| runs/run038 | fs | high | -40 | 1.08 | 0.7880 | 0.7880 | 5.721 | 0.0602 | margin_copy_v | yes |
| runs/run039 | fs | high | -40 | 1.2 | 0.7904 | 0.7904 | 5.754 | 0.0623 | margin_m4_v | yes |
| runs/run040 | fs | high | -40 | 1.32 | 0.7924 | 0.7924 | 5.776 | 0.0626 | margin_m4_v | yes |
| runs/run041 | fs | high | 27 | 1.08 | 0.8578 | 0.8578 | 6.407 | 0.0618 | margin_m4_v | yes |
| runs/run042 | fs | high | 27 | 1.2 | 0.8597 | 0.8597 | 6.452 | 0.0621 | margin_m4_v | yes |
| runs/run043 | fs | high | 27 | 1.32 | 0.8614 | 0.8614 | 6.475 | 0.0622 | margin_m4_v | yes |
| runs/run044 | fs | high | 85 | 1.08 | 0.9215 | 0.9215 | 7.020 | 0.0509 | margin_m4c_v | yes |
| runs/run045 | fs | high | 85 | 1.2 | 0.9232 | 0.9232 | 7.086 | 0.0507 | margin_m4c_v | yes |
| runs/run046 | fs | high | 85 | 1.32 | 0.9246 | 0.9246 | 7.111 | 0.0506 | margin_m4c_v | yes |
| runs/run047 | tt | low | -40 | 1.08 | 1.0301 | 1.0301 | 7.307 | 0.0605 | margin_copy_v | yes |
| runs/run048 | tt | low | -40 | 1.2 | 1.0335 | 1.0335 | 7.344 | 0.0635 | margin_copy_v | yes |
| runs/run049 | tt | low | -40 | 1.32 | 1.0363 | 1.0363 | 7.374 | 0.0659 | margin_m4_v | yes |
| runs/run050 | tt | low | 27 | 1.08 | 1.1237 | 1.1237 | 8.254 | 0.0625 | margin_copy_v | yes |
| runs/run051 | tt | low | 27 | 1.2 | 1.1264 | 1.1264 | 8.295 | 0.0649 | margin_m4_v | yes |
| runs/run052 | tt | low | 27 | 1.32 | 1.1288 | 1.1288 | 8.326 | 0.0651 | margin_m4_v | yes |
| runs/run053 | tt | low | 85 | 1.08 | 1.2000 | 1.2000 | 9.013 | 0.0641 | margin_copy_v | yes |
| runs/run054 | tt | low | 85 | 1.2 | 1.2024 | 1.2024 | 9.068 | 0.0643 | margin_m4_v | yes |
| runs/run055 | tt | low | 85 | 1.32 | 1.2045 | 1.2045 | 9.100 | 0.0645 | margin_m4_v | yes |
| runs/run056 | ss | low | -40 | 1.08 | 1.0564 | 1.0564 | 7.277 | 0.0595 | margin_copy_v | yes |
| runs/run057 | ss | low | -40 | 1.2 | 1.0604 | 1.0604 | 7.312 | 0.0625 | margin_copy_v | yes |
| runs/run058 | ss | low | -40 | 1.32 | 1.0637 | 1.0637 | 7.341 | 0.0652 | margin_copy_v | yes |
| runs/run059 | ss | low | 27 | 1.08 | 1.1560 | 1.1560 | 8.258 | 0.0610 | margin_copy_v | yes |
| runs/run060 | ss | low | 27 | 1.2 | 1.1593 | 1.1593 | 8.299 | 0.0638 | margin_copy_v | yes |
| runs/run061 | ss | low | 27 | 1.32 | 1.1619 | 1.1619 | 8.329 | 0.0658 | margin_m4_v | yes |
| runs/run062 | ss | low | 85 | 1.08 | 1.2362 | 1.2362 | 9.040 | 0.0622 | margin_copy_v | yes |
| runs/run063 | ss | low | 85 | 1.2 | 1.2391 | 1.2391 | 9.095 | 0.0648 | margin_m4_v | yes |
| runs/run064 | ss | low | 85 | 1.32 | 1.2415 | 1.2415 | 9.126 | 0.0650 | margin_m4_v | yes |
| runs/run065 | ff | low | -40 | 1.08 | 1.0024 | 1.0024 | 7.333 | 0.0619 | margin_copy_v | yes |
| runs/run066 | ff | low | -40 | 1.2 | 1.0053 | 1.0053 | 7.370 | 0.0648 | margin_m4_v | yes |
| runs/run067 | ff | low | -40 | 1.32 | 1.0078 | 1.0078 | 7.401 | 0.0650 | margin_m4_v | yes |
| runs/run068 | ff | low | 27 | 1.08 | 1.0902 | 1.0902 | 8.238 | 0.0645 | margin_m4_v | yes |
| runs/run069 | ff | low | 27 | 1.2 | 1.0926 | 1.0926 | 8.281 | 0.0647 | margin_m4_v | yes |
| runs/run070 | ff | low | 27 | 1.32 | 1.0947 | 1.0947 | 8.312 | 0.0649 | margin_m4_v | yes |
| runs/run071 | ff | low | 85 | 1.08 | 1.1632 | 1.1632 | 8.976 | 0.0641 | margin_m4_v | yes |
| runs/run072 | ff | low | 85 | 1.2 | 1.1653 | 1.1653 | 9.034 | 0.0643 | margin_m4_v | yes |
| runs/run073 | ff | low | 85 | 1.32 | 1.1671 | 1.1671 | 9.066 | 0.0644 | margin_m4_v | yes |
| runs/run074 | sf | low | -40 | 1.08 | 1.0273 | 1.0273 | 7.133 | 0.0538 | margin_cascode_v | yes |
| runs/run075 | sf | low | -40 | 1.2 | 1.0310 | 1.0310 | 7.169 | 0.0683 | margin_copy_v | yes |
| runs/run076 | sf | low | -40 | 1.32 | 1.0340 | 1.0340 | 7.200 | 0.0709 | margin_copy_v | yes |
| runs/run077 | sf | low | 27 | 1.08 | 1.1211 | 1.1211 | 8.092 | 0.0676 | margin_copy_v | yes |
| runs/run078 | sf | low | 27 | 1.2 | 1.1239 | 1.1239 | 8.127 | 0.0702 | margin_copy_v | yes |
| runs/run079 | sf | low | 27 | 1.32 | 1.1263 | 1.1263 | 8.157 | 0.0719 | margin_m4_v | yes |
| runs/run080 | sf | low | 85 | 1.08 | 1.1969 | 1.1969 | 8.859 | 0.0697 | margin_copy_v | yes |
| runs/run081 | sf | low | 85 | 1.2 | 1.1992 | 1.1992 | 8.895 | 0.0719 | margin_m4_v | yes |
| runs/run082 | sf | low | 85 | 1.32 | 1.2013 | 1.2013 | 8.926 | 0.0721 | margin_m4_v | yes |
| runs/run083 | fs | low | -40 | 1.08 | 1.0329 | 1.0329 | 7.484 | 0.0538 | margin_copy_v | yes |
| runs/run084 | fs | low | -40 | 1.2 | 1.0365 | 1.0365 | 7.538 | 0.0568 | margin_copy_v | yes |
| runs/run085 | fs | low | -40 | 1.32 | 1.0396 | 1.0396 | 7.572 | 0.0571 | margin_m4_v | yes |
| runs/run086 | fs | low | 27 | 1.08 | 1.1271 | 1.1271 | 8.387 | 0.0556 | margin_copy_v | yes |
| runs/run087 | fs | low | 27 | 1.2 | 1.1301 | 1.1301 | 8.470 | 0.0562 | margin_m4_v | yes |
| runs/run088 | fs | low | 27 | 1.32 | 1.1326 | 1.1326 | 8.505 | 0.0564 | margin_m4_v | yes |
| runs/run089 | fs | low | 85 | 1.08 | 1.2063 | 1.2063 | 9.142 | 0.0540 | margin_m4_v | yes |
| runs/run090 | fs | low | 85 | 1.2 | 1.2089 | 1.2089 | 9.262 | 0.0542 | margin_m4_v | yes |
| runs/run091 | fs | low | 85 | 1.32 | 1.2111 | 1.2111 | 9.304 | 0.0544 | margin_m4_v | yes |
