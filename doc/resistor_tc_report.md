# Resistor TC of bias_tree

Made by `aqueduct study resistor-tc --out build/study/resistor_tc` at commit f4f7fa0 with ngspice-45 on 2026-12-25 10:34 UTC, 180 runs of the dc bench. The run column names each run's folder under this one. 1 of them first settled with a net outside -0.3 to 1.6 V, a false operating point of the res_xhigh_po model, and was run again with node sets from a plausible point (under runs/guided): ss high -40 C 1.32 V.

ngspice 45 drops the model card's tc1 and tc2 on res_xhigh_po, so every res_xhigh_po body is stretched through its length by the card's 1 + tc1 dT + tc2 dT^2 at the sheet resistance of the point's resistor corner. The factor is divided by its own value at 27 C, because the design is centred on the simulated current at 27 C. res_generic_nd keeps the TC that ngspice gives it.

## Window

| resistor TC | least uA | output | point | run | greatest uA | output | point | run | inside 0.6 to 1.6 uA |
|---|---|---|---|---|---|---|---|---|---|
| as simulated | 0.7719 | out4 | ff high -40 C 1.08 V | runs/run084 | 1.2498 | out1 | ss low 85 C 1.32 V | runs/run070 | yes |
| card TC | 0.7096 | out6 | ff high -40 C 1.08 V card TC x1.18792 | runs/run085 | 1.3212 | out3 | ss low 85 C 1.32 V card TC x0.87457 | runs/run071 | yes |

## Length factors

| resistor corner | sheet ohm/sq | -40 C | 85 C |
|---|---|---|---|
| nom | 2000 | 1.17776 | 0.86579 |
| high | 2300 | 1.18792 | 0.85700 |
| low | 1700 | 1.16761 | 0.87457 |

## Points

