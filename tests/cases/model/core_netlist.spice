* core with two Cref units, two Cf units and one Cos unit, and wiring
.subckt core VDD VSS VCM SENSE OUT REFD N P
X1 SENSE REFD sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
X2 SENSE REFD sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
X3 SENSE P sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1 m=1
X4 SENSE p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
X5 n SENSE sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
C1 SENSE REFD 12.5f
C2 REFD SENSE 2.5f
C3 SENSE p 1.5e-14
C4 SENSE VSS 100f
C5 SENSE P1E 0.5f
C6 n SENSE 1.2p
C7 OUT VSS 1p
.ends
