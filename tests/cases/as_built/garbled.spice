* A capacitor value that cannot be read
.subckt core VDD VSS SENSE REFD
C0 SENSE REFD 1ff
C2 p SENSE 0.5p
.ends
