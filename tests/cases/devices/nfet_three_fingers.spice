* three fingers of 1.5 um by 2 um, hand-written
.subckt nfet_three_fingers D G S VSS
XM1 D G S VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=2
XM2 D G S VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=2
XM3 D G S VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=2
.ends
