* a stand-in extracted core, hand-written
.subckt bias_core VDD VSS IREF NCAS
X0 ng ng VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1.99985 pd=11.55 as=3.5673 ps=22.94 w=10.81 l=1
X1 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=33.92
Cw0 IREF VDD 1.4e-14
Cw1 ng VSS 3e-15
.ends bias_core
