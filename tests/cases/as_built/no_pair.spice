* No MIM array between SENSE and P
.subckt core VDD VSS SENSE REFD
X0 SENSE REFD sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
C0 SENSE REFD 1f
C3 SENSE VSS 40f
.ends
