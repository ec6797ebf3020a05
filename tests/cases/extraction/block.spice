* a hand-written flat block: OUT1 with one coupling to each kind of net, 8.0625 fF to
* VSS-referenced nets and 12.5 fF to VDD-referenced ones; OUT2 with 7.9375 fF to
* VSS-referenced nets (iref on two lines) and 6.5 fF to VDD-referenced ones
.subckt bias_tree VDD VSS OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUT8
X0 xcore_pg xcore_pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1
X1 xcore_ng xcore_ng VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1
Cw0 OUT1 VDD 10e-15
Cw1 OUT1 OUT2 0.5f
Cw2 xcore_pg OUT1 2e-15
Cw3 OUT1 VSS 1.5e-15
Cw4 OUT1 iref 3e-15
Cw5 ncas OUT1 3.25e-15
Cw6 OUT1 xcore_ng 0.125e-15
Cw7 OUT1 net_12_5_30_2 0.125e-15
Cw8 OUT1 xarray_m1_1
+ 0.0625e-15
Cw9 OUT2 ncas 3.5e-15
Cw10 OUT2 iref 3e-15
Cw11 OUT2 iref 0.4375e-15
Cw12 OUT2 VSS 1e-15
Cw13 OUT2 VDD 6e-15
Cw14 xcore_pg iref 7e-15
Cw15 xcore_ng VSS 2e-15
.ends bias_tree
