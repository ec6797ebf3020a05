* two by two MIM units of 10 um by 10 um on one bottom plate, hand-written
.subckt mim_quad top bottom
XC1 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC2 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC3 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC4 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
