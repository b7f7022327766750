* extracted netlist with a damaged capacitor line
.subckt core VDD VSS VCM SENSE OUT P1 P1B P1E P1EB P2 P2B
C0 P1E n 0.25f
C1 P1EB n 0.3f
C2 P1 SENSE 2#0e-16
C3 OUT P2 0.1f
C4 P1B VSS 1f
C5 P2B VSS 1f
.ends
