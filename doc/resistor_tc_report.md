# Resistor TC of bias_tree

Made by `aqueduct study resistor-tc --out build/study/resistor_tc --jobs 3` at commit cc157ad with ngspice-45 on 2026-12-25 22:34 UTC, 180 runs of the headroom bench. The run column names each run's folder under this one.

ngspice 45 drops the model card's tc1 and tc2 on res_xhigh_po, so every res_xhigh_po body is stretched through its length by the card's 1 + tc1 dT + tc2 dT^2 at the sheet resistance of the point's resistor corner. The factor is divided by its own value at 27 C, because the design is centred on the simulated current at 27 C. res_generic_nd keeps the TC that ngspice gives it.

## Window

| resistor TC | least uA | output | point | run | greatest uA | output | point | run | inside 0.6 to 1.6 uA |
|---|---|---|---|---|---|---|---|---|---|
| as simulated | 0.7675 | out7 | ff high -40 C 1.08 V | runs/run084 | 1.2473 | out5 | ss low 85 C 1.32 V | runs/run070 | yes |
| card TC | 0.7057 | out5 | ff high -40 C 1.08 V card TC x1.18792 | runs/run085 | 1.3186 | out1 | ss low 85 C 1.32 V card TC x0.87457 | runs/run071 | yes |

## Length factors

| resistor corner | sheet ohm/sq | -40 C | 85 C |
|---|---|---|---|
| nom | 2000 | 1.17776 | 0.86579 |
| high | 2300 | 1.18792 | 0.85700 |
| low | 1700 | 1.16761 | 0.87457 |

## Points

