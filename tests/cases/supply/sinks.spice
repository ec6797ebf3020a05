* every output sinks a dc current into its own capacitance to VSS; output 4 has the largest ratio, 30 fF to 1.25 uA
.subckt bias_tree VDD VSS OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUT8
I1 OUT1 VSS 1u
C1 OUT1 VSS 10f
I2 OUT2 VSS 1u
C2 OUT2 VSS 12f
I3 OUT3 VSS 1u
C3 OUT3 VSS 14f
I4 OUT4 VSS 1.25u
C4 OUT4 VSS 30f
I5 OUT5 VSS 1u
C5 OUT5 VSS 11f
I6 OUT6 VSS 0.8u
C6 OUT6 VSS 13f
I7 OUT7 VSS 1u
C7 OUT7 VSS 15f
I8 OUT8 VSS 1.2u
C8 OUT8 VSS 9f
.ends bias_tree
