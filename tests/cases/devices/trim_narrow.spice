* five res_generic_nd pieces of 0.42 um by 20 um in series, hand-written
.subckt trim_narrow TOP BOTTOM VSS
XR1 TOP n1 VSS sky130_fd_pr__res_generic_nd w=0.42 l=20
XR2 n1 n2 VSS sky130_fd_pr__res_generic_nd w=0.42 l=20
XR3 n2 n3 VSS sky130_fd_pr__res_generic_nd w=0.42 l=20
XR4 n3 n4 VSS sky130_fd_pr__res_generic_nd w=0.42 l=20
XR5 n4 BOTTOM VSS sky130_fd_pr__res_generic_nd w=0.42 l=20
.ends
