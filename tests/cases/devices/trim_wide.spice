* three res_generic_nd pieces of 1 um by 30 um in series, hand-written
.subckt trim_wide TOP BOTTOM VSS
XR1 TOP n1 VSS sky130_fd_pr__res_generic_nd w=1 l=30
XR2 n1 n2 VSS sky130_fd_pr__res_generic_nd w=1 l=30
XR3 n2 BOTTOM VSS sky130_fd_pr__res_generic_nd w=1 l=30
.ends
