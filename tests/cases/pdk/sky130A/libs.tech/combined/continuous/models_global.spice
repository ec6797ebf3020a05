* mismatch constants for the kit loader tests

.option scale=1.0u

.param
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 9.000e-03 ;  decoy, named only in a comment
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 1.000e-03 ;  lvt nmos
+ sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt = 2.000e-03 ;  lvt pmos
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_nat = 3.000e-03 ;  native
+ sw_mm_sky130_fd_pr__res_xhigh_po = 4.000e-02 ;  poly body
+ sw_mm_sky130_fd_pr__res_generic_po_head = 5.000e-02 ;  poly head
