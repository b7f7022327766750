Readout droop split into reference recovery and the rest
.include spice/readout.spice
.include benches/sensor.spice
.include build/core_as_built.spice
.include benches/fixture.spice

* die at the corner's Cref + dc_f
Xdie exc sense sensor cx={cref_corner + dc_f}
.param dc_f=2e-12

* four periods, then CLK held low from 45 us, as in the droop bench
Vclk clk_src 0 pwl(0 {vdd} 5u {vdd} 5.005u 0 10u 0 10.005u {vdd} 15u {vdd} 15.005u 0 20u 0 20.005u {vdd} 25u {vdd} 25.005u 0 30u 0 30.005u {vdd} 35u {vdd} 35.005u 0 40u 0 40.005u {vdd} 45u {vdd} 45.005u 0)
Rclk clk_src clk 50

* Each sign is held twice: with the fixture's 100 ohm references, and with them
* at 1 mohm, where the references cannot sag and recover. The difference is the
* recovery, and what the stiff run keeps is leakage and the amplifier's own drift.
.control
set num_threads=1
save out vcm

* positive full scale
tran 20n 149.99u 49u 50n
meas tran start_pos find v(out) at=49.99u
meas tran end_pos find v(out) at=149.99u
meas tran vcm_start_pos find v(vcm) at=49.99u
meas tran vcm_end_pos find v(vcm) at=149.99u
let change_pos = (end_pos - start_pos)*1000
let vcm_pos = (vcm_end_pos - vcm_start_pos)*1e6
set change_pos_val = "$&change_pos"
set vcm_pos_val = "$&vcm_pos"
alter rcm_ref = 1m
alter rp_ref = 1m
tran 20n 149.99u 49u 50n
meas tran start_pos_stiff find v(out) at=49.99u
meas tran end_pos_stiff find v(out) at=149.99u
let stiff_pos = (end_pos_stiff - start_pos_stiff)*1000
set stiff_pos_val = "$&stiff_pos"

* negative full scale; reset puts the references back to 100 ohm
alterparam dc_f = -2e-12
reset
tran 20n 149.99u 49u 50n
meas tran start_neg find v(out) at=49.99u
meas tran end_neg find v(out) at=149.99u
meas tran vcm_start_neg find v(vcm) at=49.99u
meas tran vcm_end_neg find v(vcm) at=149.99u
let change_neg = (end_neg - start_neg)*1000
let vcm_neg = (vcm_end_neg - vcm_start_neg)*1e6
set change_neg_val = "$&change_neg"
set vcm_neg_val = "$&vcm_neg"
alter rcm_ref = 1m
alter rp_ref = 1m
tran 20n 149.99u 49u 50n
meas tran start_neg_stiff find v(out) at=49.99u
meas tran end_neg_stiff find v(out) at=149.99u
let stiff_neg = (end_neg_stiff - start_neg_stiff)*1000

* figures in mV, signed changes of OUT over the hold
let change_pos_mv = $change_pos_val
let stiff_pos_mv = $stiff_pos_val
let change_neg_mv = $change_neg_val
let stiff_neg_mv = stiff_neg
let vcm_rise_pos_uv = $vcm_pos_val
let vcm_rise_neg_uv = $vcm_neg_val
let recovery_pos_mv = change_pos_mv - stiff_pos_mv
let recovery_neg_mv = change_neg_mv - stiff_neg_mv
let droop_mv = abs(change_pos_mv)
if abs(change_neg_mv) > droop_mv
  let droop_mv = abs(change_neg_mv)
end
let stiff_mv = abs(stiff_pos_mv)
if abs(stiff_neg_mv) > stiff_mv
  let stiff_mv = abs(stiff_neg_mv)
end
print droop_mv change_pos_mv change_neg_mv stiff_mv stiff_pos_mv stiff_neg_mv recovery_pos_mv recovery_neg_mv vcm_rise_pos_uv vcm_rise_neg_uv
.endc
.end
