Readout settling of a full-scale step into 35 pF
.include spice/readout.spice
.include benches/sensor.spice
.include build/core_as_built.spice
.include benches/fixture.spice

* die at the corner's Cref + dc_f
Xdie exc sense sensor cx={cref_corner + dc_f}
.param dc_f=2e-12

* Clock high is reset, held while the references settle. The step is the
* fourth integrate, over which VREFP moves by the charge that the core itself
* draws at the edge.
Vclk clk_src 0 pulse({vdd} 0 105u 5n 5n 4.995u 10u)
Rclk clk_src clk 50

* The 0.1 % band needs a tighter truncation error than the default. With
* trtol=1 the settling time is within 10 ns of a 2 ns step limit, at a third
* of its CPU time, because the 100 us of reset take long steps.
.options trtol=1

.control
set num_threads=1
save out exc vcm vrefp
tran 2n 139.99u 135u 0.5u
wrdata settle_pos.dat v(out) v(exc)
meas tran vcm_edge find v(vcm) at=135.01u
meas tran vcm_end find v(vcm) at=139.99u
meas tran vrefp_edge find v(vrefp) at=135.01u
meas tran vrefp_end find v(vrefp) at=139.99u
let vcm_move_pos = abs(vcm_end - vcm_edge)*1e6
let vrefp_move_pos = abs(vrefp_end - vrefp_edge)*1e6
set vcm_pos_val = "$&vcm_move_pos"
set vrefp_pos_val = "$&vrefp_move_pos"
alterparam dc_f = -2e-12
reset
tran 2n 139.99u 135u 0.5u
wrdata settle_neg.dat v(out) v(exc)
meas tran vcm_edge_neg find v(vcm) at=135.01u
meas tran vcm_end_neg find v(vcm) at=139.99u
meas tran vrefp_edge_neg find v(vrefp) at=135.01u
meas tran vrefp_end_neg find v(vrefp) at=139.99u

* how far the references move over either step
let vcm_move_uv = max($vcm_pos_val, abs(vcm_end_neg - vcm_edge_neg)*1e6)
let vrefp_move_uv = max($vrefp_pos_val, abs(vrefp_end_neg - vrefp_edge_neg)*1e6)
print vcm_move_uv vrefp_move_uv
.endc
.end
