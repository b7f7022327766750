* A unit netlist without its MIM
C0 a b 11f
.end
