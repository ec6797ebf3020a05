* a stand-in tree whose core puts a few drains and sources on its lines, hand-written
.subckt bias_core VDD VSS IREF NCAS
Rng VDD ng 400k
Xn1 ng ng VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.81 l=1 ad=1.99985 as=3.5673 pd=11.55 ps=22.94
Xp1 ng PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.2 as=5.2 pd=22.6 ps=22.6
Xp2 PG PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.65 as=1.65 pd=10.66 ps=10.66
Rpg PG VSS 400k
Xn2 VDD ng IREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.32 as=1.32 pd=8.66 ps=8.66
Riref IREF VSS 1meg
Rncas VDD NCAS 1meg
Xn3 NCAS NCAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.66 as=0.66 pd=4.66 ps=4.66
.ends bias_core
.subckt mirror_array IREF NCAS OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUT8 VSS
R1 OUT1 VSS 1meg
R2 OUT2 VSS 1meg
R3 OUT3 VSS 1meg
R4 OUT4 VSS 1meg
R5 OUT5 VSS 1meg
R6 OUT6 VSS 1meg
R7 OUT7 VSS 1meg
R8 OUT8 VSS 1meg
.ends mirror_array
.subckt bias_tree VDD VSS OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUT8
Xcore VDD VSS IREF NCAS bias_core
Xarray IREF NCAS OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUT8 VSS mirror_array
.ends bias_tree
