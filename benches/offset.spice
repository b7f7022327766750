Readout output offset with the die at the corner's Cref
.include spice/readout.spice
.include benches/sensor.spice
.include build/core_as_built.spice
.include benches/fixture.spice

* die at the corner's Cref + dc_f
Xdie exc sense sensor cx={cref_corner + dc_f}
.param dc_f=0

* clock high is reset, held while the references settle
Vclk clk_src 0 pulse({vdd} 0 105u 5n 5n 4.995u 10u)
Rclk clk_src clk 50

.control
set num_threads=1
save out vcm vrefp
tran 20n 139.99u 129u 0.5u

* sample at the end of the fourth integrate, against one period before
meas tran out_sample find v(out) at=139.99u
meas tran vcm_sample find v(vcm) at=139.99u
meas tran vcm_before find v(vcm) at=129.99u
meas tran vrefp_sample find v(vrefp) at=139.99u
meas tran vrefp_before find v(vrefp) at=129.99u
let offset_mv = (out_sample - vcm_sample)*1000
let vcm_move_uv = (vcm_sample - vcm_before)*1e6
let vrefp_move_uv = (vrefp_sample - vrefp_before)*1e6
print offset_mv vcm_move_uv vrefp_move_uv
.endc
.end
