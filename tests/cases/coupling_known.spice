* small extracted netlist with known couplings
.subckt core VDD VSS VCM SENSE OUT P1 P1B P1E P1EB P2 P2B
X0 n P1E azm VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
C0 P1E n 0.25f
C1 n P1E 1e-16
C2 P1EB n 0.3f
C3 P1 SENSE 2.0e-16
C4 SENSE P1B
+ 0.21f
C5 OUT P2 0.1f
C6 OUT P2B 0.45f
C7 P1 VSS 3f
.ends
