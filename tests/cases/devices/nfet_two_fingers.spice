* two fingers of 1 um by 0.5 um, hand-written
.subckt nfet_two_fingers D G S VSS
XM1 D G S VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
XM2 D G S VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
.ends
