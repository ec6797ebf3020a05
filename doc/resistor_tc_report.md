# Resistor TC of bias_tree

Made by `aqueduct study resistor-tc --out build/study/resistor_tc --jobs 4` at commit 90d2f17 with ngspice-45 on 2026-12-25 18:17 UTC, 180 runs of the headroom bench. The run column names each run's folder under this one.

ngspice 45 drops the model card's tc1 and tc2 on res_xhigh_po, so every res_xhigh_po body is stretched through its length by the card's 1 + tc1 dT + tc2 dT^2 at the sheet resistance of the point's resistor corner. The factor is divided by its own value at 27 C, because the design is centred on the simulated current at 27 C. res_generic_nd keeps the TC that ngspice gives it.

## Window

| resistor TC | least uA | output | point | run | greatest uA | output | point | run | inside 0.6 to 1.6 uA |
|---|---|---|---|---|---|---|---|---|---|
| as simulated | 0.7658 | out7 | ff high -40 C 1.08 V | runs/run084 | 1.2415 | out1 | ss low 85 C 1.32 V | runs/run070 | yes |
| card TC | 0.7042 | out6 | ff high -40 C 1.08 V card TC x1.18792 | runs/run085 | 1.3121 | out2 | ss low 85 C 1.32 V card TC x0.87457 | runs/run071 | yes |

## Length factors

| resistor corner | sheet ohm/sq | -40 C | 85 C |
|---|---|---|---|
| nom | 2000 | 1.17776 | 0.86579 |
| high | 2300 | 1.18792 | 0.85700 |
| low | 1700 | 1.16761 | 0.87457 |

## Points

