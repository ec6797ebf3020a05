* segments: written for the tests in the form that Magic's extraction takes
.subckt segments A B VSS
X0 A mid VSS sky130_fd_pr__res_xhigh_po_0p69 l=12.91
X1 mid B VSS sky130_fd_pr__res_generic_nd w=1 l=32.465
Cw0 A B 4.2e-17
.ends segments
