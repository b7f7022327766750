* Core with its amplifier as a subcircuit
.subckt ota VDD VSS INP INN OUT VBP VBN P1 P1B
XM1 D1 INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt L=1 W=200 nf=10
.ends
.subckt core VDD VSS VCM SENSE OUT REFD VBP VBN P1 P1B P1E P1EB P2 P2B
xota VDD VSS VCM N OUT VBP VBN P1 P1B ota
XCos1 N SENSE sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 m=1
.ends
