Readout supply current over one clock period
.include spice/readout.spice
.include benches/sensor.spice
.include build/core_as_built.spice
.include benches/fixture.spice

* die at the corner's Cref + dc_f
Xdie exc sense sensor cx={cref_corner + dc_f}
.param dc_f=0

* clock high is reset; the fifth period is averaged
Vclk clk_src 0 pulse({vdd} 0 5u 5n 5n 4.995u 10u)
Rclk clk_src clk 50

.control
set num_threads=1
save i(vdd)
tran 5n 50u 40u 5n
meas tran charge_c integ i(vdd) from=40u to=50u
let idd_ua = -charge_c/10u*1e6
print idd_ua
.endc
.end
