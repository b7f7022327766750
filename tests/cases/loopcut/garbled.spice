+ nf=4 m=1
.subckt core VDD VSS N OUT
XM5 OUT O1 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=40
.ends core