| run | process | res | T C | vdd V | TC | length factor | least uA | greatest uA | inside |
|---|---|---|---|---|---|---|---|---|---|
| runs/run000 | tt | nom | -40 | 1.08 | sim | 1.00000 | 0.9001 | 0.9001 | yes |
| runs/run001 | tt | nom | -40 | 1.08 | card | 1.17776 | 0.8307 | 0.8307 | yes |
| runs/run002 | tt | nom | -40 | 1.2 | sim | 1.00000 | 0.9020 | 0.9020 | yes |
| runs/run003 | tt | nom | -40 | 1.2 | card | 1.17776 | 0.8324 | 0.8324 | yes |
| runs/run004 | tt | nom | -40 | 1.32 | sim | 1.00000 | 0.9037 | 0.9037 | yes |
| runs/run005 | tt | nom | -40 | 1.32 | card | 1.17776 | 0.8339 | 0.8339 | yes |
| runs/run006 | tt | nom | 85 | 1.08 | sim | 1.00000 | 1.0467 | 1.0467 | yes |
| runs/run007 | tt | nom | 85 | 1.08 | card | 0.86579 | 1.1103 | 1.1103 | yes |
| runs/run008 | tt | nom | 85 | 1.2 | sim | 1.00000 | 1.0480 | 1.0480 | yes |
| runs/run009 | tt | nom | 85 | 1.2 | card | 0.86579 | 1.1118 | 1.1118 | yes |
| runs/run010 | tt | nom | 85 | 1.32 | sim | 1.00000 | 1.0492 | 1.0492 | yes |
| runs/run011 | tt | nom | 85 | 1.32 | card | 0.86579 | 1.1131 | 1.1131 | yes |
| runs/run012 | tt | high | -40 | 1.08 | sim | 1.00000 | 0.7927 | 0.7927 | yes |
| runs/run013 | tt | high | -40 | 1.08 | card | 1.18792 | 0.7271 | 0.7271 | yes |
| runs/run014 | tt | high | -40 | 1.2 | sim | 1.00000 | 0.7943 | 0.7943 | yes |
| runs/run015 | tt | high | -40 | 1.2 | card | 1.18792 | 0.7285 | 0.7285 | yes |
| runs/run016 | tt | high | -40 | 1.32 | sim | 1.00000 | 0.7957 | 0.7957 | yes |
| runs/run017 | tt | high | -40 | 1.32 | card | 1.18792 | 0.7298 | 0.7298 | yes |
| runs/run018 | tt | high | 85 | 1.08 | sim | 1.00000 | 0.9223 | 0.9223 | yes |
| runs/run019 | tt | high | 85 | 1.08 | card | 0.85700 | 0.9835 | 0.9835 | yes |
| runs/run020 | tt | high | 85 | 1.2 | sim | 1.00000 | 0.9235 | 0.9235 | yes |
| runs/run021 | tt | high | 85 | 1.2 | card | 0.85700 | 0.9847 | 0.9847 | yes |
| runs/run022 | tt | high | 85 | 1.32 | sim | 1.00000 | 0.9244 | 0.9244 | yes |
| runs/run023 | tt | high | 85 | 1.32 | card | 0.85700 | 0.9858 | 0.9858 | yes |
| runs/run024 | tt | low | -40 | 1.08 | sim | 1.00000 | 1.0400 | 1.0400 | yes |
| runs/run025 | tt | low | -40 | 1.08 | card | 1.16761 | 0.9659 | 0.9659 | yes |
| runs/run026 | tt | low | -40 | 1.2 | sim | 1.00000 | 1.0424 | 1.0424 | yes |
| runs/run027 | tt | low | -40 | 1.2 | card | 1.16761 | 0.9680 | 0.9680 | yes |
| runs/run028 | tt | low | -40 | 1.32 | sim | 1.00000 | 1.0444 | 1.0444 | yes |
| runs/run029 | tt | low | -40 | 1.32 | card | 1.16761 | 0.9698 | 0.9698 | yes |
| runs/run030 | tt | low | 85 | 1.08 | sim | 1.00000 | 1.2088 | 1.2088 | yes |
| runs/run031 | tt | low | 85 | 1.08 | card | 0.87457 | 1.2755 | 1.2755 | yes |
| runs/run032 | tt | low | 85 | 1.2 | sim | 1.00000 | 1.2105 | 1.2105 | yes |
| runs/run033 | tt | low | 85 | 1.2 | card | 0.87457 | 1.2774 | 1.2774 | yes |
| runs/run034 | tt | low | 85 | 1.32 | sim | 1.00000 | 1.2119 | 1.2119 | yes |
| runs/run035 | tt | low | 85 | 1.32 | card | 0.87457 | 1.2789 | 1.2789 | yes |
| runs/run036 | ss | nom | -40 | 1.08 | sim | 1.00000 | 0.9231 | 0.9231 | yes |
| runs/run037 | ss | nom | -40 | 1.08 | card | 1.17776 | 0.8502 | 0.8502 | yes |
| runs/run038 | ss | nom | -40 | 1.2 | sim | 1.00000 | 0.9254 | 0.9254 | yes |
| runs/run039 | ss | nom | -40 | 1.2 | card | 1.17776 | 0.8522 | 0.8522 | yes |
| runs/run040 | ss | nom | -40 | 1.32 | sim | 1.00000 | 0.9273 | 0.9273 | yes |
| runs/run041 | ss | nom | -40 | 1.32 | card | 1.17776 | 0.8539 | 0.8539 | yes |
| runs/run042 | ss | nom | 85 | 1.08 | sim | 1.00000 | 1.0778 | 1.0778 | yes |
| runs/run043 | ss | nom | 85 | 1.08 | card | 0.86579 | 1.1455 | 1.1455 | yes |
| runs/run044 | ss | nom | 85 | 1.2 | sim | 1.00000 | 1.0794 | 1.0794 | yes |
| runs/run045 | ss | nom | 85 | 1.2 | card | 0.86579 | 1.1472 | 1.1472 | yes |
| runs/run046 | ss | nom | 85 | 1.32 | sim | 1.00000 | 1.0807 | 1.0807 | yes |
| runs/run047 | ss | nom | 85 | 1.32 | card | 0.86579 | 1.1487 | 1.1487 | yes |
| runs/run048 | ss | high | -40 | 1.08 | sim | 1.00000 | 0.8124 | 0.8124 | yes |
| runs/run049 | ss | high | -40 | 1.08 | card | 1.18792 | 0.7436 | 0.7436 | yes |
| runs/run050 | ss | high | -40 | 1.2 | sim | 1.00000 | 0.8143 | 0.8143 | yes |
| runs/run051 | ss | high | -40 | 1.2 | card | 1.18792 | 0.7453 | 0.7453 | yes |
| runs/guided/run000 | ss | high | -40 | 1.32 | sim | 1.00000 | 0.8159 | 0.8159 | yes |
| runs/run053 | ss | high | -40 | 1.32 | card | 1.18792 | 0.7468 | 0.7468 | yes |
| runs/run054 | ss | high | 85 | 1.08 | sim | 1.00000 | 0.9490 | 0.9490 | yes |
| runs/run055 | ss | high | 85 | 1.08 | card | 0.85700 | 1.0139 | 1.0139 | yes |
| runs/run056 | ss | high | 85 | 1.2 | sim | 1.00000 | 0.9503 | 0.9503 | yes |
| runs/run057 | ss | high | 85 | 1.2 | card | 0.85700 | 1.0153 | 1.0153 | yes |
| runs/run058 | ss | high | 85 | 1.32 | sim | 1.00000 | 0.9514 | 0.9514 | yes |
| runs/run059 | ss | high | 85 | 1.32 | card | 0.85700 | 1.0165 | 1.0165 | yes |
| runs/run060 | ss | low | -40 | 1.08 | sim | 1.00000 | 1.0674 | 1.0674 | yes |
| runs/run061 | ss | low | -40 | 1.08 | card | 1.16761 | 0.9894 | 0.9894 | yes |
| runs/run062 | ss | low | -40 | 1.2 | sim | 1.00000 | 1.0702 | 1.0702 | yes |
| runs/run063 | ss | low | -40 | 1.2 | card | 1.16761 | 0.9919 | 0.9919 | yes |
| runs/run064 | ss | low | -40 | 1.32 | sim | 1.00000 | 1.0726 | 1.0726 | yes |
| runs/run065 | ss | low | -40 | 1.32 | card | 1.16761 | 0.9940 | 0.9940 | yes |
| runs/run066 | ss | low | 85 | 1.08 | sim | 1.00000 | 1.2461 | 1.2461 | yes |
| runs/run067 | ss | low | 85 | 1.08 | card | 0.87457 | 1.3171 | 1.3171 | yes |
| runs/run068 | ss | low | 85 | 1.2 | sim | 1.00000 | 1.2482 | 1.2482 | yes |
| runs/run069 | ss | low | 85 | 1.2 | card | 0.87457 | 1.3194 | 1.3194 | yes |
| runs/run070 | ss | low | 85 | 1.32 | sim | 1.00000 | 1.2498 | 1.2498 | yes |
| runs/run071 | ss | low | 85 | 1.32 | card | 0.87457 | 1.3212 | 1.3212 | yes |
| runs/run072 | ff | nom | -40 | 1.08 | sim | 1.00000 | 0.8759 | 0.8759 | yes |
| runs/run073 | ff | nom | -40 | 1.08 | card | 1.17776 | 0.8101 | 0.8101 | yes |
| runs/run074 | ff | nom | -40 | 1.2 | sim | 1.00000 | 0.8776 | 0.8776 | yes |
| runs/run075 | ff | nom | -40 | 1.2 | card | 1.17776 | 0.8116 | 0.8116 | yes |
| runs/run076 | ff | nom | -40 | 1.32 | sim | 1.00000 | 0.8791 | 0.8791 | yes |
| runs/run077 | ff | nom | -40 | 1.32 | card | 1.17776 | 0.8130 | 0.8130 | yes |
| runs/run078 | ff | nom | 85 | 1.08 | sim | 1.00000 | 1.0149 | 1.0149 | yes |
| runs/run079 | ff | nom | 85 | 1.08 | card | 0.86579 | 1.0745 | 1.0745 | yes |
| runs/run080 | ff | nom | 85 | 1.2 | sim | 1.00000 | 1.0161 | 1.0161 | yes |
| runs/run081 | ff | nom | 85 | 1.2 | card | 0.86579 | 1.0758 | 1.0758 | yes |
| runs/run082 | ff | nom | 85 | 1.32 | sim | 1.00000 | 1.0171 | 1.0171 | yes |
| runs/run083 | ff | nom | 85 | 1.32 | card | 0.86579 | 1.0769 | 1.0769 | yes |
| runs/run084 | ff | high | -40 | 1.08 | sim | 1.00000 | 0.7719 | 0.7719 | yes |
| runs/run085 | ff | high | -40 | 1.08 | card | 1.18792 | 0.7096 | 0.7096 | yes |
| runs/run086 | ff | high | -40 | 1.2 | sim | 1.00000 | 0.7733 | 0.7733 | yes |
| runs/run087 | ff | high | -40 | 1.2 | card | 1.18792 | 0.7109 | 0.7109 | yes |
| runs/run088 | ff | high | -40 | 1.32 | sim | 1.00000 | 0.7746 | 0.7746 | yes |
| runs/run089 | ff | high | -40 | 1.32 | card | 1.18792 | 0.7120 | 0.7120 | yes |
| runs/run090 | ff | high | 85 | 1.08 | sim | 1.00000 | 0.8951 | 0.8951 | yes |
| runs/run091 | ff | high | 85 | 1.08 | card | 0.85700 | 0.9525 | 0.9525 | yes |
| runs/run092 | ff | high | 85 | 1.2 | sim | 1.00000 | 0.8961 | 0.8961 | yes |
| runs/run093 | ff | high | 85 | 1.2 | card | 0.85700 | 0.9536 | 0.9536 | yes |
| runs/run094 | ff | high | 85 | 1.32 | sim | 1.00000 | 0.8970 | 0.8970 | yes |
| runs/run095 | ff | high | 85 | 1.32 | card | 0.85700 | 0.9546 | 0.9546 | yes |
| runs/run096 | ff | low | -40 | 1.08 | sim | 1.00000 | 1.0112 | 1.0112 | yes |
| runs/run097 | ff | low | -40 | 1.08 | card | 1.16761 | 0.9410 | 0.9410 | yes |
| runs/run098 | ff | low | -40 | 1.2 | sim | 1.00000 | 1.0133 | 1.0133 | yes |
| runs/run099 | ff | low | -40 | 1.2 | card | 1.16761 | 0.9429 | 0.9429 | yes |
| runs/run100 | ff | low | -40 | 1.32 | sim | 1.00000 | 1.0151 | 1.0151 | yes |
| runs/run101 | ff | low | -40 | 1.32 | card | 1.16761 | 0.9445 | 0.9445 | yes |
| runs/run102 | ff | low | 85 | 1.08 | sim | 1.00000 | 1.1707 | 1.1707 | yes |
| runs/run103 | ff | low | 85 | 1.08 | card | 0.87457 | 1.2331 | 1.2331 | yes |
| runs/run104 | ff | low | 85 | 1.2 | sim | 1.00000 | 1.1722 | 1.1722 | yes |
| runs/run105 | ff | low | 85 | 1.2 | card | 0.87457 | 1.2347 | 1.2347 | yes |
| runs/run106 | ff | low | 85 | 1.32 | sim | 1.00000 | 1.1735 | 1.1735 | yes |
| runs/run107 | ff | low | 85 | 1.32 | card | 0.87457 | 1.2361 | 1.2361 | yes |
| runs/run108 | sf | nom | -40 | 1.08 | sim | 1.00000 | 0.8974 | 0.8974 | yes |
| runs/run109 | sf | nom | -40 | 1.08 | card | 1.17776 | 0.8283 | 0.8283 | yes |
| runs/run110 | sf | nom | -40 | 1.2 | sim | 1.00000 | 0.8997 | 0.8997 | yes |
| runs/run111 | sf | nom | -40 | 1.2 | card | 1.17776 | 0.8303 | 0.8303 | yes |
| runs/run112 | sf | nom | -40 | 1.32 | sim | 1.00000 | 0.9014 | 0.9014 | yes |
| runs/run113 | sf | nom | -40 | 1.32 | card | 1.17776 | 0.8318 | 0.8318 | yes |
| runs/run114 | sf | nom | 85 | 1.08 | sim | 1.00000 | 1.0437 | 1.0437 | yes |
| runs/run115 | sf | nom | 85 | 1.08 | card | 0.86579 | 1.1071 | 1.1071 | yes |
| runs/run116 | sf | nom | 85 | 1.2 | sim | 1.00000 | 1.0450 | 1.0450 | yes |
| runs/run117 | sf | nom | 85 | 1.2 | card | 0.86579 | 1.1085 | 1.1085 | yes |
| runs/run118 | sf | nom | 85 | 1.32 | sim | 1.00000 | 1.0462 | 1.0462 | yes |
| runs/run119 | sf | nom | 85 | 1.32 | card | 0.86579 | 1.1098 | 1.1098 | yes |
| runs/run120 | sf | high | -40 | 1.08 | sim | 1.00000 | 0.7904 | 0.7904 | yes |
| runs/run121 | sf | high | -40 | 1.08 | card | 1.18792 | 0.7251 | 0.7251 | yes |
| runs/run122 | sf | high | -40 | 1.2 | sim | 1.00000 | 0.7923 | 0.7923 | yes |
| runs/run123 | sf | high | -40 | 1.2 | card | 1.18792 | 0.7268 | 0.7268 | yes |
| runs/run124 | sf | high | -40 | 1.32 | sim | 1.00000 | 0.7937 | 0.7937 | yes |
| runs/run125 | sf | high | -40 | 1.32 | card | 1.18792 | 0.7281 | 0.7281 | yes |
| runs/run126 | sf | high | 85 | 1.08 | sim | 1.00000 | 0.9198 | 0.9198 | yes |
| runs/run127 | sf | high | 85 | 1.08 | card | 0.85700 | 0.9807 | 0.9807 | yes |
| runs/run128 | sf | high | 85 | 1.2 | sim | 1.00000 | 0.9210 | 0.9210 | yes |
| runs/run129 | sf | high | 85 | 1.2 | card | 0.85700 | 0.9820 | 0.9820 | yes |
| runs/run130 | sf | high | 85 | 1.32 | sim | 1.00000 | 0.9220 | 0.9220 | yes |
| runs/run131 | sf | high | 85 | 1.32 | card | 0.85700 | 0.9831 | 0.9831 | yes |
| runs/run132 | sf | low | -40 | 1.08 | sim | 1.00000 | 1.0367 | 1.0367 | yes |
| runs/run133 | sf | low | -40 | 1.08 | card | 1.16761 | 0.9629 | 0.9629 | yes |
| runs/run134 | sf | low | -40 | 1.2 | sim | 1.00000 | 1.0395 | 1.0395 | yes |
| runs/run135 | sf | low | -40 | 1.2 | card | 1.16761 | 0.9654 | 0.9654 | yes |
| runs/run136 | sf | low | -40 | 1.32 | sim | 1.00000 | 1.0416 | 1.0416 | yes |
| runs/run137 | sf | low | -40 | 1.32 | card | 1.16761 | 0.9673 | 0.9673 | yes |
| runs/run138 | sf | low | 85 | 1.08 | sim | 1.00000 | 1.2051 | 1.2051 | yes |
| runs/run139 | sf | low | 85 | 1.08 | card | 0.87457 | 1.2716 | 1.2716 | yes |
| runs/run140 | sf | low | 85 | 1.2 | sim | 1.00000 | 1.2068 | 1.2068 | yes |
| runs/run141 | sf | low | 85 | 1.2 | card | 0.87457 | 1.2734 | 1.2734 | yes |
| runs/run142 | sf | low | 85 | 1.32 | sim | 1.00000 | 1.2082 | 1.2082 | yes |
| runs/run143 | sf | low | 85 | 1.32 | card | 0.87457 | 1.2749 | 1.2749 | yes |
| runs/run144 | fs | nom | -40 | 1.08 | sim | 1.00000 | 0.9032 | 0.9032 | yes |
| runs/run145 | fs | nom | -40 | 1.08 | card | 1.17776 | 0.8334 | 0.8334 | yes |
| runs/run146 | fs | nom | -40 | 1.2 | sim | 1.00000 | 0.9052 | 0.9052 | yes |
| runs/run147 | fs | nom | -40 | 1.2 | card | 1.17776 | 0.8352 | 0.8352 | yes |
| runs/run148 | fs | nom | -40 | 1.32 | sim | 1.00000 | 0.9069 | 0.9069 | yes |
| runs/run149 | fs | nom | -40 | 1.32 | card | 1.17776 | 0.8368 | 0.8368 | yes |
| runs/run150 | fs | nom | 85 | 1.08 | sim | 1.00000 | 1.0522 | 1.0522 | yes |
| runs/run151 | fs | nom | 85 | 1.08 | card | 0.86579 | 1.1162 | 1.1162 | yes |
| runs/run152 | fs | nom | 85 | 1.2 | sim | 1.00000 | 1.0537 | 1.0537 | yes |
| runs/run153 | fs | nom | 85 | 1.2 | card | 0.86579 | 1.1179 | 1.1179 | yes |
| runs/run154 | fs | nom | 85 | 1.32 | sim | 1.00000 | 1.0549 | 1.0549 | yes |
| runs/run155 | fs | nom | 85 | 1.32 | card | 0.86579 | 1.1192 | 1.1192 | yes |
| runs/run156 | fs | high | -40 | 1.08 | sim | 1.00000 | 0.7953 | 0.7953 | yes |
| runs/run157 | fs | high | -40 | 1.08 | card | 1.18792 | 0.7294 | 0.7294 | yes |
| runs/run158 | fs | high | -40 | 1.2 | sim | 1.00000 | 0.7969 | 0.7969 | yes |
| runs/run159 | fs | high | -40 | 1.2 | card | 1.18792 | 0.7309 | 0.7309 | yes |
| runs/run160 | fs | high | -40 | 1.32 | sim | 1.00000 | 0.7984 | 0.7984 | yes |
| runs/run161 | fs | high | -40 | 1.32 | card | 1.18792 | 0.7322 | 0.7322 | yes |
| runs/run162 | fs | high | 85 | 1.08 | sim | 1.00000 | 0.9272 | 0.9272 | yes |
| runs/run163 | fs | high | 85 | 1.08 | card | 0.85700 | 0.9887 | 0.9887 | yes |
| runs/run164 | fs | high | 85 | 1.2 | sim | 1.00000 | 0.9284 | 0.9284 | yes |
| runs/run165 | fs | high | 85 | 1.2 | card | 0.85700 | 0.9900 | 0.9900 | yes |
| runs/run166 | fs | high | 85 | 1.32 | sim | 1.00000 | 0.9294 | 0.9294 | yes |
| runs/run167 | fs | high | 85 | 1.32 | card | 0.85700 | 0.9911 | 0.9911 | yes |
| runs/run168 | fs | low | -40 | 1.08 | sim | 1.00000 | 1.0438 | 1.0438 | yes |
| runs/run169 | fs | low | -40 | 1.08 | card | 1.16761 | 0.9693 | 0.9693 | yes |
| runs/run170 | fs | low | -40 | 1.2 | sim | 1.00000 | 1.0463 | 1.0463 | yes |
| runs/run171 | fs | low | -40 | 1.2 | card | 1.16761 | 0.9715 | 0.9715 | yes |
| runs/run172 | fs | low | -40 | 1.32 | sim | 1.00000 | 1.0484 | 1.0484 | yes |
| runs/run173 | fs | low | -40 | 1.32 | card | 1.16761 | 0.9734 | 0.9734 | yes |
| runs/run174 | fs | low | 85 | 1.08 | sim | 1.00000 | 1.2153 | 1.2153 | yes |
| runs/run175 | fs | low | 85 | 1.08 | card | 0.87457 | 1.2824 | 1.2824 | yes |
| runs/run176 | fs | low | 85 | 1.2 | sim | 1.00000 | 1.2172 | 1.2172 | yes |
| runs/run177 | fs | low | 85 | 1.2 | card | 0.87457 | 1.2846 | 1.2846 | yes |
| runs/run178 | fs | low | 85 | 1.32 | sim | 1.00000 | 1.2187 | 1.2187 | yes |
| runs/run179 | fs | low | 85 | 1.32 | card | 0.87457 | 1.2862 | 1.2862 | yes |
