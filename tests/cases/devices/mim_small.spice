* one MIM unit of 4 um by 6 um, hand-written
.subckt mim_small top bottom
XC1 top bottom sky130_fd_pr__cap_mim_m3_1 w=4 l=6
.ends
