* output 7 crosses 0.9 uA at 21 us and falls back to 0.5 uA by 35 us
.subckt bias_tree VDD VSS OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUT8
I1 OUT1 VSS dc 1u pwl(0 0 12u 0 22u 1u)
I2 OUT2 VSS dc 1u pwl(0 0 12u 0 22u 1u)
I3 OUT3 VSS dc 1u pwl(0 0 12u 0 22u 1u)
I4 OUT4 VSS dc 1u pwl(0 0 12u 0 22u 1u)
I5 OUT5 VSS dc 1u pwl(0 0 12u 0 22u 1u)
I6 OUT6 VSS dc 1u pwl(0 0 12u 0 22u 1u)
I7 OUT7 VSS dc 1u pwl(0 0 12u 0 22u 1u 25u 1u 35u 0.5u)
I8 OUT8 VSS dc 1u pwl(0 0 12u 0 22u 1u)
.ends bias_tree
