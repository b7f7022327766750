* A capacitor value that cannot be read
.subckt core VDD VSS SENSE REFD
X0 SENSE REFD sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
X1 SENSE p sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
C0 SENSE REFD 1ff
C2 p SENSE 0.5p
.ends
