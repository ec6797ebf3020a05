* output k sinks the current of 1 V across its own 1 Mohm resistor, whose positive tc1 makes every output fall with temperature; output 4 has the largest tc1 in size
.subckt bias_tree VDD VSS OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUT8
Vref ref VSS 1
R1 ref s1 1meg tc1=1m
Vs1 s1 VSS 0
F1 OUT1 VSS Vs1 1
R2 ref s2 1meg tc1=1.5m
Vs2 s2 VSS 0
F2 OUT2 VSS Vs2 1
R3 ref s3 1meg tc1=2m
Vs3 s3 VSS 0
F3 OUT3 VSS Vs3 1
R4 ref s4 1meg tc1=3m
Vs4 s4 VSS 0
F4 OUT4 VSS Vs4 1
R5 ref s5 1meg tc1=0.5m
Vs5 s5 VSS 0
F5 OUT5 VSS Vs5 1
R6 ref s6 1meg tc1=2.5m
Vs6 s6 VSS 0
F6 OUT6 VSS Vs6 1
R7 ref s7 1meg tc1=1m
Vs7 s7 VSS 0
F7 OUT7 VSS Vs7 1
R8 ref s8 1meg tc1=2m
Vs8 s8 VSS 0
F8 OUT8 VSS Vs8 1
.ends bias_tree
