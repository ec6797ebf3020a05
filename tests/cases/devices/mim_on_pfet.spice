* pfet_01v8_lvt MOS capacitor of 10 um by 10 um with one MIM unit of 10 um by 10 um in its channel, hand-written
.subckt mim_on_pfet G VDD
XM1 VDD G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=10
XC1 G VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
