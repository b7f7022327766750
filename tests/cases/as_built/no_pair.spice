* No wiring between SENSE and P
.subckt core VDD VSS SENSE REFD
C0 SENSE REFD 1f
C3 SENSE VSS 40f
.ends