| run | process | res | T C | vdd V | TC | length factor | least uA | greatest uA | inside |
|---|---|---|---|---|---|---|---|---|---|
| runs/run000 | tt | nom | -40 | 1.08 | sim | 1.00000 | 0.8945 | 0.8945 | yes |
| runs/run001 | tt | nom | -40 | 1.08 | card | 1.17776 | 0.8256 | 0.8256 | yes |
| runs/run002 | tt | nom | -40 | 1.2 | sim | 1.00000 | 0.8974 | 0.8974 | yes |
| runs/run003 | tt | nom | -40 | 1.2 | card | 1.17776 | 0.8282 | 0.8282 | yes |
| runs/run004 | tt | nom | -40 | 1.32 | sim | 1.00000 | 0.8999 | 0.8999 | yes |
| runs/run005 | tt | nom | -40 | 1.32 | card | 1.17776 | 0.8305 | 0.8305 | yes |
| runs/run006 | tt | nom | 85 | 1.08 | sim | 1.00000 | 1.0430 | 1.0430 | yes |
| runs/run007 | tt | nom | 85 | 1.08 | card | 0.86579 | 1.1064 | 1.1064 | yes |
| runs/run008 | tt | nom | 85 | 1.2 | sim | 1.00000 | 1.0450 | 1.0450 | yes |
| runs/run009 | tt | nom | 85 | 1.2 | card | 0.86579 | 1.1085 | 1.1085 | yes |
| runs/run010 | tt | nom | 85 | 1.32 | sim | 1.00000 | 1.0467 | 1.0467 | yes |
| runs/run011 | tt | nom | 85 | 1.32 | card | 0.86579 | 1.1104 | 1.1104 | yes |
| runs/run012 | tt | high | -40 | 1.08 | sim | 1.00000 | 0.7878 | 0.7878 | yes |
| runs/run013 | tt | high | -40 | 1.08 | card | 1.18792 | 0.7228 | 0.7228 | yes |
| runs/run014 | tt | high | -40 | 1.2 | sim | 1.00000 | 0.7903 | 0.7903 | yes |
| runs/run015 | tt | high | -40 | 1.2 | card | 1.18792 | 0.7250 | 0.7250 | yes |
| runs/run016 | tt | high | -40 | 1.32 | sim | 1.00000 | 0.7924 | 0.7924 | yes |
| runs/run017 | tt | high | -40 | 1.32 | card | 1.18792 | 0.7269 | 0.7269 | yes |
| runs/run018 | tt | high | 85 | 1.08 | sim | 1.00000 | 0.9192 | 0.9192 | yes |
| runs/run019 | tt | high | 85 | 1.08 | card | 0.85700 | 0.9801 | 0.9801 | yes |
| runs/run020 | tt | high | 85 | 1.2 | sim | 1.00000 | 0.9208 | 0.9208 | yes |
| runs/run021 | tt | high | 85 | 1.2 | card | 0.85700 | 0.9819 | 0.9819 | yes |
| runs/run022 | tt | high | 85 | 1.32 | sim | 1.00000 | 0.9223 | 0.9223 | yes |
| runs/run023 | tt | high | 85 | 1.32 | card | 0.85700 | 0.9834 | 0.9834 | yes |
| runs/run024 | tt | low | -40 | 1.08 | sim | 1.00000 | 1.0333 | 1.0333 | yes |
| runs/run025 | tt | low | -40 | 1.08 | card | 1.16761 | 0.9597 | 0.9597 | yes |
| runs/run026 | tt | low | -40 | 1.2 | sim | 1.00000 | 1.0369 | 1.0369 | yes |
| runs/run027 | tt | low | -40 | 1.2 | card | 1.16761 | 0.9630 | 0.9630 | yes |
| runs/run028 | tt | low | -40 | 1.32 | sim | 1.00000 | 1.0399 | 1.0399 | yes |
| runs/run029 | tt | low | -40 | 1.32 | card | 1.16761 | 0.9657 | 0.9657 | yes |
| runs/run030 | tt | low | 85 | 1.08 | sim | 1.00000 | 1.2044 | 1.2044 | yes |
| runs/run031 | tt | low | 85 | 1.08 | card | 0.87457 | 1.2709 | 1.2709 | yes |
| runs/run032 | tt | low | 85 | 1.2 | sim | 1.00000 | 1.2069 | 1.2069 | yes |
| runs/run033 | tt | low | 85 | 1.2 | card | 0.87457 | 1.2735 | 1.2735 | yes |
| runs/run034 | tt | low | 85 | 1.32 | sim | 1.00000 | 1.2090 | 1.2090 | yes |
| runs/run035 | tt | low | 85 | 1.32 | card | 0.87457 | 1.2758 | 1.2758 | yes |
| runs/run036 | ss | nom | -40 | 1.08 | sim | 1.00000 | 0.9167 | 0.9167 | yes |
| runs/run037 | ss | nom | -40 | 1.08 | card | 1.17776 | 0.8444 | 0.8444 | yes |
| runs/run038 | ss | nom | -40 | 1.2 | sim | 1.00000 | 0.9203 | 0.9203 | yes |
| runs/run039 | ss | nom | -40 | 1.2 | card | 1.17776 | 0.8475 | 0.8475 | yes |
| runs/run040 | ss | nom | -40 | 1.32 | sim | 1.00000 | 0.9232 | 0.9232 | yes |
| runs/run041 | ss | nom | -40 | 1.32 | card | 1.17776 | 0.8502 | 0.8502 | yes |
| runs/run042 | ss | nom | 85 | 1.08 | sim | 1.00000 | 1.0742 | 1.0742 | yes |
| runs/run043 | ss | nom | 85 | 1.08 | card | 0.86579 | 1.1416 | 1.1416 | yes |
| runs/run044 | ss | nom | 85 | 1.2 | sim | 1.00000 | 1.0765 | 1.0765 | yes |
| runs/run045 | ss | nom | 85 | 1.2 | card | 0.86579 | 1.1441 | 1.1441 | yes |
| runs/run046 | ss | nom | 85 | 1.32 | sim | 1.00000 | 1.0785 | 1.0785 | yes |
| runs/run047 | ss | nom | 85 | 1.32 | card | 0.86579 | 1.1463 | 1.1463 | yes |
| runs/run048 | ss | high | -40 | 1.08 | sim | 1.00000 | 0.8069 | 0.8069 | yes |
| runs/run049 | ss | high | -40 | 1.08 | card | 1.18792 | 0.7386 | 0.7386 | yes |
| runs/run050 | ss | high | -40 | 1.2 | sim | 1.00000 | 0.8099 | 0.8099 | yes |
| runs/run051 | ss | high | -40 | 1.2 | card | 1.18792 | 0.7413 | 0.7413 | yes |
| runs/run052 | ss | high | -40 | 1.32 | sim | 1.00000 | 0.8124 | 0.8124 | yes |
| runs/run053 | ss | high | -40 | 1.32 | card | 1.18792 | 0.7436 | 0.7436 | yes |
| runs/run054 | ss | high | 85 | 1.08 | sim | 1.00000 | 0.9458 | 0.9458 | yes |
| runs/run055 | ss | high | 85 | 1.08 | card | 0.85700 | 1.0104 | 1.0104 | yes |
| runs/run056 | ss | high | 85 | 1.2 | sim | 1.00000 | 0.9477 | 0.9477 | yes |
| runs/run057 | ss | high | 85 | 1.2 | card | 0.85700 | 1.0126 | 1.0126 | yes |
| runs/run058 | ss | high | 85 | 1.32 | sim | 1.00000 | 0.9494 | 0.9494 | yes |
| runs/run059 | ss | high | 85 | 1.32 | card | 0.85700 | 1.0144 | 1.0144 | yes |
| runs/run060 | ss | low | -40 | 1.08 | sim | 1.00000 | 1.0599 | 1.0599 | yes |
| runs/run061 | ss | low | -40 | 1.08 | card | 1.16761 | 0.9826 | 0.9826 | yes |
| runs/run062 | ss | low | -40 | 1.2 | sim | 1.00000 | 1.0643 | 1.0643 | yes |
| runs/run063 | ss | low | -40 | 1.2 | card | 1.16761 | 0.9865 | 0.9865 | yes |
| runs/run064 | ss | low | -40 | 1.32 | sim | 1.00000 | 1.0679 | 1.0679 | yes |
| runs/run065 | ss | low | -40 | 1.32 | card | 1.16761 | 0.9897 | 0.9897 | yes |
| runs/run066 | ss | low | 85 | 1.08 | sim | 1.00000 | 1.2419 | 1.2419 | yes |
| runs/run067 | ss | low | 85 | 1.08 | card | 0.87457 | 1.3126 | 1.3126 | yes |
| runs/run068 | ss | low | 85 | 1.2 | sim | 1.00000 | 1.2448 | 1.2448 | yes |
| runs/run069 | ss | low | 85 | 1.2 | card | 0.87457 | 1.3159 | 1.3159 | yes |
| runs/run070 | ss | low | 85 | 1.32 | sim | 1.00000 | 1.2473 | 1.2473 | yes |
| runs/run071 | ss | low | 85 | 1.32 | card | 0.87457 | 1.3186 | 1.3186 | yes |
| runs/run072 | ff | nom | -40 | 1.08 | sim | 1.00000 | 0.8708 | 0.8708 | yes |
| runs/run073 | ff | nom | -40 | 1.08 | card | 1.17776 | 0.8054 | 0.8054 | yes |
| runs/run074 | ff | nom | -40 | 1.2 | sim | 1.00000 | 0.8733 | 0.8733 | yes |
| runs/run075 | ff | nom | -40 | 1.2 | card | 1.17776 | 0.8077 | 0.8077 | yes |
| runs/run076 | ff | nom | -40 | 1.32 | sim | 1.00000 | 0.8755 | 0.8755 | yes |
| runs/run077 | ff | nom | -40 | 1.32 | card | 1.17776 | 0.8097 | 0.8097 | yes |
| runs/run078 | ff | nom | 85 | 1.08 | sim | 1.00000 | 1.0113 | 1.0113 | yes |
| runs/run079 | ff | nom | 85 | 1.08 | card | 0.86579 | 1.0707 | 1.0707 | yes |
| runs/run080 | ff | nom | 85 | 1.2 | sim | 1.00000 | 1.0131 | 1.0131 | yes |
| runs/run081 | ff | nom | 85 | 1.2 | card | 0.86579 | 1.0726 | 1.0726 | yes |
| runs/run082 | ff | nom | 85 | 1.32 | sim | 1.00000 | 1.0146 | 1.0146 | yes |
| runs/run083 | ff | nom | 85 | 1.32 | card | 0.86579 | 1.0742 | 1.0742 | yes |
| runs/run084 | ff | high | -40 | 1.08 | sim | 1.00000 | 0.7675 | 0.7675 | yes |
| runs/run085 | ff | high | -40 | 1.08 | card | 1.18792 | 0.7057 | 0.7057 | yes |
| runs/run086 | ff | high | -40 | 1.2 | sim | 1.00000 | 0.7697 | 0.7697 | yes |
| runs/run087 | ff | high | -40 | 1.2 | card | 1.18792 | 0.7076 | 0.7076 | yes |
| runs/run088 | ff | high | -40 | 1.32 | sim | 1.00000 | 0.7715 | 0.7715 | yes |
| runs/run089 | ff | high | -40 | 1.32 | card | 1.18792 | 0.7093 | 0.7093 | yes |
| runs/run090 | ff | high | 85 | 1.08 | sim | 1.00000 | 0.8922 | 0.8922 | yes |
| runs/run091 | ff | high | 85 | 1.08 | card | 0.85700 | 0.9493 | 0.9493 | yes |
| runs/run092 | ff | high | 85 | 1.2 | sim | 1.00000 | 0.8936 | 0.8936 | yes |
| runs/run093 | ff | high | 85 | 1.2 | card | 0.85700 | 0.9509 | 0.9509 | yes |
| runs/run094 | ff | high | 85 | 1.32 | sim | 1.00000 | 0.8949 | 0.8949 | yes |
| runs/run095 | ff | high | 85 | 1.32 | card | 0.85700 | 0.9523 | 0.9523 | yes |
| runs/run096 | ff | low | -40 | 1.08 | sim | 1.00000 | 1.0050 | 1.0050 | yes |
| runs/run097 | ff | low | -40 | 1.08 | card | 1.16761 | 0.9353 | 0.9353 | yes |
| runs/run098 | ff | low | -40 | 1.2 | sim | 1.00000 | 1.0080 | 1.0080 | yes |
| runs/run099 | ff | low | -40 | 1.2 | card | 1.16761 | 0.9381 | 0.9381 | yes |
| runs/run100 | ff | low | -40 | 1.32 | sim | 1.00000 | 1.0107 | 1.0107 | yes |
| runs/run101 | ff | low | -40 | 1.32 | card | 1.16761 | 0.9405 | 0.9405 | yes |
| runs/run102 | ff | low | 85 | 1.08 | sim | 1.00000 | 1.1664 | 1.1664 | yes |
| runs/run103 | ff | low | 85 | 1.08 | card | 0.87457 | 1.2286 | 1.2286 | yes |
| runs/run104 | ff | low | 85 | 1.2 | sim | 1.00000 | 1.1685 | 1.1685 | yes |
| runs/run105 | ff | low | 85 | 1.2 | card | 0.87457 | 1.2308 | 1.2308 | yes |
| runs/run106 | ff | low | 85 | 1.32 | sim | 1.00000 | 1.1704 | 1.1704 | yes |
| runs/run107 | ff | low | 85 | 1.32 | card | 0.87457 | 1.2328 | 1.2328 | yes |
| runs/run108 | sf | nom | -40 | 1.08 | sim | 1.00000 | 0.8920 | 0.8920 | yes |
| runs/run109 | sf | nom | -40 | 1.08 | card | 1.17776 | 0.8233 | 0.8233 | yes |
| runs/run110 | sf | nom | -40 | 1.2 | sim | 1.00000 | 0.8954 | 0.8954 | yes |
| runs/run111 | sf | nom | -40 | 1.2 | card | 1.17776 | 0.8263 | 0.8263 | yes |
| runs/run112 | sf | nom | -40 | 1.32 | sim | 1.00000 | 0.8981 | 0.8981 | yes |
| runs/run113 | sf | nom | -40 | 1.32 | card | 1.17776 | 0.8288 | 0.8288 | yes |
| runs/run114 | sf | nom | 85 | 1.08 | sim | 1.00000 | 1.0409 | 1.0409 | yes |
| runs/run115 | sf | nom | 85 | 1.08 | card | 0.86579 | 1.1042 | 1.1042 | yes |
| runs/run116 | sf | nom | 85 | 1.2 | sim | 1.00000 | 1.0430 | 1.0430 | yes |
| runs/run117 | sf | nom | 85 | 1.2 | card | 0.86579 | 1.1064 | 1.1064 | yes |
| runs/run118 | sf | nom | 85 | 1.32 | sim | 1.00000 | 1.0447 | 1.0447 | yes |
| runs/run119 | sf | nom | 85 | 1.32 | card | 0.86579 | 1.1083 | 1.1083 | yes |
| runs/run120 | sf | high | -40 | 1.08 | sim | 1.00000 | 0.7856 | 0.7856 | yes |
| runs/run121 | sf | high | -40 | 1.08 | card | 1.18792 | 0.7207 | 0.7207 | yes |
| runs/run122 | sf | high | -40 | 1.2 | sim | 1.00000 | 0.7885 | 0.7885 | yes |
| runs/run123 | sf | high | -40 | 1.2 | card | 1.18792 | 0.7233 | 0.7233 | yes |
| runs/run124 | sf | high | -40 | 1.32 | sim | 1.00000 | 0.7908 | 0.7908 | yes |
| runs/run125 | sf | high | -40 | 1.32 | card | 1.18792 | 0.7254 | 0.7254 | yes |
| runs/run126 | sf | high | 85 | 1.08 | sim | 1.00000 | 0.9174 | 0.9174 | yes |
| runs/run127 | sf | high | 85 | 1.08 | card | 0.85700 | 0.9781 | 0.9781 | yes |
| runs/run128 | sf | high | 85 | 1.2 | sim | 1.00000 | 0.9190 | 0.9190 | yes |
| runs/run129 | sf | high | 85 | 1.2 | card | 0.85700 | 0.9800 | 0.9800 | yes |
| runs/run130 | sf | high | 85 | 1.32 | sim | 1.00000 | 0.9205 | 0.9205 | yes |
| runs/run131 | sf | high | 85 | 1.32 | card | 0.85700 | 0.9816 | 0.9816 | yes |
| runs/run132 | sf | low | -40 | 1.08 | sim | 1.00000 | 1.0305 | 1.0305 | yes |
| runs/run133 | sf | low | -40 | 1.08 | card | 1.16761 | 0.9571 | 0.9571 | yes |
| runs/run134 | sf | low | -40 | 1.2 | sim | 1.00000 | 1.0347 | 1.0347 | yes |
| runs/run135 | sf | low | -40 | 1.2 | card | 1.16761 | 0.9609 | 0.9609 | yes |
| runs/run136 | sf | low | -40 | 1.32 | sim | 1.00000 | 1.0380 | 1.0380 | yes |
| runs/run137 | sf | low | -40 | 1.32 | card | 1.16761 | 0.9639 | 0.9639 | yes |
| runs/run138 | sf | low | 85 | 1.08 | sim | 1.00000 | 1.2021 | 1.2021 | yes |
| runs/run139 | sf | low | 85 | 1.08 | card | 0.87457 | 1.2684 | 1.2684 | yes |
| runs/run140 | sf | low | 85 | 1.2 | sim | 1.00000 | 1.2046 | 1.2046 | yes |
| runs/run141 | sf | low | 85 | 1.2 | card | 0.87457 | 1.2711 | 1.2711 | yes |
| runs/run142 | sf | low | 85 | 1.32 | sim | 1.00000 | 1.2067 | 1.2067 | yes |
| runs/run143 | sf | low | 85 | 1.32 | card | 0.87457 | 1.2734 | 1.2734 | yes |
| runs/run144 | fs | nom | -40 | 1.08 | sim | 1.00000 | 0.8967 | 0.8967 | yes |
| runs/run145 | fs | nom | -40 | 1.08 | card | 1.17776 | 0.8276 | 0.8276 | yes |
| runs/run146 | fs | nom | -40 | 1.2 | sim | 1.00000 | 0.8997 | 0.8997 | yes |
| runs/run147 | fs | nom | -40 | 1.2 | card | 1.17776 | 0.8303 | 0.8303 | yes |
| runs/run148 | fs | nom | -40 | 1.32 | sim | 1.00000 | 0.9022 | 0.9022 | yes |
| runs/run149 | fs | nom | -40 | 1.32 | card | 1.17776 | 0.8326 | 0.8326 | yes |
| runs/run150 | fs | nom | 85 | 1.08 | sim | 1.00000 | 1.0480 | 1.0480 | yes |
| runs/run151 | fs | nom | 85 | 1.08 | card | 0.86579 | 1.1116 | 1.1116 | yes |
| runs/run152 | fs | nom | 85 | 1.2 | sim | 1.00000 | 1.0501 | 1.0501 | yes |
| runs/run153 | fs | nom | 85 | 1.2 | card | 0.86579 | 1.1139 | 1.1139 | yes |
| runs/run154 | fs | nom | 85 | 1.32 | sim | 1.00000 | 1.0519 | 1.0519 | yes |
| runs/run155 | fs | nom | 85 | 1.32 | card | 0.86579 | 1.1158 | 1.1158 | yes |
| runs/run156 | fs | high | -40 | 1.08 | sim | 1.00000 | 0.7898 | 0.7898 | yes |
| runs/run157 | fs | high | -40 | 1.08 | card | 1.18792 | 0.7246 | 0.7246 | yes |
| runs/run158 | fs | high | -40 | 1.2 | sim | 1.00000 | 0.7923 | 0.7923 | yes |
| runs/run159 | fs | high | -40 | 1.2 | card | 1.18792 | 0.7268 | 0.7268 | yes |
| runs/run160 | fs | high | -40 | 1.32 | sim | 1.00000 | 0.7945 | 0.7945 | yes |
| runs/run161 | fs | high | -40 | 1.32 | card | 1.18792 | 0.7287 | 0.7287 | yes |
| runs/run162 | fs | high | 85 | 1.08 | sim | 1.00000 | 0.9238 | 0.9238 | yes |
| runs/run163 | fs | high | 85 | 1.08 | card | 0.85700 | 0.9849 | 0.9849 | yes |
| runs/run164 | fs | high | 85 | 1.2 | sim | 1.00000 | 0.9255 | 0.9255 | yes |
| runs/run165 | fs | high | 85 | 1.2 | card | 0.85700 | 0.9868 | 0.9868 | yes |
| runs/run166 | fs | high | 85 | 1.32 | sim | 1.00000 | 0.9270 | 0.9270 | yes |
| runs/run167 | fs | high | 85 | 1.32 | card | 0.85700 | 0.9884 | 0.9884 | yes |
| runs/run168 | fs | low | -40 | 1.08 | sim | 1.00000 | 1.0358 | 1.0358 | yes |
| runs/run169 | fs | low | -40 | 1.08 | card | 1.16761 | 0.9621 | 0.9621 | yes |
| runs/run170 | fs | low | -40 | 1.2 | sim | 1.00000 | 1.0394 | 1.0394 | yes |
| runs/run171 | fs | low | -40 | 1.2 | card | 1.16761 | 0.9653 | 0.9653 | yes |
| runs/run172 | fs | low | -40 | 1.32 | sim | 1.00000 | 1.0425 | 1.0425 | yes |
| runs/run173 | fs | low | -40 | 1.32 | card | 1.16761 | 0.9681 | 0.9681 | yes |
| runs/run174 | fs | low | 85 | 1.08 | sim | 1.00000 | 1.2101 | 1.2101 | yes |
| runs/run175 | fs | low | 85 | 1.08 | card | 0.87457 | 1.2767 | 1.2767 | yes |
| runs/run176 | fs | low | 85 | 1.2 | sim | 1.00000 | 1.2127 | 1.2127 | yes |
| runs/run177 | fs | low | 85 | 1.2 | card | 0.87457 | 1.2796 | 1.2796 | yes |
| runs/run178 | fs | low | 85 | 1.32 | sim | 1.00000 | 1.2149 | 1.2149 | yes |
| runs/run179 | fs | low | 85 | 1.32 | card | 0.87457 | 1.2820 | 1.2820 | yes |
