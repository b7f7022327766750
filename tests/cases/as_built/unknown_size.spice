* A MIM unit of a size with no unit extraction
.subckt core VDD VSS SENSE REFD
X0 SENSE REFD sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
X1 SENSE p sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
X2 n SENSE sky130_fd_pr__cap_mim_m3_1 l=30 w=30
C0 SENSE REFD 1f
C2 p SENSE 0.5p
.ends
