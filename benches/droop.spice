Readout droop over a 100 us hold at both full-scale signs
.include spice/readout.spice
.include benches/sensor.spice
.include build/core_as_built.spice
.include benches/fixture.spice

* die at the corner's Cref + dc_f
Xdie exc sense sensor cx={cref_corner + dc_f}
.param dc_f=2e-12

* four periods, the references recover, then CLK held low from 45 us
Vclk clk_src 0 pwl(0 {vdd} 5u {vdd} 5.005u 0 10u 0 10.005u {vdd} 15u {vdd} 15.005u 0 20u 0 20.005u {vdd} 25u {vdd} 25.005u 0 30u 0 30.005u {vdd} 35u {vdd} 35.005u 0 40u 0 40.005u {vdd} 45u {vdd} 45.005u 0)
Rclk clk_src clk 50

.control
set num_threads=1
save out
tran 20n 149.99u 49u 50n
meas tran hold_start find v(out) at=49.99u
meas tran hold_end find v(out) at=149.99u
let droop_pos = abs(hold_end - hold_start)*1000
set droop_pos_val = "$&droop_pos"
alterparam dc_f = -2e-12
reset
tran 20n 149.99u 49u 50n
meas tran hold_start_neg find v(out) at=49.99u
meas tran hold_end_neg find v(out) at=149.99u
let droop_neg = abs(hold_end_neg - hold_start_neg)*1000
let droop_pos = $droop_pos_val
let droop_mv = droop_pos
if droop_neg > droop_pos
  let droop_mv = droop_neg
end
print droop_pos droop_neg droop_mv
.endc
.end
