* a cascode bias resistor, one res_xhigh_po segment between two dummies, hand-written
.subckt xhigh_bias b1x b1t VSS
XD1 VSS VSS VSS sky130_fd_pr__res_xhigh_po w=0.69 l=16.28
XR1 b1x b1t VSS sky130_fd_pr__res_xhigh_po w=0.69 l=16.28
XD2 VSS VSS VSS sky130_fd_pr__res_xhigh_po w=0.69 l=16.28
.ends
