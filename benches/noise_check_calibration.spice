Seeded white current source into R and C against kT/C

* The source carries the load resistor's own thermal current, 4kT/R, so the
* capacitor must show kT/C. trrandom type 2 holds a Gaussian draw of sigma
* for each step ts, which gives a one-sided density of 2 sigma^2 ts.
.param ts=2n r_load=10k c_load=20p temp_k=300.15
.param si = {4*1.380649e-23*temp_k/r_load}
.param sigma = {sqrt(si/(2*ts))}
.csparam si = {si}
.csparam ts = {ts}
.csparam r_load = {r_load}
.csparam c_load = {c_load}
.csparam tstop = 4m

Inoise 0 out dc 0 trrandom(2 {ts} 0 {sigma} 0)
Rload out 0 {r_load}
Cload out 0 {c_load}

.control
set num_threads=1
save out
tran 50n $&tstop
linearize out
wrdata calibration.dat out
echo "calibration si=$&si ts=$&ts r_load=$&r_load c_load=$&c_load"
.endc
.end
