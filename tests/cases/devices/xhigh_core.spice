* the core's resistor, one res_xhigh_po segment between two dummies, hand-written
.subckt xhigh_core s2 r1 VSS
XD1 VSS VSS VSS sky130_fd_pr__res_xhigh_po w=1.41 l=13.8
XR1 s2 r1 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=13.8
XD2 VSS VSS VSS sky130_fd_pr__res_xhigh_po w=1.41 l=13.8
.ends
