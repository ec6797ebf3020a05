* the start-up leaker, a native nfet of 4.2 um by 0.9 um with its gate on VSS, hand-written
.subckt native_leaker D S VSS
XM1 D VSS S VSS sky130_fd_pr__nfet_03v3_nvt w=4.2 l=0.9
.ends
