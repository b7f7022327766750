* The same core flat, as an extraction gives it
.subckt core VDD VSS N OUT P P2 VB
X0 VSS xamp_O1 OUT VSS sky130_fd_pr__nfet_01v8 w=10 l=1
+ nf=1
X1 OUT xamp_O1 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1
X2 VSS xamp_O1 OUT VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1
X3 OUT xamp_O1 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1
X4 OUT VB VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=4 m=2
X5 xamp_Z OUT sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
X6 xamp_Z OUT sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
X7 OUT xamp_Z sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
X8 P P2 OUT VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
C0 OUT VSS 0.21f
C1 OUT P2 0.02f
.ends core
