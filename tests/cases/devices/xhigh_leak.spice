* the leaker's chain, four res_xhigh_po segments between two dummies, hand-written
.subckt xhigh_leak ls VSS
XD1 VSS VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=33.92
XR1 ls rl1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=33.92
XR2 rl1 rl2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=33.92
XR3 rl2 rl3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=33.92
XR4 rl3 VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=33.92
XD2 VSS VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=33.92
.ends
