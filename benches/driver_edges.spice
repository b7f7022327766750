Driver edges into the die

* ramp the supply, and feed VREFP as from a decoupled reference
Vsup vdd 0 PWL(0 0 1u {vdd})
Vref refs 0 {0.9 + 0}
Rref refs vrefp 100
Cref vrefp 0 100n
Vpin vrefp vpin 0

* drive IN through 50 ohm, high from 2 us to 4 us
Vin ins 0 PULSE(0 {vdd} 2u 2n 2n 2u 10u)
Rin ins in 50

* load EXC with the pad, the bond wire and the die
Xexc vdd vpin 0 in exc driver
Cpad exc 0 2p
Lbond exc die 1n
Cdie die sense 5p
Vsense sense 0 {0.6 + 0}

.control
set num_threads=1
save v(vdd) v(in) v(exc) v(vrefp) i(vpin)

* run one low and one high phase of IN
tran 0.1n 6u 0 0.1n

* take the settled levels just before each input edge
meas tran exc_low find v(exc) at=3.99u
meas tran exc_high find v(exc) at=5.99u
meas tran ref_high find v(vrefp) at=5.99u
let swing = exc_high - exc_low
let level10 = exc_low + 0.1 * swing
let level90 = exc_low + 0.9 * swing

* time the input edges at half the supply
meas tran vdd_end find v(vdd) at=1.9u
let vhalf = vdd_end / 2
meas tran in_rise when v(in)=$&vhalf rise=1
meas tran in_fall when v(in)=$&vhalf fall=1

* time the output edges from 10 to 90 percent
meas tran fall_a when v(exc)=$&level90 fall=1 td=1.9u
meas tran fall_b when v(exc)=$&level10 fall=1 td=1.9u
meas tran rise_a when v(exc)=$&level10 rise=1 td=3.9u
meas tran rise_b when v(exc)=$&level90 rise=1 td=3.9u

* find the last sample more than 1 mV from each settled level
let late_fall = time * (abs(v(exc) - exc_low) gt 1m) * (time gt in_rise) * (time lt in_fall)
let late_rise = time * (abs(v(exc) - exc_high) gt 1m) * (time gt in_fall)
let settle_fall = vecmax(late_fall) - in_rise
let settle_rise = vecmax(late_rise) - in_fall
compose settles values $&settle_fall $&settle_rise

* find the overshoot past each settled level
let over_fall = (time gt in_rise) * (time lt in_fall) * (exc_low - v(exc))
let over_rise = (time gt in_fall) * (v(exc) - exc_high)
let overshoot_fall = vecmax(over_fall)
let overshoot_rise = vecmax(over_rise)
compose overs values $&overshoot_fall $&overshoot_rise

* integrate the VREFP charge while EXC falls, where only shoot-through draws any
meas tran shoot integ i(vpin) from=1.99u to=2.2u

* report in ns, mV and pC
let exc_rise_ns = (rise_b - rise_a) * 1e9
let exc_fall_ns = (fall_b - fall_a) * 1e9
let exc_settle_ns = vecmax(settles) * 1e9
let exc_low_mv = exc_low * 1e3
let exc_high_mv = (exc_high - ref_high) * 1e3
let exc_overshoot_mv = vecmax(overs) * 1e3
let exc_shoot_pc = shoot * 1e12
echo "exc_rise_ns = $&exc_rise_ns"
echo "exc_fall_ns = $&exc_fall_ns"
echo "exc_settle_ns = $&exc_settle_ns"
echo "exc_low_mv = $&exc_low_mv"
echo "exc_high_mv = $&exc_high_mv"
echo "exc_overshoot_mv = $&exc_overshoot_mv"
echo "exc_shoot_pc = $&exc_shoot_pc"
.endc
.end
