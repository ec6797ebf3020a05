* one MIM unit of 10 um by 10 um, hand-written
.subckt mim_single top bottom
XC1 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
