Readout droop over a 100 us hold at both full-scale signs
.include spice/readout.spice
.include benches/sensor.spice
.include build/core_as_built.spice
.include benches/fixture.spice

* die at the corner's Cref + dc_f
Xdie exc sense sensor cx={cref_corner + dc_f}
.param dc_f=2e-12

* Reset while the references settle, four periods, then CLK held low from
* 145 us. The clocked core draws about 1 uA from VREFP, which stops with the
* clock, so the 100 us measured hold starts 55 us later, once VCM and VREFP
* have settled again.
Vclk clk_src 0 pwl(0 {vdd} 105u {vdd} 105.005u 0 110u 0 110.005u {vdd} 115u {vdd} 115.005u 0 120u 0 120.005u {vdd} 125u {vdd} 125.005u 0 130u 0 130.005u {vdd} 135u {vdd} 135.005u 0 140u 0 140.005u {vdd} 145u {vdd} 145.005u 0)
Rclk clk_src clk 50

.control
set num_threads=1
save out vcm vrefp

* positive full scale
tran 20n 299.99u 199u 0.5u
meas tran hold_start find v(out) at=199.99u
meas tran hold_end find v(out) at=299.99u
meas tran vcm_start find v(vcm) at=199.99u
meas tran vcm_end find v(vcm) at=299.99u
meas tran vrefp_start find v(vrefp) at=199.99u
meas tran vrefp_end find v(vrefp) at=299.99u
let droop_pos = abs(hold_end - hold_start)*1000
let vcm_move_pos = abs(vcm_end - vcm_start)*1e6
let vrefp_move_pos = abs(vrefp_end - vrefp_start)*1e6
set droop_pos_val = "$&droop_pos"
set vcm_pos_val = "$&vcm_move_pos"
set vrefp_pos_val = "$&vrefp_move_pos"

* negative full scale
alterparam dc_f = -2e-12
reset
tran 20n 299.99u 199u 0.5u
meas tran hold_start_neg find v(out) at=199.99u
meas tran hold_end_neg find v(out) at=299.99u
meas tran vcm_start_neg find v(vcm) at=199.99u
meas tran vcm_end_neg find v(vcm) at=299.99u
meas tran vrefp_start_neg find v(vrefp) at=199.99u
meas tran vrefp_end_neg find v(vrefp) at=299.99u
let droop_neg = abs(hold_end_neg - hold_start_neg)*1000
let vcm_move_neg = abs(vcm_end_neg - vcm_start_neg)*1e6
let vrefp_move_neg = abs(vrefp_end_neg - vrefp_start_neg)*1e6

* worst sign, and how far the references moved during either hold
let droop_pos = $droop_pos_val
let droop_mv = max(droop_pos, droop_neg)
let vcm_move_uv = max($vcm_pos_val, vcm_move_neg)
let vrefp_move_uv = max($vrefp_pos_val, vrefp_move_neg)
print droop_pos droop_neg droop_mv vcm_move_uv vrefp_move_uv
.endc
.end
