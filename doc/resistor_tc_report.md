# Resistor TC of bias_tree

Made by `aqueduct study resistor-tc --out build/study/resistor_tc` at commit 02c3fde with ngspice-45 on 2026-12-25 15:29 UTC, 180 runs of the headroom bench. The run column names each run's folder under this one.

ngspice 45 drops the model card's tc1 and tc2 on res_xhigh_po, so every res_xhigh_po body is stretched through its length by the card's 1 + tc1 dT + tc2 dT^2 at the sheet resistance of the point's resistor corner. The factor is divided by its own value at 27 C, because the design is centred on the simulated current at 27 C. res_generic_nd keeps the TC that ngspice gives it.

## Window

| resistor TC | least uA | output | point | run | greatest uA | output | point | run | inside 0.6 to 1.6 uA |
|---|---|---|---|---|---|---|---|---|---|
| as simulated | 0.7659 | out1 | ff high -40 C 1.08 V | runs/run084 | 1.2412 | out1 | ss low 85 C 1.32 V | runs/run070 | yes |
| card TC | 0.7042 | out1 | ff high -40 C 1.08 V card TC x1.18792 | runs/run085 | 1.3119 | out1 | ss low 85 C 1.32 V card TC x0.87457 | runs/run071 | yes |

## Length factors

| resistor corner | sheet ohm/sq | -40 C | 85 C |
|---|---|---|---|
| nom | 2000 | 1.17776 | 0.86579 |
| high | 2300 | 1.18792 | 0.85700 |
| low | 1700 | 1.16761 | 0.87457 |

## Points

