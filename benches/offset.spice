Readout output offset with the die at the corner's Cref
.include spice/readout.spice
.include benches/sensor.spice
.include build/core_as_built.spice
.include benches/fixture.spice

* die at the corner's Cref + dc_f
Xdie exc sense sensor cx={cref_corner + dc_f}
.param dc_f=0

* clock high is reset; sampled at the end of the fifth integrate, once the
* references have recovered from the power-up charge (10 us time constant)
Vclk clk_src 0 pulse({vdd} 0 5u 5n 5n 4.995u 10u)
Rclk clk_src clk 50

.control
set num_threads=1
save out vcm
tran 20n 49.99u 49u
let offset_v = v(out)[length(v(out)) - 1] - v(vcm)[length(v(vcm)) - 1]
let offset_mv = offset_v*1000
print offset_mv
.endc
.end
