* nfet_01v8_lvt MOS capacitor of 10 um by 10 um, hand-written
.subckt nfet_moscap G VSS
XM1 VSS G VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=10
.ends
