# bias_tree at the process and resistor crossings

Made by `aqueduct crossings --out build/crossings` at commit 02c3fde with ngspice-45 on 2026-12-25 15:28 UTC, 92 runs of the headroom bench. The run column names each run's folder under this one.

Every run is as simulated, with no resistor TC applied by hand. Every output is inside 0.6 to 1.6 uA at every point: yes.

## Extremes

| figure | value | point | run |
|---|---|---|---|
| least current, out1 | 0.7659 uA | ff high -40 C 1.08 V | runs/run020 |
| greatest current, out1 | 1.2412 uA | ss low 85 C 1.32 V | runs/run064 |
| least margin, margin_m4c_v | 0.0501 V | fs high 85 C 1.32 V | runs/run046 |

## Points

| run | process | res | T C | vdd V | least uA | greatest uA | iq uA | least margin V | margin | inside |
|---|---|---|---|---|---|---|---|---|---|---|
| runs/run000 | ss | nom | -40 | 1.08 | 0.9146 | 0.9146 | 6.301 | 0.0663 | margin_copy_v | yes |
| runs/run001 | ff | nom | 85 | 1.08 | 1.0083 | 1.0083 | 7.804 | 0.0723 | margin_m4_v | yes |
| runs/run002 | tt | high | -40 | 1.08 | 0.7861 | 0.7861 | 5.582 | 0.0697 | margin_copy_v | yes |
| runs/run003 | tt | high | -40 | 1.2 | 0.7882 | 0.7882 | 5.607 | 0.0726 | margin_copy_v | yes |
| runs/run004 | tt | high | -40 | 1.32 | 0.7900 | 0.7900 | 5.627 | 0.0744 | margin_m4_v | yes |
| runs/run005 | tt | high | 27 | 1.08 | 0.8553 | 0.8553 | 6.293 | 0.0729 | margin_copy_v | yes |
| runs/run006 | tt | high | 27 | 1.2 | 0.8570 | 0.8570 | 6.319 | 0.0744 | margin_m4_v | yes |
| runs/run007 | tt | high | 27 | 1.32 | 0.8585 | 0.8585 | 6.340 | 0.0745 | margin_m4_v | yes |
| runs/run008 | tt | high | 85 | 1.08 | 0.9163 | 0.9163 | 6.899 | 0.0751 | margin_m4_v | yes |
| runs/run009 | tt | high | 85 | 1.2 | 0.9178 | 0.9178 | 6.931 | 0.0753 | margin_m4_v | yes |
| runs/run010 | tt | high | 85 | 1.32 | 0.9190 | 0.9190 | 6.952 | 0.0754 | margin_m4_v | yes |
| runs/run011 | ss | high | -40 | 1.08 | 0.8053 | 0.8053 | 5.544 | 0.0685 | margin_copy_v | yes |
| runs/run012 | ss | high | -40 | 1.2 | 0.8078 | 0.8078 | 5.568 | 0.0714 | margin_copy_v | yes |
| runs/run013 | ss | high | -40 | 1.32 | 0.8099 | 0.8099 | 5.588 | 0.0740 | margin_copy_v | yes |
| runs/run014 | ss | high | 27 | 1.08 | 0.8786 | 0.8786 | 6.279 | 0.0712 | margin_copy_v | yes |
| runs/run015 | ss | high | 27 | 1.2 | 0.8806 | 0.8806 | 6.305 | 0.0738 | margin_copy_v | yes |
| runs/run016 | ss | high | 27 | 1.32 | 0.8822 | 0.8822 | 6.325 | 0.0749 | margin_m4_v | yes |
| runs/run017 | ss | high | 85 | 1.08 | 0.9424 | 0.9424 | 6.901 | 0.0740 | margin_copy_v | yes |
| runs/run018 | ss | high | 85 | 1.2 | 0.9441 | 0.9441 | 6.932 | 0.0755 | margin_m4_v | yes |
| runs/run019 | ss | high | 85 | 1.32 | 0.9456 | 0.9456 | 6.953 | 0.0757 | margin_m4_v | yes |
| runs/run020 | ff | high | -40 | 1.08 | 0.7659 | 0.7659 | 5.616 | 0.0714 | margin_copy_v | yes |
| runs/run021 | ff | high | -40 | 1.2 | 0.7677 | 0.7677 | 5.641 | 0.0736 | margin_m4_v | yes |
| runs/run022 | ff | high | -40 | 1.32 | 0.7694 | 0.7694 | 5.662 | 0.0738 | margin_m4_v | yes |
| runs/run023 | ff | high | 27 | 1.08 | 0.8311 | 0.8311 | 6.298 | 0.0743 | margin_m4_v | yes |
| runs/run024 | ff | high | 27 | 1.2 | 0.8326 | 0.8326 | 6.325 | 0.0745 | margin_m4_v | yes |
| runs/run025 | ff | high | 27 | 1.32 | 0.8339 | 0.8339 | 6.346 | 0.0747 | margin_m4_v | yes |
| runs/run026 | ff | high | 85 | 1.08 | 0.8897 | 0.8897 | 6.890 | 0.0751 | margin_m4_v | yes |
| runs/run027 | ff | high | 85 | 1.2 | 0.8910 | 0.8910 | 6.924 | 0.0753 | margin_m4_v | yes |
| runs/run028 | ff | high | 85 | 1.32 | 0.8921 | 0.8921 | 6.946 | 0.0754 | margin_m4_v | yes |
| runs/run029 | sf | high | -40 | 1.08 | 0.7842 | 0.7842 | 5.442 | 0.0740 | margin_copy_v | yes |
| runs/run030 | sf | high | -40 | 1.2 | 0.7866 | 0.7866 | 5.466 | 0.0768 | margin_copy_v | yes |
| runs/run031 | sf | high | -40 | 1.32 | 0.7885 | 0.7885 | 5.488 | 0.0794 | margin_copy_v | yes |
| runs/run032 | sf | high | 27 | 1.08 | 0.8536 | 0.8536 | 6.159 | 0.0773 | margin_copy_v | yes |
| runs/run033 | sf | high | 27 | 1.2 | 0.8554 | 0.8554 | 6.184 | 0.0798 | margin_copy_v | yes |
| runs/run034 | sf | high | 27 | 1.32 | 0.8569 | 0.8569 | 6.205 | 0.0808 | margin_m4_v | yes |
| runs/run035 | sf | high | 85 | 1.08 | 0.9143 | 0.9143 | 6.766 | 0.0811 | margin_copy_v | yes |
| runs/run036 | sf | high | 85 | 1.2 | 0.9157 | 0.9157 | 6.791 | 0.0824 | margin_m4_v | yes |
| runs/run037 | sf | high | 85 | 1.32 | 0.9170 | 0.9170 | 6.812 | 0.0825 | margin_m4_v | yes |
| runs/run038 | fs | high | -40 | 1.08 | 0.7880 | 0.7880 | 5.730 | 0.0638 | margin_copy_v | yes |
| runs/run039 | fs | high | -40 | 1.2 | 0.7902 | 0.7902 | 5.763 | 0.0661 | margin_m4_v | yes |
| runs/run040 | fs | high | -40 | 1.32 | 0.7921 | 0.7921 | 5.784 | 0.0663 | margin_m4_v | yes |
| runs/run041 | fs | high | 27 | 1.08 | 0.8575 | 0.8575 | 6.415 | 0.0661 | margin_m4_v | yes |
| runs/run042 | fs | high | 27 | 1.2 | 0.8593 | 0.8593 | 6.461 | 0.0663 | margin_m4_v | yes |
| runs/run043 | fs | high | 27 | 1.32 | 0.8609 | 0.8609 | 6.484 | 0.0665 | margin_m4_v | yes |
| runs/run044 | fs | high | 85 | 1.08 | 0.9208 | 0.9208 | 7.025 | 0.0504 | margin_m4c_v | yes |
| runs/run045 | fs | high | 85 | 1.2 | 0.9223 | 0.9223 | 7.094 | 0.0502 | margin_m4c_v | yes |
| runs/run046 | fs | high | 85 | 1.32 | 0.9237 | 0.9237 | 7.119 | 0.0501 | margin_m4c_v | yes |
| runs/run047 | tt | low | -40 | 1.08 | 1.0305 | 1.0305 | 7.320 | 0.0644 | margin_copy_v | yes |
| runs/run048 | tt | low | -40 | 1.2 | 1.0336 | 1.0336 | 7.355 | 0.0674 | margin_copy_v | yes |
| runs/run049 | tt | low | -40 | 1.32 | 1.0362 | 1.0362 | 7.384 | 0.0700 | margin_m4_v | yes |
| runs/run050 | tt | low | 27 | 1.08 | 1.1239 | 1.1239 | 8.268 | 0.0669 | margin_copy_v | yes |
| runs/run051 | tt | low | 27 | 1.2 | 1.1264 | 1.1264 | 8.309 | 0.0695 | margin_m4_v | yes |
| runs/run052 | tt | low | 27 | 1.32 | 1.1285 | 1.1285 | 8.339 | 0.0697 | margin_m4_v | yes |
| runs/run053 | tt | low | 85 | 1.08 | 1.1998 | 1.1998 | 9.026 | 0.0688 | margin_copy_v | yes |
| runs/run054 | tt | low | 85 | 1.2 | 1.2021 | 1.2021 | 9.083 | 0.0692 | margin_m4_v | yes |
| runs/run055 | tt | low | 85 | 1.32 | 1.2040 | 1.2040 | 9.114 | 0.0694 | margin_m4_v | yes |
| runs/run056 | ss | low | -40 | 1.08 | 1.0571 | 1.0571 | 7.288 | 0.0609 | margin_unit_v | yes |
| runs/run057 | ss | low | -40 | 1.2 | 1.0608 | 1.0608 | 7.322 | 0.0651 | margin_unit_v | yes |
| runs/run058 | ss | low | -40 | 1.32 | 1.0638 | 1.0638 | 7.349 | 0.0679 | margin_unit_v | yes |
| runs/run059 | ss | low | 27 | 1.08 | 1.1565 | 1.1565 | 8.271 | 0.0655 | margin_copy_v | yes |
| runs/run060 | ss | low | 27 | 1.2 | 1.1595 | 1.1595 | 8.312 | 0.0683 | margin_copy_v | yes |
| runs/run061 | ss | low | 27 | 1.32 | 1.1619 | 1.1619 | 8.340 | 0.0704 | margin_m4_v | yes |
| runs/run062 | ss | low | 85 | 1.08 | 1.2364 | 1.2364 | 9.053 | 0.0668 | margin_copy_v | yes |
| runs/run063 | ss | low | 85 | 1.2 | 1.2391 | 1.2391 | 9.110 | 0.0697 | margin_copy_v | yes |
| runs/run064 | ss | low | 85 | 1.32 | 1.2412 | 1.2412 | 9.140 | 0.0699 | margin_m4_v | yes |
| runs/run065 | ff | low | -40 | 1.08 | 1.0025 | 1.0025 | 7.347 | 0.0657 | margin_copy_v | yes |
| runs/run066 | ff | low | -40 | 1.2 | 1.0052 | 1.0052 | 7.383 | 0.0687 | margin_copy_v | yes |
| runs/run067 | ff | low | -40 | 1.32 | 1.0075 | 1.0075 | 7.412 | 0.0690 | margin_m4_v | yes |
| runs/run068 | ff | low | 27 | 1.08 | 1.0901 | 1.0901 | 8.253 | 0.0691 | margin_copy_v | yes |
| runs/run069 | ff | low | 27 | 1.2 | 1.0923 | 1.0923 | 8.296 | 0.0693 | margin_m4_v | yes |
| runs/run070 | ff | low | 27 | 1.32 | 1.0942 | 1.0942 | 8.325 | 0.0695 | margin_m4_v | yes |
| runs/run071 | ff | low | 85 | 1.08 | 1.1626 | 1.1626 | 8.988 | 0.0690 | margin_m4_v | yes |
| runs/run072 | ff | low | 85 | 1.2 | 1.1646 | 1.1646 | 9.049 | 0.0692 | margin_m4_v | yes |
| runs/run073 | ff | low | 85 | 1.32 | 1.1662 | 1.1662 | 9.080 | 0.0693 | margin_m4_v | yes |
| runs/run074 | sf | low | -40 | 1.08 | 1.0279 | 1.0279 | 7.144 | 0.0537 | margin_cascode_v | yes |
| runs/run075 | sf | low | -40 | 1.2 | 1.0314 | 1.0314 | 7.178 | 0.0705 | margin_unit_v | yes |
| runs/run076 | sf | low | -40 | 1.32 | 1.0342 | 1.0342 | 7.208 | 0.0734 | margin_unit_v | yes |
| runs/run077 | sf | low | 27 | 1.08 | 1.1216 | 1.1216 | 8.106 | 0.0725 | margin_copy_v | yes |
| runs/run078 | sf | low | 27 | 1.2 | 1.1242 | 1.1242 | 8.140 | 0.0752 | margin_copy_v | yes |
| runs/run079 | sf | low | 27 | 1.32 | 1.1263 | 1.1263 | 8.169 | 0.0771 | margin_m4_v | yes |
| runs/run080 | sf | low | 85 | 1.08 | 1.1971 | 1.1971 | 8.874 | 0.0750 | margin_copy_v | yes |
| runs/run081 | sf | low | 85 | 1.2 | 1.1993 | 1.1993 | 8.910 | 0.0774 | margin_m4_v | yes |
| runs/run082 | sf | low | 85 | 1.32 | 1.2011 | 1.2011 | 8.939 | 0.0775 | margin_m4_v | yes |
| runs/run083 | fs | low | -40 | 1.08 | 1.0330 | 1.0330 | 7.495 | 0.0570 | margin_copy_v | yes |
| runs/run084 | fs | low | -40 | 1.2 | 1.0363 | 1.0363 | 7.550 | 0.0601 | margin_copy_v | yes |
| runs/run085 | fs | low | -40 | 1.32 | 1.0390 | 1.0390 | 7.581 | 0.0605 | margin_m4_v | yes |
| runs/run086 | fs | low | 27 | 1.08 | 1.1268 | 1.1268 | 8.397 | 0.0598 | margin_copy_v | yes |
| runs/run087 | fs | low | 27 | 1.2 | 1.1296 | 1.1296 | 8.483 | 0.0601 | margin_m4_v | yes |
| runs/run088 | fs | low | 27 | 1.32 | 1.1319 | 1.1319 | 8.517 | 0.0603 | margin_m4_v | yes |
| runs/run089 | fs | low | 85 | 1.08 | 1.2054 | 1.2054 | 9.147 | 0.0580 | margin_m4_v | yes |
| runs/run090 | fs | low | 85 | 1.2 | 1.2079 | 1.2079 | 9.273 | 0.0582 | margin_m4_v | yes |
| runs/run091 | fs | low | 85 | 1.32 | 1.2099 | 1.2099 | 9.315 | 0.0584 | margin_m4_v | yes |
