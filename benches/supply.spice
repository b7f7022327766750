Readout supply current over one clock period
.include spice/readout.spice
.include benches/sensor.spice
.include build/core_as_built.spice
.include benches/fixture.spice

* die at the corner's Cref + dc_f
Xdie exc sense sensor cx={cref_corner + dc_f}
.param dc_f=0

* clock high is reset; the fifth period is averaged
* clock high is reset, held while the references settle
Vclk clk_src 0 pulse({vdd} 0 105u 5n 5n 4.995u 10u)
Rclk clk_src clk 50

.control
set num_threads=1
save i(vdd) vcm vrefp
tran 5n 140u 130u 0.5u

* charge over the fourth period, against the same phase one period before
meas tran charge_c integ i(vdd) from=130u to=140u
meas tran vcm_start find v(vcm) at=130u
meas tran vcm_end find v(vcm) at=140u
meas tran vrefp_start find v(vrefp) at=130u
meas tran vrefp_end find v(vrefp) at=140u
let idd_ua = -charge_c/10u*1e6
let vcm_move_uv = (vcm_end - vcm_start)*1e6
let vrefp_move_uv = (vrefp_end - vrefp_start)*1e6
print idd_ua vcm_move_uv vrefp_move_uv
.endc
.end
