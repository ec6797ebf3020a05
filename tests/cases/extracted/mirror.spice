* mirror: written for the tests in the form that Magic's extraction takes
.subckt mirror VDD IN OUT VSS
X0 IN IN VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
X1 OUT IN VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
Cw0 IN OUT 2.1e-15
.ends mirror