| run | process | res | T C | vdd V | TC | length factor | least uA | greatest uA | inside |
|---|---|---|---|---|---|---|---|---|---|
| runs/run000 | tt | nom | -40 | 1.08 | sim | 1.00000 | 0.8920 | 0.8920 | yes |
| runs/run001 | tt | nom | -40 | 1.08 | card | 1.17776 | 0.8234 | 0.8234 | yes |
| runs/run002 | tt | nom | -40 | 1.2 | sim | 1.00000 | 0.8947 | 0.8947 | yes |
| runs/run003 | tt | nom | -40 | 1.2 | card | 1.17776 | 0.8259 | 0.8259 | yes |
| runs/run004 | tt | nom | -40 | 1.32 | sim | 1.00000 | 0.8971 | 0.8971 | yes |
| runs/run005 | tt | nom | -40 | 1.32 | card | 1.17776 | 0.8280 | 0.8280 | yes |
| runs/run006 | tt | nom | 85 | 1.08 | sim | 1.00000 | 1.0396 | 1.0396 | yes |
| runs/run007 | tt | nom | 85 | 1.08 | card | 0.86579 | 1.1026 | 1.1026 | yes |
| runs/run008 | tt | nom | 85 | 1.2 | sim | 1.00000 | 1.0415 | 1.0415 | yes |
| runs/run009 | tt | nom | 85 | 1.2 | card | 0.86579 | 1.1047 | 1.1047 | yes |
| runs/run010 | tt | nom | 85 | 1.32 | sim | 1.00000 | 1.0432 | 1.0432 | yes |
| runs/run011 | tt | nom | 85 | 1.32 | card | 0.86579 | 1.1065 | 1.1065 | yes |
| runs/run012 | tt | high | -40 | 1.08 | sim | 1.00000 | 0.7859 | 0.7859 | yes |
| runs/run013 | tt | high | -40 | 1.08 | card | 1.18792 | 0.7211 | 0.7211 | yes |
| runs/run014 | tt | high | -40 | 1.2 | sim | 1.00000 | 0.7882 | 0.7882 | yes |
| runs/run015 | tt | high | -40 | 1.2 | card | 1.18792 | 0.7231 | 0.7231 | yes |
| runs/run016 | tt | high | -40 | 1.32 | sim | 1.00000 | 0.7901 | 0.7901 | yes |
| runs/run017 | tt | high | -40 | 1.32 | card | 1.18792 | 0.7249 | 0.7249 | yes |
| runs/run018 | tt | high | 85 | 1.08 | sim | 1.00000 | 0.9165 | 0.9165 | yes |
| runs/run019 | tt | high | 85 | 1.08 | card | 0.85700 | 0.9770 | 0.9770 | yes |
| runs/run020 | tt | high | 85 | 1.2 | sim | 1.00000 | 0.9181 | 0.9181 | yes |
| runs/run021 | tt | high | 85 | 1.2 | card | 0.85700 | 0.9788 | 0.9788 | yes |
| runs/run022 | tt | high | 85 | 1.32 | sim | 1.00000 | 0.9195 | 0.9195 | yes |
| runs/run023 | tt | high | 85 | 1.32 | card | 0.85700 | 0.9803 | 0.9803 | yes |
| runs/run024 | tt | low | -40 | 1.08 | sim | 1.00000 | 1.0301 | 1.0301 | yes |
| runs/run025 | tt | low | -40 | 1.08 | card | 1.16761 | 0.9569 | 0.9569 | yes |
| runs/run026 | tt | low | -40 | 1.2 | sim | 1.00000 | 1.0335 | 1.0335 | yes |
| runs/run027 | tt | low | -40 | 1.2 | card | 1.16761 | 0.9600 | 0.9600 | yes |
| runs/run028 | tt | low | -40 | 1.32 | sim | 1.00000 | 1.0363 | 1.0363 | yes |
| runs/run029 | tt | low | -40 | 1.32 | card | 1.16761 | 0.9625 | 0.9625 | yes |
| runs/run030 | tt | low | 85 | 1.08 | sim | 1.00000 | 1.2000 | 1.2000 | yes |
| runs/run031 | tt | low | 85 | 1.08 | card | 0.87457 | 1.2660 | 1.2660 | yes |
| runs/run032 | tt | low | 85 | 1.2 | sim | 1.00000 | 1.2024 | 1.2024 | yes |
| runs/run033 | tt | low | 85 | 1.2 | card | 0.87457 | 1.2686 | 1.2686 | yes |
| runs/run034 | tt | low | 85 | 1.32 | sim | 1.00000 | 1.2045 | 1.2045 | yes |
| runs/run035 | tt | low | 85 | 1.32 | card | 0.87457 | 1.2709 | 1.2709 | yes |
| runs/run036 | ss | nom | -40 | 1.08 | sim | 1.00000 | 0.9141 | 0.9141 | yes |
| runs/run037 | ss | nom | -40 | 1.08 | card | 1.17776 | 0.8422 | 0.8422 | yes |
| runs/run038 | ss | nom | -40 | 1.2 | sim | 1.00000 | 0.9173 | 0.9173 | yes |
| runs/run039 | ss | nom | -40 | 1.2 | card | 1.17776 | 0.8450 | 0.8450 | yes |
| runs/run040 | ss | nom | -40 | 1.32 | sim | 1.00000 | 0.9200 | 0.9200 | yes |
| runs/run041 | ss | nom | -40 | 1.32 | card | 1.17776 | 0.8474 | 0.8474 | yes |
| runs/run042 | ss | nom | 85 | 1.08 | sim | 1.00000 | 1.0698 | 1.0698 | yes |
| runs/run043 | ss | nom | 85 | 1.08 | card | 0.86579 | 1.1367 | 1.1367 | yes |
| runs/run044 | ss | nom | 85 | 1.2 | sim | 1.00000 | 1.0721 | 1.0721 | yes |
| runs/run045 | ss | nom | 85 | 1.2 | card | 0.86579 | 1.1392 | 1.1392 | yes |
| runs/run046 | ss | nom | 85 | 1.32 | sim | 1.00000 | 1.0740 | 1.0740 | yes |
| runs/run047 | ss | nom | 85 | 1.32 | card | 0.86579 | 1.1413 | 1.1413 | yes |
| runs/run048 | ss | high | -40 | 1.08 | sim | 1.00000 | 0.8049 | 0.8049 | yes |
| runs/run049 | ss | high | -40 | 1.08 | card | 1.18792 | 0.7370 | 0.7370 | yes |
| runs/run050 | ss | high | -40 | 1.2 | sim | 1.00000 | 0.8075 | 0.8075 | yes |
| runs/run051 | ss | high | -40 | 1.2 | card | 1.18792 | 0.7394 | 0.7394 | yes |
| runs/run052 | ss | high | -40 | 1.32 | sim | 1.00000 | 0.8098 | 0.8098 | yes |
| runs/run053 | ss | high | -40 | 1.32 | card | 1.18792 | 0.7413 | 0.7413 | yes |
| runs/run054 | ss | high | 85 | 1.08 | sim | 1.00000 | 0.9424 | 0.9424 | yes |
| runs/run055 | ss | high | 85 | 1.08 | card | 0.85700 | 1.0066 | 1.0066 | yes |
| runs/run056 | ss | high | 85 | 1.2 | sim | 1.00000 | 0.9442 | 0.9442 | yes |
| runs/run057 | ss | high | 85 | 1.2 | card | 0.85700 | 1.0086 | 1.0086 | yes |
| runs/run058 | ss | high | 85 | 1.32 | sim | 1.00000 | 0.9458 | 0.9458 | yes |
| runs/run059 | ss | high | 85 | 1.32 | card | 0.85700 | 1.0104 | 1.0104 | yes |
| runs/run060 | ss | low | -40 | 1.08 | sim | 1.00000 | 1.0564 | 1.0564 | yes |
| runs/run061 | ss | low | -40 | 1.08 | card | 1.16761 | 0.9795 | 0.9795 | yes |
| runs/run062 | ss | low | -40 | 1.2 | sim | 1.00000 | 1.0604 | 1.0604 | yes |
| runs/run063 | ss | low | -40 | 1.2 | card | 1.16761 | 0.9831 | 0.9831 | yes |
| runs/run064 | ss | low | -40 | 1.32 | sim | 1.00000 | 1.0637 | 1.0637 | yes |
| runs/run065 | ss | low | -40 | 1.32 | card | 1.16761 | 0.9860 | 0.9860 | yes |
| runs/run066 | ss | low | 85 | 1.08 | sim | 1.00000 | 1.2362 | 1.2362 | yes |
| runs/run067 | ss | low | 85 | 1.08 | card | 0.87457 | 1.3063 | 1.3063 | yes |
| runs/run068 | ss | low | 85 | 1.2 | sim | 1.00000 | 1.2391 | 1.2391 | yes |
| runs/run069 | ss | low | 85 | 1.2 | card | 0.87457 | 1.3095 | 1.3095 | yes |
| runs/run070 | ss | low | 85 | 1.32 | sim | 1.00000 | 1.2415 | 1.2415 | yes |
| runs/run071 | ss | low | 85 | 1.32 | card | 0.87457 | 1.3121 | 1.3121 | yes |
| runs/run072 | ff | nom | -40 | 1.08 | sim | 1.00000 | 0.8687 | 0.8687 | yes |
| runs/run073 | ff | nom | -40 | 1.08 | card | 1.17776 | 0.8036 | 0.8036 | yes |
| runs/run074 | ff | nom | -40 | 1.2 | sim | 1.00000 | 0.8711 | 0.8711 | yes |
| runs/run075 | ff | nom | -40 | 1.2 | card | 1.17776 | 0.8058 | 0.8058 | yes |
| runs/run076 | ff | nom | -40 | 1.32 | sim | 1.00000 | 0.8732 | 0.8732 | yes |
| runs/run077 | ff | nom | -40 | 1.32 | card | 1.17776 | 0.8076 | 0.8076 | yes |
| runs/run078 | ff | nom | 85 | 1.08 | sim | 1.00000 | 1.0088 | 1.0088 | yes |
| runs/run079 | ff | nom | 85 | 1.08 | card | 0.86579 | 1.0679 | 1.0679 | yes |
| runs/run080 | ff | nom | 85 | 1.2 | sim | 1.00000 | 1.0105 | 1.0105 | yes |
| runs/run081 | ff | nom | 85 | 1.2 | card | 0.86579 | 1.0698 | 1.0698 | yes |
| runs/run082 | ff | nom | 85 | 1.32 | sim | 1.00000 | 1.0120 | 1.0120 | yes |
| runs/run083 | ff | nom | 85 | 1.32 | card | 0.86579 | 1.0714 | 1.0714 | yes |
| runs/run084 | ff | high | -40 | 1.08 | sim | 1.00000 | 0.7658 | 0.7658 | yes |
| runs/run085 | ff | high | -40 | 1.08 | card | 1.18792 | 0.7042 | 0.7042 | yes |
| runs/run086 | ff | high | -40 | 1.2 | sim | 1.00000 | 0.7679 | 0.7679 | yes |
| runs/run087 | ff | high | -40 | 1.2 | card | 1.18792 | 0.7060 | 0.7060 | yes |
| runs/run088 | ff | high | -40 | 1.32 | sim | 1.00000 | 0.7696 | 0.7696 | yes |
| runs/run089 | ff | high | -40 | 1.32 | card | 1.18792 | 0.7076 | 0.7076 | yes |
| runs/run090 | ff | high | 85 | 1.08 | sim | 1.00000 | 0.8901 | 0.8901 | yes |
| runs/run091 | ff | high | 85 | 1.08 | card | 0.85700 | 0.9471 | 0.9471 | yes |
| runs/run092 | ff | high | 85 | 1.2 | sim | 1.00000 | 0.8916 | 0.8916 | yes |
| runs/run093 | ff | high | 85 | 1.2 | card | 0.85700 | 0.9486 | 0.9486 | yes |
| runs/run094 | ff | high | 85 | 1.32 | sim | 1.00000 | 0.8928 | 0.8928 | yes |
| runs/run095 | ff | high | 85 | 1.32 | card | 0.85700 | 0.9500 | 0.9500 | yes |
| runs/run096 | ff | low | -40 | 1.08 | sim | 1.00000 | 1.0024 | 1.0024 | yes |
| runs/run097 | ff | low | -40 | 1.08 | card | 1.16761 | 0.9330 | 0.9330 | yes |
| runs/run098 | ff | low | -40 | 1.2 | sim | 1.00000 | 1.0053 | 1.0053 | yes |
| runs/run099 | ff | low | -40 | 1.2 | card | 1.16761 | 0.9357 | 0.9357 | yes |
| runs/run100 | ff | low | -40 | 1.32 | sim | 1.00000 | 1.0078 | 1.0078 | yes |
| runs/run101 | ff | low | -40 | 1.32 | card | 1.16761 | 0.9380 | 0.9380 | yes |
| runs/run102 | ff | low | 85 | 1.08 | sim | 1.00000 | 1.1632 | 1.1632 | yes |
| runs/run103 | ff | low | 85 | 1.08 | card | 0.87457 | 1.2250 | 1.2250 | yes |
| runs/run104 | ff | low | 85 | 1.2 | sim | 1.00000 | 1.1653 | 1.1653 | yes |
| runs/run105 | ff | low | 85 | 1.2 | card | 0.87457 | 1.2273 | 1.2273 | yes |
| runs/run106 | ff | low | 85 | 1.32 | sim | 1.00000 | 1.1671 | 1.1671 | yes |
| runs/run107 | ff | low | 85 | 1.32 | card | 0.87457 | 1.2292 | 1.2292 | yes |
| runs/run108 | sf | nom | -40 | 1.08 | sim | 1.00000 | 0.8897 | 0.8897 | yes |
| runs/run109 | sf | nom | -40 | 1.08 | card | 1.17776 | 0.8213 | 0.8213 | yes |
| runs/run110 | sf | nom | -40 | 1.2 | sim | 1.00000 | 0.8927 | 0.8927 | yes |
| runs/run111 | sf | nom | -40 | 1.2 | card | 1.17776 | 0.8240 | 0.8240 | yes |
| runs/run112 | sf | nom | -40 | 1.32 | sim | 1.00000 | 0.8951 | 0.8951 | yes |
| runs/run113 | sf | nom | -40 | 1.32 | card | 1.17776 | 0.8261 | 0.8261 | yes |
| runs/run114 | sf | nom | 85 | 1.08 | sim | 1.00000 | 1.0369 | 1.0369 | yes |
| runs/run115 | sf | nom | 85 | 1.08 | card | 0.86579 | 1.0997 | 1.0997 | yes |
| runs/run116 | sf | nom | 85 | 1.2 | sim | 1.00000 | 1.0389 | 1.0389 | yes |
| runs/run117 | sf | nom | 85 | 1.2 | card | 0.86579 | 1.1018 | 1.1018 | yes |
| runs/run118 | sf | nom | 85 | 1.32 | sim | 1.00000 | 1.0405 | 1.0405 | yes |
| runs/run119 | sf | nom | 85 | 1.32 | card | 0.86579 | 1.1036 | 1.1036 | yes |
| runs/run120 | sf | high | -40 | 1.08 | sim | 1.00000 | 0.7838 | 0.7838 | yes |
| runs/run121 | sf | high | -40 | 1.08 | card | 1.18792 | 0.7192 | 0.7192 | yes |
| runs/run122 | sf | high | -40 | 1.2 | sim | 1.00000 | 0.7864 | 0.7864 | yes |
| runs/run123 | sf | high | -40 | 1.2 | card | 1.18792 | 0.7215 | 0.7215 | yes |
| runs/run124 | sf | high | -40 | 1.32 | sim | 1.00000 | 0.7884 | 0.7884 | yes |
| runs/run125 | sf | high | -40 | 1.32 | card | 1.18792 | 0.7233 | 0.7233 | yes |
| runs/run126 | sf | high | 85 | 1.08 | sim | 1.00000 | 0.9142 | 0.9142 | yes |
| runs/run127 | sf | high | 85 | 1.08 | card | 0.85700 | 0.9746 | 0.9746 | yes |
| runs/run128 | sf | high | 85 | 1.2 | sim | 1.00000 | 0.9158 | 0.9158 | yes |
| runs/run129 | sf | high | 85 | 1.2 | card | 0.85700 | 0.9763 | 0.9763 | yes |
| runs/run130 | sf | high | 85 | 1.32 | sim | 1.00000 | 0.9172 | 0.9172 | yes |
| runs/run131 | sf | high | 85 | 1.32 | card | 0.85700 | 0.9778 | 0.9778 | yes |
| runs/run132 | sf | low | -40 | 1.08 | sim | 1.00000 | 1.0273 | 1.0273 | yes |
| runs/run133 | sf | low | -40 | 1.08 | card | 1.16761 | 0.9544 | 0.9544 | yes |
| runs/run134 | sf | low | -40 | 1.2 | sim | 1.00000 | 1.0310 | 1.0310 | yes |
| runs/run135 | sf | low | -40 | 1.2 | card | 1.16761 | 0.9577 | 0.9577 | yes |
| runs/run136 | sf | low | -40 | 1.32 | sim | 1.00000 | 1.0340 | 1.0340 | yes |
| runs/run137 | sf | low | -40 | 1.32 | card | 1.16761 | 0.9604 | 0.9604 | yes |
| runs/run138 | sf | low | 85 | 1.08 | sim | 1.00000 | 1.1969 | 1.1969 | yes |
| runs/run139 | sf | low | 85 | 1.08 | card | 0.87457 | 1.2626 | 1.2626 | yes |
| runs/run140 | sf | low | 85 | 1.2 | sim | 1.00000 | 1.1992 | 1.1992 | yes |
| runs/run141 | sf | low | 85 | 1.2 | card | 0.87457 | 1.2652 | 1.2652 | yes |
| runs/run142 | sf | low | 85 | 1.32 | sim | 1.00000 | 1.2013 | 1.2013 | yes |
| runs/run143 | sf | low | 85 | 1.32 | card | 0.87457 | 1.2674 | 1.2674 | yes |
| runs/run144 | fs | nom | -40 | 1.08 | sim | 1.00000 | 0.8944 | 0.8944 | yes |
| runs/run145 | fs | nom | -40 | 1.08 | card | 1.17776 | 0.8257 | 0.8257 | yes |
| runs/run146 | fs | nom | -40 | 1.2 | sim | 1.00000 | 0.8973 | 0.8973 | yes |
| runs/run147 | fs | nom | -40 | 1.2 | card | 1.17776 | 0.8282 | 0.8282 | yes |
| runs/run148 | fs | nom | -40 | 1.32 | sim | 1.00000 | 0.8998 | 0.8998 | yes |
| runs/run149 | fs | nom | -40 | 1.32 | card | 1.17776 | 0.8304 | 0.8304 | yes |
| runs/run150 | fs | nom | 85 | 1.08 | sim | 1.00000 | 1.0451 | 1.0451 | yes |
| runs/run151 | fs | nom | 85 | 1.08 | card | 0.86579 | 1.1084 | 1.1084 | yes |
| runs/run152 | fs | nom | 85 | 1.2 | sim | 1.00000 | 1.0472 | 1.0472 | yes |
| runs/run153 | fs | nom | 85 | 1.2 | card | 0.86579 | 1.1107 | 1.1107 | yes |
| runs/run154 | fs | nom | 85 | 1.32 | sim | 1.00000 | 1.0489 | 1.0489 | yes |
| runs/run155 | fs | nom | 85 | 1.32 | card | 0.86579 | 1.1126 | 1.1126 | yes |
| runs/run156 | fs | high | -40 | 1.08 | sim | 1.00000 | 0.7880 | 0.7880 | yes |
| runs/run157 | fs | high | -40 | 1.08 | card | 1.18792 | 0.7230 | 0.7230 | yes |
| runs/run158 | fs | high | -40 | 1.2 | sim | 1.00000 | 0.7904 | 0.7904 | yes |
| runs/run159 | fs | high | -40 | 1.2 | card | 1.18792 | 0.7251 | 0.7251 | yes |
| runs/run160 | fs | high | -40 | 1.32 | sim | 1.00000 | 0.7924 | 0.7924 | yes |
| runs/run161 | fs | high | -40 | 1.32 | card | 1.18792 | 0.7270 | 0.7270 | yes |
| runs/run162 | fs | high | 85 | 1.08 | sim | 1.00000 | 0.9215 | 0.9215 | yes |
| runs/run163 | fs | high | 85 | 1.08 | card | 0.85700 | 0.9823 | 0.9823 | yes |
| runs/run164 | fs | high | 85 | 1.2 | sim | 1.00000 | 0.9232 | 0.9232 | yes |
| runs/run165 | fs | high | 85 | 1.2 | card | 0.85700 | 0.9842 | 0.9842 | yes |
| runs/run166 | fs | high | 85 | 1.32 | sim | 1.00000 | 0.9246 | 0.9246 | yes |
| runs/run167 | fs | high | 85 | 1.32 | card | 0.85700 | 0.9857 | 0.9857 | yes |
| runs/run168 | fs | low | -40 | 1.08 | sim | 1.00000 | 1.0329 | 1.0329 | yes |
| runs/run169 | fs | low | -40 | 1.08 | card | 1.16761 | 0.9595 | 0.9595 | yes |
| runs/run170 | fs | low | -40 | 1.2 | sim | 1.00000 | 1.0365 | 1.0365 | yes |
| runs/run171 | fs | low | -40 | 1.2 | card | 1.16761 | 0.9627 | 0.9627 | yes |
| runs/run172 | fs | low | -40 | 1.32 | sim | 1.00000 | 1.0396 | 1.0396 | yes |
| runs/run173 | fs | low | -40 | 1.32 | card | 1.16761 | 0.9655 | 0.9655 | yes |
| runs/run174 | fs | low | 85 | 1.08 | sim | 1.00000 | 1.2063 | 1.2063 | yes |
| runs/run175 | fs | low | 85 | 1.08 | card | 0.87457 | 1.2726 | 1.2726 | yes |
| runs/run176 | fs | low | 85 | 1.2 | sim | 1.00000 | 1.2089 | 1.2089 | yes |
| runs/run177 | fs | low | 85 | 1.2 | card | 0.87457 | 1.2754 | 1.2754 | yes |
| runs/run178 | fs | low | 85 | 1.32 | sim | 1.00000 | 1.2111 | 1.2111 | yes |
| runs/run179 | fs | low | 85 | 1.32 | card | 0.87457 | 1.2778 | 1.2778 | yes |
