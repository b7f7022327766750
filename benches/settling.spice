Readout settling of a full-scale step into 35 pF
.include spice/readout.spice
.include benches/sensor.spice
.include build/core_as_built.spice
.include benches/fixture.spice

* die at the corner's Cref + dc_f
Xdie exc sense sensor cx={cref_corner + dc_f}
.param dc_f=2e-12

* clock high is reset; the fifth integrate phase is recorded, once the
* references have recovered from the power-up charge (10 us time constant)
Vclk clk_src 0 pulse({vdd} 0 5u 5n 5n 4.995u 10u)
Rclk clk_src clk 50

.control
set num_threads=1
save out exc
tran 2n 49.99u 45u 2n
wrdata settle_pos.dat v(out) v(exc)
alterparam dc_f = -2e-12
reset
tran 2n 49.99u 45u 2n
wrdata settle_neg.dat v(out) v(exc)
.endc
.end
