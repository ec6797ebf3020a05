* one mirror segment under its cascode, hand-written
.subckt mirror_stack S G C D VSS
XU X G S VSS sky130_fd_pr__nfet_01v8_lvt w=1.17 l=4
XC D C X VSS sky130_fd_pr__nfet_01v8_lvt w=1.17 l=0.5
.ends
