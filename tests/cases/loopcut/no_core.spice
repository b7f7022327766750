* A netlist without the core
.subckt amp VDD VSS INN OUT VB
XM5 OUT O1 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=40 nf=4 m=1
.ends amp
