* two pfet_01v8_lvt of two 1 um fingers interleaved, with a dummy at each end, hand-written
.subckt pfet_interleaved A C G B
XA A G B B sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XC C G B B sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XD1 B B B B sky130_fd_pr__pfet_01v8_lvt w=1 l=1
XD2 B B B B sky130_fd_pr__pfet_01v8_lvt w=1 l=1
.ends
