# Resistor TC of bias_tree

Made by `aqueduct study resistor-tc --out build/study/resistor_tc` at commit f164612 with ngspice-45 on 2026-12-25 13:36 UTC, 180 runs of the headroom bench. The run column names each run's folder under this one.

ngspice 45 drops the model card's tc1 and tc2 on res_xhigh_po, so every res_xhigh_po body is stretched through its length by the card's 1 + tc1 dT + tc2 dT^2 at the sheet resistance of the point's resistor corner. The factor is divided by its own value at 27 C, because the design is centred on the simulated current at 27 C. res_generic_nd keeps the TC that ngspice gives it.

## Window

| resistor TC | least uA | output | point | run | greatest uA | output | point | run | inside 0.6 to 1.6 uA |
|---|---|---|---|---|---|---|---|---|---|
| as simulated | 0.7709 | out1 | ff high -40 C 1.08 V | runs/run084 | 1.2480 | out2 | ss low 85 C 1.32 V | runs/run070 | yes |
| card TC | 0.7088 | out1 | ff high -40 C 1.08 V card TC x1.18792 | runs/run085 | 1.3192 | out7 | ss low 85 C 1.32 V card TC x0.87457 | runs/run071 | yes |

## Length factors

| resistor corner | sheet ohm/sq | -40 C | 85 C |
|---|---|---|---|
| nom | 2000 | 1.17776 | 0.86579 |
| high | 2300 | 1.18792 | 0.85700 |
| low | 1700 | 1.16761 | 0.87457 |

## Points

