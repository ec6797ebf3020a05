# bias_tree at the process and resistor crossings

Made by `aqueduct crossings --out build/crossings` at commit f164612 with ngspice-45 on 2026-12-25 13:35 UTC, 92 runs of the headroom bench. The run column names each run's folder under this one.

Every run is as simulated, with no resistor TC applied by hand. Every output is inside 0.6 to 1.6 uA at every point: yes.

## Extremes

| figure | value | point | run |
|---|---|---|---|
| least current, out1 | 0.7709 uA | ff high -40 C 1.08 V | runs/run020 |
| greatest current, out2 | 1.2480 uA | ss low 85 C 1.32 V | runs/run064 |
| least margin, margin_m2c_v | 0.0495 V | sf low -40 C 1.08 V | runs/run074 |

## Points

| run | process | res | T C | vdd V | least uA | greatest uA | iq uA | least margin V | margin | inside |
|---|---|---|---|---|---|---|---|---|---|---|
| runs/run000 | ss | nom | -40 | 1.08 | 0.9221 | 0.9221 | 6.322 | 0.0667 | margin_unit_v | yes |
| runs/run001 | ff | nom | 85 | 1.08 | 1.0132 | 1.0132 | 7.831 | 0.0807 | margin_m4_v | yes |
| runs/run002 | tt | high | -40 | 1.08 | 0.7918 | 0.7918 | 5.603 | 0.0801 | margin_m3_v | yes |
| runs/run003 | tt | high | -40 | 1.2 | 0.7933 | 0.7933 | 5.625 | 0.0815 | margin_m4_v | yes |
| runs/run004 | tt | high | -40 | 1.32 | 0.7947 | 0.7947 | 5.643 | 0.0817 | margin_m4_v | yes |
| runs/run005 | tt | high | 27 | 1.08 | 0.8604 | 0.8604 | 6.315 | 0.0824 | margin_m4_v | yes |
| runs/run006 | tt | high | 27 | 1.2 | 0.8616 | 0.8616 | 6.340 | 0.0826 | margin_m4_v | yes |
| runs/run007 | tt | high | 27 | 1.32 | 0.8627 | 0.8627 | 6.359 | 0.0828 | margin_m4_v | yes |
| runs/run008 | tt | high | 85 | 1.08 | 0.9210 | 0.9210 | 6.922 | 0.0838 | margin_m4_v | yes |
| runs/run009 | tt | high | 85 | 1.2 | 0.9221 | 0.9221 | 6.954 | 0.0840 | margin_m4_v | yes |
| runs/run010 | tt | high | 85 | 1.32 | 0.9230 | 0.9230 | 6.974 | 0.0841 | margin_m4_v | yes |
| runs/run011 | ss | high | -40 | 1.08 | 0.8115 | 0.8115 | 5.561 | 0.0720 | margin_unit_v | yes |
| runs/run012 | ss | high | -40 | 1.2 | 0.8134 | 0.8134 | 5.583 | 0.0756 | margin_unit_v | yes |
| runs/run013 | ss | high | -40 | 1.32 | 0.8150 | 0.8150 | 5.600 | 0.0782 | margin_unit_v | yes |
| runs/run014 | ss | high | 27 | 1.08 | 0.8843 | 0.8843 | 6.298 | 0.0829 | margin_m4_v | yes |
| runs/run015 | ss | high | 27 | 1.2 | 0.8858 | 0.8858 | 6.323 | 0.0831 | margin_m4_v | yes |
| runs/run016 | ss | high | 27 | 1.32 | 0.8870 | 0.8870 | 6.341 | 0.0833 | margin_m4_v | yes |
| runs/run017 | ss | high | 85 | 1.08 | 0.9478 | 0.9478 | 6.922 | 0.0841 | margin_m4_v | yes |
| runs/run018 | ss | high | 85 | 1.2 | 0.9490 | 0.9490 | 6.953 | 0.0843 | margin_m4_v | yes |
| runs/run019 | ss | high | 85 | 1.32 | 0.9501 | 0.9501 | 6.972 | 0.0844 | margin_m4_v | yes |
| runs/run020 | ff | high | -40 | 1.08 | 0.7709 | 0.7709 | 5.640 | 0.0806 | margin_m4_v | yes |
| runs/run021 | ff | high | -40 | 1.2 | 0.7723 | 0.7723 | 5.662 | 0.0808 | margin_m4_v | yes |
| runs/run022 | ff | high | -40 | 1.32 | 0.7735 | 0.7735 | 5.682 | 0.0810 | margin_m4_v | yes |
| runs/run023 | ff | high | 27 | 1.08 | 0.8356 | 0.8356 | 6.323 | 0.0825 | margin_m4_v | yes |
| runs/run024 | ff | high | 27 | 1.2 | 0.8367 | 0.8367 | 6.349 | 0.0827 | margin_m4_v | yes |
| runs/run025 | ff | high | 27 | 1.32 | 0.8376 | 0.8376 | 6.368 | 0.0828 | margin_m4_v | yes |
| runs/run026 | ff | high | 85 | 1.08 | 0.8937 | 0.8937 | 6.915 | 0.0784 | margin_m1c_v | yes |
| runs/run027 | ff | high | 85 | 1.2 | 0.8946 | 0.8946 | 6.950 | 0.0780 | margin_m1c_v | yes |
| runs/run028 | ff | high | 85 | 1.32 | 0.8955 | 0.8955 | 6.970 | 0.0776 | margin_m1c_v | yes |
| runs/run029 | sf | high | -40 | 1.08 | 0.7896 | 0.7896 | 5.456 | 0.0716 | margin_m2c_v | yes |
| runs/run030 | sf | high | -40 | 1.2 | 0.7915 | 0.7915 | 5.478 | 0.0797 | margin_unit_v | yes |
| runs/run031 | sf | high | -40 | 1.32 | 0.7929 | 0.7929 | 5.498 | 0.0824 | margin_unit_v | yes |
| runs/run032 | sf | high | 27 | 1.08 | 0.8585 | 0.8585 | 6.177 | 0.0897 | margin_m3_v | yes |
| runs/run033 | sf | high | 27 | 1.2 | 0.8598 | 0.8598 | 6.200 | 0.0899 | margin_m4_v | yes |
| runs/run034 | sf | high | 27 | 1.32 | 0.8609 | 0.8609 | 6.219 | 0.0901 | margin_m4_v | yes |
| runs/run035 | sf | high | 85 | 1.08 | 0.9188 | 0.9188 | 6.787 | 0.0919 | margin_m4_v | yes |
| runs/run036 | sf | high | 85 | 1.2 | 0.9199 | 0.9199 | 6.810 | 0.0921 | margin_m4_v | yes |
| runs/run037 | sf | high | 85 | 1.32 | 0.9208 | 0.9208 | 6.830 | 0.0923 | margin_m4_v | yes |
| runs/run038 | fs | high | -40 | 1.08 | 0.7942 | 0.7942 | 5.754 | 0.0719 | margin_m4_v | yes |
| runs/run039 | fs | high | -40 | 1.2 | 0.7957 | 0.7957 | 5.785 | 0.0721 | margin_m4_v | yes |
| runs/run040 | fs | high | -40 | 1.32 | 0.7971 | 0.7971 | 5.804 | 0.0724 | margin_m4_v | yes |
| runs/run041 | fs | high | 27 | 1.08 | 0.8630 | 0.8630 | 6.437 | 0.0731 | margin_m4_v | yes |
| runs/run042 | fs | high | 27 | 1.2 | 0.8642 | 0.8642 | 6.485 | 0.0733 | margin_m4_v | yes |
| runs/run043 | fs | high | 27 | 1.32 | 0.8653 | 0.8653 | 6.506 | 0.0735 | margin_m4_v | yes |
| runs/run044 | fs | high | 85 | 1.08 | 0.9254 | 0.9254 | 7.043 | 0.0503 | margin_m4c_v | yes |
| runs/run045 | fs | high | 85 | 1.2 | 0.9265 | 0.9265 | 7.116 | 0.0502 | margin_m4c_v | yes |
| runs/run046 | fs | high | 85 | 1.32 | 0.9274 | 0.9274 | 7.141 | 0.0501 | margin_m4c_v | yes |
| runs/run047 | tt | low | -40 | 1.08 | 1.0389 | 1.0389 | 7.351 | 0.0745 | margin_m3_v | yes |
| runs/run048 | tt | low | -40 | 1.2 | 1.0411 | 1.0411 | 7.383 | 0.0764 | margin_m4_v | yes |
| runs/run049 | tt | low | -40 | 1.32 | 1.0430 | 1.0430 | 7.408 | 0.0767 | margin_m4_v | yes |
| runs/run050 | tt | low | 27 | 1.08 | 1.1314 | 1.1314 | 8.298 | 0.0769 | margin_m4_v | yes |
| runs/run051 | tt | low | 27 | 1.2 | 1.1332 | 1.1332 | 8.339 | 0.0771 | margin_m4_v | yes |
| runs/run052 | tt | low | 27 | 1.32 | 1.1347 | 1.1347 | 8.366 | 0.0773 | margin_m4_v | yes |
| runs/run053 | tt | low | 85 | 1.08 | 1.2070 | 1.2070 | 9.056 | 0.0770 | margin_m4_v | yes |
| runs/run054 | tt | low | 85 | 1.2 | 1.2086 | 1.2086 | 9.116 | 0.0772 | margin_m4_v | yes |
| runs/run055 | tt | low | 85 | 1.32 | 1.2099 | 1.2099 | 9.145 | 0.0774 | margin_m4_v | yes |
| runs/run056 | ss | low | -40 | 1.08 | 1.0662 | 1.0662 | 7.315 | 0.0600 | margin_unit_v | yes |
| runs/run057 | ss | low | -40 | 1.2 | 1.0690 | 1.0690 | 7.346 | 0.0644 | margin_unit_v | yes |
| runs/run058 | ss | low | -40 | 1.32 | 1.0713 | 1.0713 | 7.369 | 0.0671 | margin_unit_v | yes |
| runs/run059 | ss | low | 27 | 1.08 | 1.1649 | 1.1649 | 8.299 | 0.0684 | margin_unit_v | yes |
| runs/run060 | ss | low | 27 | 1.2 | 1.1671 | 1.1671 | 8.339 | 0.0748 | margin_unit_v | yes |
| runs/run061 | ss | low | 27 | 1.32 | 1.1689 | 1.1689 | 8.364 | 0.0776 | margin_unit_v | yes |
| runs/run062 | ss | low | 85 | 1.08 | 1.2444 | 1.2444 | 9.081 | 0.0710 | margin_unit_v | yes |
| runs/run063 | ss | low | 85 | 1.2 | 1.2464 | 1.2464 | 9.140 | 0.0778 | margin_m4_v | yes |
| runs/run064 | ss | low | 85 | 1.32 | 1.2480 | 1.2480 | 9.167 | 0.0780 | margin_m4_v | yes |
| runs/run065 | ff | low | -40 | 1.08 | 1.0099 | 1.0099 | 7.380 | 0.0752 | margin_m4_v | yes |
| runs/run066 | ff | low | -40 | 1.2 | 1.0118 | 1.0118 | 7.413 | 0.0754 | margin_m4_v | yes |
| runs/run067 | ff | low | -40 | 1.32 | 1.0135 | 1.0135 | 7.439 | 0.0756 | margin_m4_v | yes |
| runs/run068 | ff | low | 27 | 1.08 | 1.0967 | 1.0967 | 8.285 | 0.0766 | margin_m4_v | yes |
| runs/run069 | ff | low | 27 | 1.2 | 1.0983 | 1.0983 | 8.328 | 0.0768 | margin_m4_v | yes |
| runs/run070 | ff | low | 27 | 1.32 | 1.0996 | 1.0996 | 8.355 | 0.0770 | margin_m4_v | yes |
| runs/run071 | ff | low | 85 | 1.08 | 1.1687 | 1.1687 | 9.018 | 0.0770 | margin_m4_v | yes |
| runs/run072 | ff | low | 85 | 1.2 | 1.1701 | 1.1701 | 9.084 | 0.0771 | margin_m4_v | yes |
| runs/run073 | ff | low | 85 | 1.32 | 1.1713 | 1.1713 | 9.113 | 0.0773 | margin_m4_v | yes |
| runs/run074 | sf | low | -40 | 1.08 | 1.0356 | 1.0356 | 7.167 | 0.0495 | margin_m2c_v | yes |
| runs/run075 | sf | low | -40 | 1.2 | 1.0384 | 1.0384 | 7.199 | 0.0698 | margin_unit_v | yes |
| runs/run076 | sf | low | -40 | 1.32 | 1.0405 | 1.0405 | 7.225 | 0.0726 | margin_unit_v | yes |
| runs/run077 | sf | low | 27 | 1.08 | 1.1286 | 1.1286 | 8.134 | 0.0801 | margin_unit_v | yes |
| runs/run078 | sf | low | 27 | 1.2 | 1.1305 | 1.1305 | 8.165 | 0.0840 | margin_unit_v | yes |
| runs/run079 | sf | low | 27 | 1.32 | 1.1321 | 1.1321 | 8.191 | 0.0858 | margin_m4_v | yes |
| runs/run080 | sf | low | 85 | 1.08 | 1.2037 | 1.2037 | 8.905 | 0.0863 | margin_m4_v | yes |
| runs/run081 | sf | low | 85 | 1.2 | 1.2053 | 1.2053 | 8.939 | 0.0865 | margin_m4_v | yes |
| runs/run082 | sf | low | 85 | 1.32 | 1.2067 | 1.2067 | 8.966 | 0.0867 | margin_m4_v | yes |
| runs/run083 | fs | low | -40 | 1.08 | 1.0422 | 1.0422 | 7.527 | 0.0654 | margin_m4_v | yes |
| runs/run084 | fs | low | -40 | 1.2 | 1.0446 | 1.0446 | 7.582 | 0.0657 | margin_m4_v | yes |
| runs/run085 | fs | low | -40 | 1.32 | 1.0465 | 1.0465 | 7.608 | 0.0659 | margin_m4_v | yes |
| runs/run086 | fs | low | 27 | 1.08 | 1.1352 | 1.1352 | 8.423 | 0.0661 | margin_m4_v | yes |
| runs/run087 | fs | low | 27 | 1.2 | 1.1371 | 1.1371 | 8.514 | 0.0664 | margin_m4_v | yes |
| runs/run088 | fs | low | 27 | 1.32 | 1.1387 | 1.1387 | 8.546 | 0.0666 | margin_m4_v | yes |
| runs/run089 | fs | low | 85 | 1.08 | 1.2128 | 1.2128 | 9.170 | 0.0645 | margin_m4_v | yes |
| runs/run090 | fs | low | 85 | 1.2 | 1.2146 | 1.2146 | 9.300 | 0.0647 | margin_m4_v | yes |
| runs/run091 | fs | low | 85 | 1.32 | 1.2160 | 1.2160 | 9.344 | 0.0649 | margin_m4_v | yes |
