Seeded white current source into R and C against kT/C

* The source carries the load resistor's own thermal current, 4kT/R, so the
* capacitor must show kT/C. trrandom type 2 holds a Gaussian draw of sigma
* for each step ts, which gives a one-sided density of 2 sigma^2 ts.
.param ts=2.000000000248331e-09 td=0
.param r_load=10k c_load=20p temp_k=300.15
.param si = {4*1.380649e-23*temp_k/r_load}
.param sigma = {sqrt(si/(2*ts))}
.csparam si = {si}
.csparam ts = {ts}
.csparam r_load = {r_load}
.csparam c_load = {c_load}

* a delayed source sets no breakpoint at its own start
Vnoise_start noise_start 0 pwl({td} 0)
Rnoise_start noise_start 0 1meg

Inoise 0 out dc 0 trrandom(2 {ts} {td} {sigma} 0)
Rload out 0 {r_load}
Cload out 0 {c_load}

.control
set num_threads=1
save out
* The check rewrites this line with the start in full, because $& keeps six digits.
tran 50n 4m 0 0.5u
linearize out
wrdata calibration.dat out
echo "calibration si=$&si ts=$&ts r_load=$&r_load c_load=$&c_load"
.endc
.end