| run | process | res | T C | vdd V | TC | length factor | least uA | greatest uA | inside |
|---|---|---|---|---|---|---|---|---|---|
| runs/run000 | tt | nom | -40 | 1.08 | sim | 1.00000 | 0.8991 | 0.8991 | yes |
| runs/run001 | tt | nom | -40 | 1.08 | card | 1.17776 | 0.8298 | 0.8298 | yes |
| runs/run002 | tt | nom | -40 | 1.2 | sim | 1.00000 | 0.9009 | 0.9009 | yes |
| runs/run003 | tt | nom | -40 | 1.2 | card | 1.17776 | 0.8314 | 0.8314 | yes |
| runs/run004 | tt | nom | -40 | 1.32 | sim | 1.00000 | 0.9025 | 0.9025 | yes |
| runs/run005 | tt | nom | -40 | 1.32 | card | 1.17776 | 0.8328 | 0.8328 | yes |
| runs/run006 | tt | nom | 85 | 1.08 | sim | 1.00000 | 1.0452 | 1.0452 | yes |
| runs/run007 | tt | nom | 85 | 1.08 | card | 0.86579 | 1.1087 | 1.1087 | yes |
| runs/run008 | tt | nom | 85 | 1.2 | sim | 1.00000 | 1.0464 | 1.0464 | yes |
| runs/run009 | tt | nom | 85 | 1.2 | card | 0.86579 | 1.1101 | 1.1101 | yes |
| runs/run010 | tt | nom | 85 | 1.32 | sim | 1.00000 | 1.0475 | 1.0475 | yes |
| runs/run011 | tt | nom | 85 | 1.32 | card | 0.86579 | 1.1113 | 1.1113 | yes |
| runs/run012 | tt | high | -40 | 1.08 | sim | 1.00000 | 0.7918 | 0.7918 | yes |
| runs/run013 | tt | high | -40 | 1.08 | card | 1.18792 | 0.7263 | 0.7263 | yes |
| runs/run014 | tt | high | -40 | 1.2 | sim | 1.00000 | 0.7933 | 0.7933 | yes |
| runs/run015 | tt | high | -40 | 1.2 | card | 1.18792 | 0.7277 | 0.7277 | yes |
| runs/run016 | tt | high | -40 | 1.32 | sim | 1.00000 | 0.7947 | 0.7947 | yes |
| runs/run017 | tt | high | -40 | 1.32 | card | 1.18792 | 0.7289 | 0.7289 | yes |
| runs/run018 | tt | high | 85 | 1.08 | sim | 1.00000 | 0.9210 | 0.9210 | yes |
| runs/run019 | tt | high | 85 | 1.08 | card | 0.85700 | 0.9821 | 0.9821 | yes |
| runs/run020 | tt | high | 85 | 1.2 | sim | 1.00000 | 0.9221 | 0.9221 | yes |
| runs/run021 | tt | high | 85 | 1.2 | card | 0.85700 | 0.9832 | 0.9832 | yes |
| runs/run022 | tt | high | 85 | 1.32 | sim | 1.00000 | 0.9230 | 0.9230 | yes |
| runs/run023 | tt | high | 85 | 1.32 | card | 0.85700 | 0.9842 | 0.9842 | yes |
| runs/run024 | tt | low | -40 | 1.08 | sim | 1.00000 | 1.0389 | 1.0389 | yes |
| runs/run025 | tt | low | -40 | 1.08 | card | 1.16761 | 0.9648 | 0.9648 | yes |
| runs/run026 | tt | low | -40 | 1.2 | sim | 1.00000 | 1.0411 | 1.0411 | yes |
| runs/run027 | tt | low | -40 | 1.2 | card | 1.16761 | 0.9668 | 0.9668 | yes |
| runs/run028 | tt | low | -40 | 1.32 | sim | 1.00000 | 1.0430 | 1.0430 | yes |
| runs/run029 | tt | low | -40 | 1.32 | card | 1.16761 | 0.9685 | 0.9685 | yes |
| runs/run030 | tt | low | 85 | 1.08 | sim | 1.00000 | 1.2070 | 1.2070 | yes |
| runs/run031 | tt | low | 85 | 1.08 | card | 0.87457 | 1.2736 | 1.2736 | yes |
| runs/run032 | tt | low | 85 | 1.2 | sim | 1.00000 | 1.2086 | 1.2086 | yes |
| runs/run033 | tt | low | 85 | 1.2 | card | 0.87457 | 1.2754 | 1.2754 | yes |
| runs/run034 | tt | low | 85 | 1.32 | sim | 1.00000 | 1.2099 | 1.2099 | yes |
| runs/run035 | tt | low | 85 | 1.32 | card | 0.87457 | 1.2768 | 1.2768 | yes |
| runs/run036 | ss | nom | -40 | 1.08 | sim | 1.00000 | 0.9221 | 0.9221 | yes |
| runs/run037 | ss | nom | -40 | 1.08 | card | 1.17776 | 0.8493 | 0.8493 | yes |
| runs/run038 | ss | nom | -40 | 1.2 | sim | 1.00000 | 0.9243 | 0.9243 | yes |
| runs/run039 | ss | nom | -40 | 1.2 | card | 1.17776 | 0.8513 | 0.8513 | yes |
| runs/run040 | ss | nom | -40 | 1.32 | sim | 1.00000 | 0.9262 | 0.9262 | yes |
| runs/run041 | ss | nom | -40 | 1.32 | card | 1.17776 | 0.8529 | 0.8529 | yes |
| runs/run042 | ss | nom | 85 | 1.08 | sim | 1.00000 | 1.0764 | 1.0764 | yes |
| runs/run043 | ss | nom | 85 | 1.08 | card | 0.86579 | 1.1439 | 1.1439 | yes |
| runs/run044 | ss | nom | 85 | 1.2 | sim | 1.00000 | 1.0779 | 1.0779 | yes |
| runs/run045 | ss | nom | 85 | 1.2 | card | 0.86579 | 1.1456 | 1.1456 | yes |
| runs/run046 | ss | nom | 85 | 1.32 | sim | 1.00000 | 1.0792 | 1.0792 | yes |
| runs/run047 | ss | nom | 85 | 1.32 | card | 0.86579 | 1.1470 | 1.1470 | yes |
| runs/run048 | ss | high | -40 | 1.08 | sim | 1.00000 | 0.8115 | 0.8115 | yes |
| runs/run049 | ss | high | -40 | 1.08 | card | 1.18792 | 0.7429 | 0.7429 | yes |
| runs/run050 | ss | high | -40 | 1.2 | sim | 1.00000 | 0.8134 | 0.8134 | yes |
| runs/run051 | ss | high | -40 | 1.2 | card | 1.18792 | 0.7445 | 0.7445 | yes |
| runs/run052 | ss | high | -40 | 1.32 | sim | 1.00000 | 0.8150 | 0.8150 | yes |
| runs/run053 | ss | high | -40 | 1.32 | card | 1.18792 | 0.7459 | 0.7459 | yes |
| runs/run054 | ss | high | 85 | 1.08 | sim | 1.00000 | 0.9478 | 0.9478 | yes |
| runs/run055 | ss | high | 85 | 1.08 | card | 0.85700 | 1.0126 | 1.0126 | yes |
| runs/run056 | ss | high | 85 | 1.2 | sim | 1.00000 | 0.9490 | 0.9490 | yes |
| runs/run057 | ss | high | 85 | 1.2 | card | 0.85700 | 1.0140 | 1.0140 | yes |
| runs/run058 | ss | high | 85 | 1.32 | sim | 1.00000 | 0.9501 | 0.9501 | yes |
| runs/run059 | ss | high | 85 | 1.32 | card | 0.85700 | 1.0151 | 1.0151 | yes |
| runs/run060 | ss | low | -40 | 1.08 | sim | 1.00000 | 1.0662 | 1.0662 | yes |
| runs/run061 | ss | low | -40 | 1.08 | card | 1.16761 | 0.9883 | 0.9883 | yes |
| runs/run062 | ss | low | -40 | 1.2 | sim | 1.00000 | 1.0690 | 1.0690 | yes |
| runs/run063 | ss | low | -40 | 1.2 | card | 1.16761 | 0.9908 | 0.9908 | yes |
| runs/run064 | ss | low | -40 | 1.32 | sim | 1.00000 | 1.0713 | 1.0713 | yes |
| runs/run065 | ss | low | -40 | 1.32 | card | 1.16761 | 0.9929 | 0.9929 | yes |
| runs/run066 | ss | low | 85 | 1.08 | sim | 1.00000 | 1.2444 | 1.2444 | yes |
| runs/run067 | ss | low | 85 | 1.08 | card | 0.87457 | 1.3153 | 1.3153 | yes |
| runs/run068 | ss | low | 85 | 1.2 | sim | 1.00000 | 1.2464 | 1.2464 | yes |
| runs/run069 | ss | low | 85 | 1.2 | card | 0.87457 | 1.3176 | 1.3176 | yes |
| runs/run070 | ss | low | 85 | 1.32 | sim | 1.00000 | 1.2480 | 1.2480 | yes |
| runs/run071 | ss | low | 85 | 1.32 | card | 0.87457 | 1.3192 | 1.3192 | yes |
| runs/run072 | ff | nom | -40 | 1.08 | sim | 1.00000 | 0.8748 | 0.8748 | yes |
| runs/run073 | ff | nom | -40 | 1.08 | card | 1.17776 | 0.8091 | 0.8091 | yes |
| runs/run074 | ff | nom | -40 | 1.2 | sim | 1.00000 | 0.8764 | 0.8764 | yes |
| runs/run075 | ff | nom | -40 | 1.2 | card | 1.17776 | 0.8105 | 0.8105 | yes |
| runs/run076 | ff | nom | -40 | 1.32 | sim | 1.00000 | 0.8778 | 0.8778 | yes |
| runs/run077 | ff | nom | -40 | 1.32 | card | 1.17776 | 0.8118 | 0.8118 | yes |
| runs/run078 | ff | nom | 85 | 1.08 | sim | 1.00000 | 1.0132 | 1.0132 | yes |
| runs/run079 | ff | nom | 85 | 1.08 | card | 0.86579 | 1.0727 | 1.0727 | yes |
| runs/run080 | ff | nom | 85 | 1.2 | sim | 1.00000 | 1.0143 | 1.0143 | yes |
| runs/run081 | ff | nom | 85 | 1.2 | card | 0.86579 | 1.0739 | 1.0739 | yes |
| runs/run082 | ff | nom | 85 | 1.32 | sim | 1.00000 | 1.0153 | 1.0153 | yes |
| runs/run083 | ff | nom | 85 | 1.32 | card | 0.86579 | 1.0750 | 1.0750 | yes |
| runs/run084 | ff | high | -40 | 1.08 | sim | 1.00000 | 0.7709 | 0.7709 | yes |
| runs/run085 | ff | high | -40 | 1.08 | card | 1.18792 | 0.7088 | 0.7088 | yes |
| runs/run086 | ff | high | -40 | 1.2 | sim | 1.00000 | 0.7723 | 0.7723 | yes |
| runs/run087 | ff | high | -40 | 1.2 | card | 1.18792 | 0.7100 | 0.7100 | yes |
| runs/run088 | ff | high | -40 | 1.32 | sim | 1.00000 | 0.7735 | 0.7735 | yes |
| runs/run089 | ff | high | -40 | 1.32 | card | 1.18792 | 0.7110 | 0.7110 | yes |
| runs/run090 | ff | high | 85 | 1.08 | sim | 1.00000 | 0.8937 | 0.8937 | yes |
| runs/run091 | ff | high | 85 | 1.08 | card | 0.85700 | 0.9510 | 0.9510 | yes |
| runs/run092 | ff | high | 85 | 1.2 | sim | 1.00000 | 0.8946 | 0.8946 | yes |
| runs/run093 | ff | high | 85 | 1.2 | card | 0.85700 | 0.9520 | 0.9520 | yes |
| runs/run094 | ff | high | 85 | 1.32 | sim | 1.00000 | 0.8955 | 0.8955 | yes |
| runs/run095 | ff | high | 85 | 1.32 | card | 0.85700 | 0.9529 | 0.9529 | yes |
| runs/run096 | ff | low | -40 | 1.08 | sim | 1.00000 | 1.0099 | 1.0099 | yes |
| runs/run097 | ff | low | -40 | 1.08 | card | 1.16761 | 0.9398 | 0.9398 | yes |
| runs/run098 | ff | low | -40 | 1.2 | sim | 1.00000 | 1.0118 | 1.0118 | yes |
| runs/run099 | ff | low | -40 | 1.2 | card | 1.16761 | 0.9416 | 0.9416 | yes |
| runs/run100 | ff | low | -40 | 1.32 | sim | 1.00000 | 1.0135 | 1.0135 | yes |
| runs/run101 | ff | low | -40 | 1.32 | card | 1.16761 | 0.9431 | 0.9431 | yes |
| runs/run102 | ff | low | 85 | 1.08 | sim | 1.00000 | 1.1687 | 1.1687 | yes |
| runs/run103 | ff | low | 85 | 1.08 | card | 0.87457 | 1.2310 | 1.2310 | yes |
| runs/run104 | ff | low | 85 | 1.2 | sim | 1.00000 | 1.1701 | 1.1701 | yes |
| runs/run105 | ff | low | 85 | 1.2 | card | 0.87457 | 1.2325 | 1.2325 | yes |
| runs/run106 | ff | low | 85 | 1.32 | sim | 1.00000 | 1.1713 | 1.1713 | yes |
| runs/run107 | ff | low | 85 | 1.32 | card | 0.87457 | 1.2337 | 1.2337 | yes |
| runs/run108 | sf | nom | -40 | 1.08 | sim | 1.00000 | 0.8965 | 0.8965 | yes |
| runs/run109 | sf | nom | -40 | 1.08 | card | 1.17776 | 0.8274 | 0.8274 | yes |
| runs/run110 | sf | nom | -40 | 1.2 | sim | 1.00000 | 0.8987 | 0.8987 | yes |
| runs/run111 | sf | nom | -40 | 1.2 | card | 1.17776 | 0.8294 | 0.8294 | yes |
| runs/run112 | sf | nom | -40 | 1.32 | sim | 1.00000 | 0.9004 | 0.9004 | yes |
| runs/run113 | sf | nom | -40 | 1.32 | card | 1.17776 | 0.8310 | 0.8310 | yes |
| runs/run114 | sf | nom | 85 | 1.08 | sim | 1.00000 | 1.0424 | 1.0424 | yes |
| runs/run115 | sf | nom | 85 | 1.08 | card | 0.86579 | 1.1057 | 1.1057 | yes |
| runs/run116 | sf | nom | 85 | 1.2 | sim | 1.00000 | 1.0438 | 1.0438 | yes |
| runs/run117 | sf | nom | 85 | 1.2 | card | 0.86579 | 1.1072 | 1.1072 | yes |
| runs/run118 | sf | nom | 85 | 1.32 | sim | 1.00000 | 1.0449 | 1.0449 | yes |
| runs/run119 | sf | nom | 85 | 1.32 | card | 0.86579 | 1.1084 | 1.1084 | yes |
| runs/run120 | sf | high | -40 | 1.08 | sim | 1.00000 | 0.7896 | 0.7896 | yes |
| runs/run121 | sf | high | -40 | 1.08 | card | 1.18792 | 0.7244 | 0.7244 | yes |
| runs/run122 | sf | high | -40 | 1.2 | sim | 1.00000 | 0.7915 | 0.7915 | yes |
| runs/run123 | sf | high | -40 | 1.2 | card | 1.18792 | 0.7260 | 0.7260 | yes |
| runs/run124 | sf | high | -40 | 1.32 | sim | 1.00000 | 0.7929 | 0.7929 | yes |
| runs/run125 | sf | high | -40 | 1.32 | card | 1.18792 | 0.7273 | 0.7273 | yes |
| runs/run126 | sf | high | 85 | 1.08 | sim | 1.00000 | 0.9188 | 0.9188 | yes |
| runs/run127 | sf | high | 85 | 1.08 | card | 0.85700 | 0.9796 | 0.9796 | yes |
| runs/run128 | sf | high | 85 | 1.2 | sim | 1.00000 | 0.9199 | 0.9199 | yes |
| runs/run129 | sf | high | 85 | 1.2 | card | 0.85700 | 0.9808 | 0.9808 | yes |
| runs/run130 | sf | high | 85 | 1.32 | sim | 1.00000 | 0.9208 | 0.9208 | yes |
| runs/run131 | sf | high | 85 | 1.32 | card | 0.85700 | 0.9818 | 0.9818 | yes |
| runs/run132 | sf | low | -40 | 1.08 | sim | 1.00000 | 1.0356 | 1.0356 | yes |
| runs/run133 | sf | low | -40 | 1.08 | card | 1.16761 | 0.9619 | 0.9619 | yes |
| runs/run134 | sf | low | -40 | 1.2 | sim | 1.00000 | 1.0384 | 1.0384 | yes |
| runs/run135 | sf | low | -40 | 1.2 | card | 1.16761 | 0.9644 | 0.9644 | yes |
| runs/run136 | sf | low | -40 | 1.32 | sim | 1.00000 | 1.0405 | 1.0405 | yes |
| runs/run137 | sf | low | -40 | 1.32 | card | 1.16761 | 0.9662 | 0.9662 | yes |
| runs/run138 | sf | low | 85 | 1.08 | sim | 1.00000 | 1.2037 | 1.2037 | yes |
| runs/run139 | sf | low | 85 | 1.08 | card | 0.87457 | 1.2700 | 1.2700 | yes |
| runs/run140 | sf | low | 85 | 1.2 | sim | 1.00000 | 1.2053 | 1.2053 | yes |
| runs/run141 | sf | low | 85 | 1.2 | card | 0.87457 | 1.2718 | 1.2718 | yes |
| runs/run142 | sf | low | 85 | 1.32 | sim | 1.00000 | 1.2067 | 1.2067 | yes |
| runs/run143 | sf | low | 85 | 1.32 | card | 0.87457 | 1.2733 | 1.2733 | yes |
| runs/run144 | fs | nom | -40 | 1.08 | sim | 1.00000 | 0.9019 | 0.9019 | yes |
| runs/run145 | fs | nom | -40 | 1.08 | card | 1.17776 | 0.8323 | 0.8323 | yes |
| runs/run146 | fs | nom | -40 | 1.2 | sim | 1.00000 | 0.9038 | 0.9038 | yes |
| runs/run147 | fs | nom | -40 | 1.2 | card | 1.17776 | 0.8339 | 0.8339 | yes |
| runs/run148 | fs | nom | -40 | 1.32 | sim | 1.00000 | 0.9054 | 0.9054 | yes |
| runs/run149 | fs | nom | -40 | 1.32 | card | 1.17776 | 0.8354 | 0.8354 | yes |
| runs/run150 | fs | nom | 85 | 1.08 | sim | 1.00000 | 1.0501 | 1.0501 | yes |
| runs/run151 | fs | nom | 85 | 1.08 | card | 0.86579 | 1.1140 | 1.1140 | yes |
| runs/run152 | fs | nom | 85 | 1.2 | sim | 1.00000 | 1.0515 | 1.0515 | yes |
| runs/run153 | fs | nom | 85 | 1.2 | card | 0.86579 | 1.1155 | 1.1155 | yes |
| runs/run154 | fs | nom | 85 | 1.32 | sim | 1.00000 | 1.0526 | 1.0526 | yes |
| runs/run155 | fs | nom | 85 | 1.32 | card | 0.86579 | 1.1167 | 1.1167 | yes |
| runs/run156 | fs | high | -40 | 1.08 | sim | 1.00000 | 0.7942 | 0.7942 | yes |
| runs/run157 | fs | high | -40 | 1.08 | card | 1.18792 | 0.7284 | 0.7284 | yes |
| runs/run158 | fs | high | -40 | 1.2 | sim | 1.00000 | 0.7957 | 0.7957 | yes |
| runs/run159 | fs | high | -40 | 1.2 | card | 1.18792 | 0.7298 | 0.7298 | yes |
| runs/run160 | fs | high | -40 | 1.32 | sim | 1.00000 | 0.7971 | 0.7971 | yes |
| runs/run161 | fs | high | -40 | 1.32 | card | 1.18792 | 0.7310 | 0.7310 | yes |
| runs/run162 | fs | high | 85 | 1.08 | sim | 1.00000 | 0.9254 | 0.9254 | yes |
| runs/run163 | fs | high | 85 | 1.08 | card | 0.85700 | 0.9867 | 0.9867 | yes |
| runs/run164 | fs | high | 85 | 1.2 | sim | 1.00000 | 0.9265 | 0.9265 | yes |
| runs/run165 | fs | high | 85 | 1.2 | card | 0.85700 | 0.9880 | 0.9880 | yes |
| runs/run166 | fs | high | 85 | 1.32 | sim | 1.00000 | 0.9274 | 0.9274 | yes |
| runs/run167 | fs | high | 85 | 1.32 | card | 0.85700 | 0.9890 | 0.9890 | yes |
| runs/run168 | fs | low | -40 | 1.08 | sim | 1.00000 | 1.0422 | 1.0422 | yes |
| runs/run169 | fs | low | -40 | 1.08 | card | 1.16761 | 0.9679 | 0.9679 | yes |
| runs/run170 | fs | low | -40 | 1.2 | sim | 1.00000 | 1.0446 | 1.0446 | yes |
| runs/run171 | fs | low | -40 | 1.2 | card | 1.16761 | 0.9699 | 0.9699 | yes |
| runs/run172 | fs | low | -40 | 1.32 | sim | 1.00000 | 1.0465 | 1.0465 | yes |
| runs/run173 | fs | low | -40 | 1.32 | card | 1.16761 | 0.9717 | 0.9717 | yes |
| runs/run174 | fs | low | 85 | 1.08 | sim | 1.00000 | 1.2128 | 1.2128 | yes |
| runs/run175 | fs | low | 85 | 1.08 | card | 0.87457 | 1.2798 | 1.2798 | yes |
| runs/run176 | fs | low | 85 | 1.2 | sim | 1.00000 | 1.2146 | 1.2146 | yes |
| runs/run177 | fs | low | 85 | 1.2 | card | 0.87457 | 1.2817 | 1.2817 | yes |
| runs/run178 | fs | low | 85 | 1.32 | sim | 1.00000 | 1.2160 | 1.2160 | yes |
| runs/run179 | fs | low | 85 | 1.32 | card | 0.87457 | 1.2832 | 1.2832 | yes |
