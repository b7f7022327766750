Readout transfer with a nominal 5 pF die over -2 pF to +2 pF
.include spice/readout.spice
.include benches/sensor.spice
.param cref_wiring = 0 cf_wiring = 0
.include benches/fixture.spice

* nominal die whatever the cap corner
Xdie exc sense sensor cx={5p + dc_f}
.param dc_f=0

* clock high is reset, held while the references settle; sampled at the end
* of the fourth integrate
Vclk clk_src 0 pulse({vdd} 0 105u 5n 5n 4.995u 10u)
Rclk clk_src clk 50

* ideal slope VP/Cf in V/pF, read back as a node
Videal ideal 0 {vp_nominal/cf_corner*1e-12}
Rideal ideal 0 1meg

.control
set num_threads=1
save out ideal vcm vrefp
foreach dc -2e-12 -1.5e-12 -1e-12 -0.5e-12 0 0.5e-12 1e-12 1.5e-12 2e-12
  alterparam dc_f = $dc
  reset
  tran 20n 139.99u 129u 0.5u
  meas tran vo find v(out) at=139.99u
  meas tran vcm_sample find v(vcm) at=139.99u
  meas tran vcm_before find v(vcm) at=129.99u
  meas tran vrefp_sample find v(vrefp) at=139.99u
  meas tran vrefp_before find v(vrefp) at=129.99u
  let vcm_move = (vcm_sample - vcm_before)*1e6
  let vrefp_move = (vrefp_sample - vrefp_before)*1e6
  echo "transfer_point dc_f=$dc vout_v=$&vo"
  echo "reference_move dc_f=$dc vcm_uv=$&vcm_move vrefp_uv=$&vrefp_move"
end
let slope = v(ideal)[0]*1e12
echo "transfer_ideal slope_v_per_f=$&slope"
.endc
.end