| run | process | res | T C | vdd V | TC | length factor | least uA | greatest uA | inside |
|---|---|---|---|---|---|---|---|---|---|
| runs/run000 | tt | nom | -40 | 1.08 | sim | 1.00000 | 0.8923 | 0.8923 | yes |
| runs/run001 | tt | nom | -40 | 1.08 | card | 1.17776 | 0.8237 | 0.8237 | yes |
| runs/run002 | tt | nom | -40 | 1.2 | sim | 1.00000 | 0.8948 | 0.8948 | yes |
| runs/run003 | tt | nom | -40 | 1.2 | card | 1.17776 | 0.8259 | 0.8259 | yes |
| runs/run004 | tt | nom | -40 | 1.32 | sim | 1.00000 | 0.8970 | 0.8970 | yes |
| runs/run005 | tt | nom | -40 | 1.32 | card | 1.17776 | 0.8279 | 0.8279 | yes |
| runs/run006 | tt | nom | 85 | 1.08 | sim | 1.00000 | 1.0394 | 1.0394 | yes |
| runs/run007 | tt | nom | 85 | 1.08 | card | 0.86579 | 1.1024 | 1.1024 | yes |
| runs/run008 | tt | nom | 85 | 1.2 | sim | 1.00000 | 1.0412 | 1.0412 | yes |
| runs/run009 | tt | nom | 85 | 1.2 | card | 0.86579 | 1.1043 | 1.1043 | yes |
| runs/run010 | tt | nom | 85 | 1.32 | sim | 1.00000 | 1.0427 | 1.0427 | yes |
| runs/run011 | tt | nom | 85 | 1.32 | card | 0.86579 | 1.1060 | 1.1060 | yes |
| runs/run012 | tt | high | -40 | 1.08 | sim | 1.00000 | 0.7861 | 0.7861 | yes |
| runs/run013 | tt | high | -40 | 1.08 | card | 1.18792 | 0.7212 | 0.7212 | yes |
| runs/run014 | tt | high | -40 | 1.2 | sim | 1.00000 | 0.7882 | 0.7882 | yes |
| runs/run015 | tt | high | -40 | 1.2 | card | 1.18792 | 0.7231 | 0.7231 | yes |
| runs/run016 | tt | high | -40 | 1.32 | sim | 1.00000 | 0.7900 | 0.7900 | yes |
| runs/run017 | tt | high | -40 | 1.32 | card | 1.18792 | 0.7248 | 0.7248 | yes |
| runs/run018 | tt | high | 85 | 1.08 | sim | 1.00000 | 0.9163 | 0.9163 | yes |
| runs/run019 | tt | high | 85 | 1.08 | card | 0.85700 | 0.9768 | 0.9768 | yes |
| runs/run020 | tt | high | 85 | 1.2 | sim | 1.00000 | 0.9178 | 0.9178 | yes |
| runs/run021 | tt | high | 85 | 1.2 | card | 0.85700 | 0.9785 | 0.9785 | yes |
| runs/run022 | tt | high | 85 | 1.32 | sim | 1.00000 | 0.9190 | 0.9190 | yes |
| runs/run023 | tt | high | 85 | 1.32 | card | 0.85700 | 0.9799 | 0.9799 | yes |
| runs/run024 | tt | low | -40 | 1.08 | sim | 1.00000 | 1.0305 | 1.0305 | yes |
| runs/run025 | tt | low | -40 | 1.08 | card | 1.16761 | 0.9573 | 0.9573 | yes |
| runs/run026 | tt | low | -40 | 1.2 | sim | 1.00000 | 1.0336 | 1.0336 | yes |
| runs/run027 | tt | low | -40 | 1.2 | card | 1.16761 | 0.9601 | 0.9601 | yes |
| runs/run028 | tt | low | -40 | 1.32 | sim | 1.00000 | 1.0362 | 1.0362 | yes |
| runs/run029 | tt | low | -40 | 1.32 | card | 1.16761 | 0.9624 | 0.9624 | yes |
| runs/run030 | tt | low | 85 | 1.08 | sim | 1.00000 | 1.1998 | 1.1998 | yes |
| runs/run031 | tt | low | 85 | 1.08 | card | 0.87457 | 1.2658 | 1.2658 | yes |
| runs/run032 | tt | low | 85 | 1.2 | sim | 1.00000 | 1.2021 | 1.2021 | yes |
| runs/run033 | tt | low | 85 | 1.2 | card | 0.87457 | 1.2683 | 1.2683 | yes |
| runs/run034 | tt | low | 85 | 1.32 | sim | 1.00000 | 1.2040 | 1.2040 | yes |
| runs/run035 | tt | low | 85 | 1.32 | card | 0.87457 | 1.2703 | 1.2703 | yes |
| runs/run036 | ss | nom | -40 | 1.08 | sim | 1.00000 | 0.9146 | 0.9146 | yes |
| runs/run037 | ss | nom | -40 | 1.08 | card | 1.17776 | 0.8426 | 0.8426 | yes |
| runs/run038 | ss | nom | -40 | 1.2 | sim | 1.00000 | 0.9176 | 0.9176 | yes |
| runs/run039 | ss | nom | -40 | 1.2 | card | 1.17776 | 0.8453 | 0.8453 | yes |
| runs/run040 | ss | nom | -40 | 1.32 | sim | 1.00000 | 0.9201 | 0.9201 | yes |
| runs/run041 | ss | nom | -40 | 1.32 | card | 1.17776 | 0.8475 | 0.8475 | yes |
| runs/run042 | ss | nom | 85 | 1.08 | sim | 1.00000 | 1.0699 | 1.0699 | yes |
| runs/run043 | ss | nom | 85 | 1.08 | card | 0.86579 | 1.1368 | 1.1368 | yes |
| runs/run044 | ss | nom | 85 | 1.2 | sim | 1.00000 | 1.0720 | 1.0720 | yes |
| runs/run045 | ss | nom | 85 | 1.2 | card | 0.86579 | 1.1391 | 1.1391 | yes |
| runs/run046 | ss | nom | 85 | 1.32 | sim | 1.00000 | 1.0738 | 1.0738 | yes |
| runs/run047 | ss | nom | 85 | 1.32 | card | 0.86579 | 1.1410 | 1.1410 | yes |
| runs/run048 | ss | high | -40 | 1.08 | sim | 1.00000 | 0.8053 | 0.8053 | yes |
| runs/run049 | ss | high | -40 | 1.08 | card | 1.18792 | 0.7373 | 0.7373 | yes |
| runs/run050 | ss | high | -40 | 1.2 | sim | 1.00000 | 0.8078 | 0.8078 | yes |
| runs/run051 | ss | high | -40 | 1.2 | card | 1.18792 | 0.7395 | 0.7395 | yes |
| runs/run052 | ss | high | -40 | 1.32 | sim | 1.00000 | 0.8099 | 0.8099 | yes |
| runs/run053 | ss | high | -40 | 1.32 | card | 1.18792 | 0.7414 | 0.7414 | yes |
| runs/run054 | ss | high | 85 | 1.08 | sim | 1.00000 | 0.9424 | 0.9424 | yes |
| runs/run055 | ss | high | 85 | 1.08 | card | 0.85700 | 1.0066 | 1.0066 | yes |
| runs/run056 | ss | high | 85 | 1.2 | sim | 1.00000 | 0.9441 | 0.9441 | yes |
| runs/run057 | ss | high | 85 | 1.2 | card | 0.85700 | 1.0085 | 1.0085 | yes |
| runs/run058 | ss | high | 85 | 1.32 | sim | 1.00000 | 0.9456 | 0.9456 | yes |
| runs/run059 | ss | high | 85 | 1.32 | card | 0.85700 | 1.0101 | 1.0101 | yes |
| runs/run060 | ss | low | -40 | 1.08 | sim | 1.00000 | 1.0571 | 1.0571 | yes |
| runs/run061 | ss | low | -40 | 1.08 | card | 1.16761 | 0.9801 | 0.9801 | yes |
| runs/run062 | ss | low | -40 | 1.2 | sim | 1.00000 | 1.0608 | 1.0608 | yes |
| runs/run063 | ss | low | -40 | 1.2 | card | 1.16761 | 0.9835 | 0.9835 | yes |
| runs/run064 | ss | low | -40 | 1.32 | sim | 1.00000 | 1.0638 | 1.0638 | yes |
| runs/run065 | ss | low | -40 | 1.32 | card | 1.16761 | 0.9862 | 0.9862 | yes |
| runs/run066 | ss | low | 85 | 1.08 | sim | 1.00000 | 1.2364 | 1.2364 | yes |
| runs/run067 | ss | low | 85 | 1.08 | card | 0.87457 | 1.3065 | 1.3065 | yes |
| runs/run068 | ss | low | 85 | 1.2 | sim | 1.00000 | 1.2391 | 1.2391 | yes |
| runs/run069 | ss | low | 85 | 1.2 | card | 0.87457 | 1.3095 | 1.3095 | yes |
| runs/run070 | ss | low | 85 | 1.32 | sim | 1.00000 | 1.2412 | 1.2412 | yes |
| runs/run071 | ss | low | 85 | 1.32 | card | 0.87457 | 1.3119 | 1.3119 | yes |
| runs/run072 | ff | nom | -40 | 1.08 | sim | 1.00000 | 0.8688 | 0.8688 | yes |
| runs/run073 | ff | nom | -40 | 1.08 | card | 1.17776 | 0.8036 | 0.8036 | yes |
| runs/run074 | ff | nom | -40 | 1.2 | sim | 1.00000 | 0.8710 | 0.8710 | yes |
| runs/run075 | ff | nom | -40 | 1.2 | card | 1.17776 | 0.8056 | 0.8056 | yes |
| runs/run076 | ff | nom | -40 | 1.32 | sim | 1.00000 | 0.8729 | 0.8729 | yes |
| runs/run077 | ff | nom | -40 | 1.32 | card | 1.17776 | 0.8074 | 0.8074 | yes |
| runs/run078 | ff | nom | 85 | 1.08 | sim | 1.00000 | 1.0083 | 1.0083 | yes |
| runs/run079 | ff | nom | 85 | 1.08 | card | 0.86579 | 1.0674 | 1.0674 | yes |
| runs/run080 | ff | nom | 85 | 1.2 | sim | 1.00000 | 1.0099 | 1.0099 | yes |
| runs/run081 | ff | nom | 85 | 1.2 | card | 0.86579 | 1.0691 | 1.0691 | yes |
| runs/run082 | ff | nom | 85 | 1.32 | sim | 1.00000 | 1.0112 | 1.0112 | yes |
| runs/run083 | ff | nom | 85 | 1.32 | card | 0.86579 | 1.0706 | 1.0706 | yes |
| runs/run084 | ff | high | -40 | 1.08 | sim | 1.00000 | 0.7659 | 0.7659 | yes |
| runs/run085 | ff | high | -40 | 1.08 | card | 1.18792 | 0.7042 | 0.7042 | yes |
| runs/run086 | ff | high | -40 | 1.2 | sim | 1.00000 | 0.7677 | 0.7677 | yes |
| runs/run087 | ff | high | -40 | 1.2 | card | 1.18792 | 0.7059 | 0.7059 | yes |
| runs/run088 | ff | high | -40 | 1.32 | sim | 1.00000 | 0.7694 | 0.7694 | yes |
| runs/run089 | ff | high | -40 | 1.32 | card | 1.18792 | 0.7074 | 0.7074 | yes |
| runs/run090 | ff | high | 85 | 1.08 | sim | 1.00000 | 0.8897 | 0.8897 | yes |
| runs/run091 | ff | high | 85 | 1.08 | card | 0.85700 | 0.9466 | 0.9466 | yes |
| runs/run092 | ff | high | 85 | 1.2 | sim | 1.00000 | 0.8910 | 0.8910 | yes |
| runs/run093 | ff | high | 85 | 1.2 | card | 0.85700 | 0.9480 | 0.9480 | yes |
| runs/run094 | ff | high | 85 | 1.32 | sim | 1.00000 | 0.8921 | 0.8921 | yes |
| runs/run095 | ff | high | 85 | 1.32 | card | 0.85700 | 0.9493 | 0.9493 | yes |
| runs/run096 | ff | low | -40 | 1.08 | sim | 1.00000 | 1.0025 | 1.0025 | yes |
| runs/run097 | ff | low | -40 | 1.08 | card | 1.16761 | 0.9331 | 0.9331 | yes |
| runs/run098 | ff | low | -40 | 1.2 | sim | 1.00000 | 1.0052 | 1.0052 | yes |
| runs/run099 | ff | low | -40 | 1.2 | card | 1.16761 | 0.9355 | 0.9355 | yes |
| runs/run100 | ff | low | -40 | 1.32 | sim | 1.00000 | 1.0075 | 1.0075 | yes |
| runs/run101 | ff | low | -40 | 1.32 | card | 1.16761 | 0.9376 | 0.9376 | yes |
| runs/run102 | ff | low | 85 | 1.08 | sim | 1.00000 | 1.1626 | 1.1626 | yes |
| runs/run103 | ff | low | 85 | 1.08 | card | 0.87457 | 1.2244 | 1.2244 | yes |
| runs/run104 | ff | low | 85 | 1.2 | sim | 1.00000 | 1.1646 | 1.1646 | yes |
| runs/run105 | ff | low | 85 | 1.2 | card | 0.87457 | 1.2265 | 1.2265 | yes |
| runs/run106 | ff | low | 85 | 1.32 | sim | 1.00000 | 1.1662 | 1.1662 | yes |
| runs/run107 | ff | low | 85 | 1.32 | card | 0.87457 | 1.2283 | 1.2283 | yes |
| runs/run108 | sf | nom | -40 | 1.08 | sim | 1.00000 | 0.8901 | 0.8901 | yes |
| runs/run109 | sf | nom | -40 | 1.08 | card | 1.17776 | 0.8217 | 0.8217 | yes |
| runs/run110 | sf | nom | -40 | 1.2 | sim | 1.00000 | 0.8930 | 0.8930 | yes |
| runs/run111 | sf | nom | -40 | 1.2 | card | 1.17776 | 0.8242 | 0.8242 | yes |
| runs/run112 | sf | nom | -40 | 1.32 | sim | 1.00000 | 0.8952 | 0.8952 | yes |
| runs/run113 | sf | nom | -40 | 1.32 | card | 1.17776 | 0.8263 | 0.8263 | yes |
| runs/run114 | sf | nom | 85 | 1.08 | sim | 1.00000 | 1.0371 | 1.0371 | yes |
| runs/run115 | sf | nom | 85 | 1.08 | card | 0.86579 | 1.0999 | 1.0999 | yes |
| runs/run116 | sf | nom | 85 | 1.2 | sim | 1.00000 | 1.0388 | 1.0388 | yes |
| runs/run117 | sf | nom | 85 | 1.2 | card | 0.86579 | 1.1018 | 1.1018 | yes |
| runs/run118 | sf | nom | 85 | 1.32 | sim | 1.00000 | 1.0403 | 1.0403 | yes |
| runs/run119 | sf | nom | 85 | 1.32 | card | 0.86579 | 1.1035 | 1.1035 | yes |
| runs/run120 | sf | high | -40 | 1.08 | sim | 1.00000 | 0.7842 | 0.7842 | yes |
| runs/run121 | sf | high | -40 | 1.08 | card | 1.18792 | 0.7196 | 0.7196 | yes |
| runs/run122 | sf | high | -40 | 1.2 | sim | 1.00000 | 0.7866 | 0.7866 | yes |
| runs/run123 | sf | high | -40 | 1.2 | card | 1.18792 | 0.7217 | 0.7217 | yes |
| runs/run124 | sf | high | -40 | 1.32 | sim | 1.00000 | 0.7885 | 0.7885 | yes |
| runs/run125 | sf | high | -40 | 1.32 | card | 1.18792 | 0.7234 | 0.7234 | yes |
| runs/run126 | sf | high | 85 | 1.08 | sim | 1.00000 | 0.9143 | 0.9143 | yes |
| runs/run127 | sf | high | 85 | 1.08 | card | 0.85700 | 0.9747 | 0.9747 | yes |
| runs/run128 | sf | high | 85 | 1.2 | sim | 1.00000 | 0.9157 | 0.9157 | yes |
| runs/run129 | sf | high | 85 | 1.2 | card | 0.85700 | 0.9763 | 0.9763 | yes |
| runs/run130 | sf | high | 85 | 1.32 | sim | 1.00000 | 0.9170 | 0.9170 | yes |
| runs/run131 | sf | high | 85 | 1.32 | card | 0.85700 | 0.9777 | 0.9777 | yes |
| runs/run132 | sf | low | -40 | 1.08 | sim | 1.00000 | 1.0279 | 1.0279 | yes |
| runs/run133 | sf | low | -40 | 1.08 | card | 1.16761 | 0.9549 | 0.9549 | yes |
| runs/run134 | sf | low | -40 | 1.2 | sim | 1.00000 | 1.0314 | 1.0314 | yes |
| runs/run135 | sf | low | -40 | 1.2 | card | 1.16761 | 0.9581 | 0.9581 | yes |
| runs/run136 | sf | low | -40 | 1.32 | sim | 1.00000 | 1.0342 | 1.0342 | yes |
| runs/run137 | sf | low | -40 | 1.32 | card | 1.16761 | 0.9605 | 0.9605 | yes |
| runs/run138 | sf | low | 85 | 1.08 | sim | 1.00000 | 1.1971 | 1.1971 | yes |
| runs/run139 | sf | low | 85 | 1.08 | card | 0.87457 | 1.2629 | 1.2629 | yes |
| runs/run140 | sf | low | 85 | 1.2 | sim | 1.00000 | 1.1993 | 1.1993 | yes |
| runs/run141 | sf | low | 85 | 1.2 | card | 0.87457 | 1.2653 | 1.2653 | yes |
| runs/run142 | sf | low | 85 | 1.32 | sim | 1.00000 | 1.2011 | 1.2011 | yes |
| runs/run143 | sf | low | 85 | 1.32 | card | 0.87457 | 1.2673 | 1.2673 | yes |
| runs/run144 | fs | nom | -40 | 1.08 | sim | 1.00000 | 0.8945 | 0.8945 | yes |
| runs/run145 | fs | nom | -40 | 1.08 | card | 1.17776 | 0.8257 | 0.8257 | yes |
| runs/run146 | fs | nom | -40 | 1.2 | sim | 1.00000 | 0.8971 | 0.8971 | yes |
| runs/run147 | fs | nom | -40 | 1.2 | card | 1.17776 | 0.8280 | 0.8280 | yes |
| runs/run148 | fs | nom | -40 | 1.32 | sim | 1.00000 | 0.8994 | 0.8994 | yes |
| runs/run149 | fs | nom | -40 | 1.32 | card | 1.17776 | 0.8301 | 0.8301 | yes |
| runs/run150 | fs | nom | 85 | 1.08 | sim | 1.00000 | 1.0444 | 1.0444 | yes |
| runs/run151 | fs | nom | 85 | 1.08 | card | 0.86579 | 1.1076 | 1.1076 | yes |
| runs/run152 | fs | nom | 85 | 1.2 | sim | 1.00000 | 1.0463 | 1.0463 | yes |
| runs/run153 | fs | nom | 85 | 1.2 | card | 0.86579 | 1.1097 | 1.1097 | yes |
| runs/run154 | fs | nom | 85 | 1.32 | sim | 1.00000 | 1.0479 | 1.0479 | yes |
| runs/run155 | fs | nom | 85 | 1.32 | card | 0.86579 | 1.1115 | 1.1115 | yes |
| runs/run156 | fs | high | -40 | 1.08 | sim | 1.00000 | 0.7880 | 0.7880 | yes |
| runs/run157 | fs | high | -40 | 1.08 | card | 1.18792 | 0.7230 | 0.7230 | yes |
| runs/run158 | fs | high | -40 | 1.2 | sim | 1.00000 | 0.7902 | 0.7902 | yes |
| runs/run159 | fs | high | -40 | 1.2 | card | 1.18792 | 0.7250 | 0.7250 | yes |
| runs/run160 | fs | high | -40 | 1.32 | sim | 1.00000 | 0.7921 | 0.7921 | yes |
| runs/run161 | fs | high | -40 | 1.32 | card | 1.18792 | 0.7267 | 0.7267 | yes |
| runs/run162 | fs | high | 85 | 1.08 | sim | 1.00000 | 0.9208 | 0.9208 | yes |
| runs/run163 | fs | high | 85 | 1.08 | card | 0.85700 | 0.9816 | 0.9816 | yes |
| runs/run164 | fs | high | 85 | 1.2 | sim | 1.00000 | 0.9223 | 0.9223 | yes |
| runs/run165 | fs | high | 85 | 1.2 | card | 0.85700 | 0.9833 | 0.9833 | yes |
| runs/run166 | fs | high | 85 | 1.32 | sim | 1.00000 | 0.9237 | 0.9237 | yes |
| runs/run167 | fs | high | 85 | 1.32 | card | 0.85700 | 0.9847 | 0.9847 | yes |
| runs/run168 | fs | low | -40 | 1.08 | sim | 1.00000 | 1.0330 | 1.0330 | yes |
| runs/run169 | fs | low | -40 | 1.08 | card | 1.16761 | 0.9596 | 0.9596 | yes |
| runs/run170 | fs | low | -40 | 1.2 | sim | 1.00000 | 1.0363 | 1.0363 | yes |
| runs/run171 | fs | low | -40 | 1.2 | card | 1.16761 | 0.9625 | 0.9625 | yes |
| runs/run172 | fs | low | -40 | 1.32 | sim | 1.00000 | 1.0390 | 1.0390 | yes |
| runs/run173 | fs | low | -40 | 1.32 | card | 1.16761 | 0.9650 | 0.9650 | yes |
| runs/run174 | fs | low | 85 | 1.08 | sim | 1.00000 | 1.2054 | 1.2054 | yes |
| runs/run175 | fs | low | 85 | 1.08 | card | 0.87457 | 1.2716 | 1.2716 | yes |
| runs/run176 | fs | low | 85 | 1.2 | sim | 1.00000 | 1.2079 | 1.2079 | yes |
| runs/run177 | fs | low | 85 | 1.2 | card | 0.87457 | 1.2744 | 1.2744 | yes |
| runs/run178 | fs | low | 85 | 1.32 | sim | 1.00000 | 1.2099 | 1.2099 | yes |
| runs/run179 | fs | low | 85 | 1.32 | card | 0.87457 | 1.2766 | 1.2766 | yes |
