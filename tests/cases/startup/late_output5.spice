* outputs 1 to 8 ramp from 12 us; output 5 reaches 1 uA at 27 us, so it crosses 0.9 uA last, at 25.5 us
.subckt bias_tree VDD VSS OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUT8
I1 OUT1 VSS dc 1u pwl(0 0 12u 0 22u 1u)
I2 OUT2 VSS dc 1u pwl(0 0 12u 0 22u 1u)
I3 OUT3 VSS dc 1u pwl(0 0 12u 0 22u 1u)
I4 OUT4 VSS dc 1u pwl(0 0 12u 0 22u 1u)
I5 OUT5 VSS dc 1u pwl(0 0 12u 0 27u 1u)
I6 OUT6 VSS dc 1u pwl(0 0 12u 0 22u 1u)
I7 OUT7 VSS dc 1u pwl(0 0 12u 0 22u 1u)
I8 OUT8 VSS dc 1u pwl(0 0 12u 0 22u 1u)
.ends bias_tree
