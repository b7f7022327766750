* Extracted core with known wiring
.subckt core VDD VSS SENSE REFD
X0 SENSE REFD sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
X1 SENSE p sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
X2 n SENSE sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
X3 n SENSE sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
X4 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
C0 SENSE REFD 1f
C1 REFD SENSE 2.5f
C2 p SENSE 0.5p
C3 SENSE VSS 40f
C4 p REFD 3f
C5 SENSE n 90f
C6 n SENSE 8f
.ends
