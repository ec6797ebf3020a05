* pfet_01v8_lvt of two 2 um fingers with the drain between them, hand-written
.subckt pfet_drain_inner D G S B
XM1 D G S B sky130_fd_pr__pfet_01v8_lvt w=4 l=1
.ends
