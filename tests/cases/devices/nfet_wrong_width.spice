* the two-finger layout against a schematic 20 % too wide, which must not match
.subckt nfet_wrong_width D G S VSS
XM1 D G S VSS sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.5
XM2 D G S VSS sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.5
.ends
