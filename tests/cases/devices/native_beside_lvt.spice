* the leaker beside two fingers of nfet_01v8_lvt, 1 um by 0.5 um, in one ring, hand-written
.subckt native_beside_lvt ND NS LD LG LS VSS
XN ND VSS NS VSS sky130_fd_pr__nfet_03v3_nvt w=4.2 l=0.9
XL1 LD LG LS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
XL2 LD LG LS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
.ends
