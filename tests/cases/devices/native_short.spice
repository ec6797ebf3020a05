* the shortest and narrowest native nfet, 0.42 um by 0.5 um, hand-written
.subckt native_short D G S VSS
XM1 D G S VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5
.ends
