* A netlist without the core
C0 SENSE REFD 1f
C2 p SENSE 0.5p
