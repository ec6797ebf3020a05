* nfet_01v8_lvt of three 1.5 um fingers, hand-written
.subckt nfet_tile_three D G S VSS
XM1 D G S VSS sky130_fd_pr__nfet_01v8_lvt w=4.5 l=2
.ends
