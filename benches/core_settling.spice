Core settling of a full-scale step into 35 pF
.include benches/sensor.spice

* corner's own MIM unit, so the die sits at the corner's Cref + 2 pF
.param cap_unit = {sw_cap_mim_ca*(11.03 + sw_cap_mim_dw*1e6)*(11.03 + sw_cap_mim_dw*1e6)}
.param cref_corner = {20*cap_unit}
.param cf_corner = {20*cap_unit}
.param dc_f = 2e-12
.param vp = 0.9

* supply
Vdd vdd 0 {vdd}

* bias diodes as the bias cell's unit legs, 40 uA each
XPB vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=40 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 m=1
Ibp vbp 0 40u
XNB vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=8 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
Ibn vdd vbn 40u

* VCM from a decoupled system reference
Vcm_ref vcm_src 0 {0.6 + 0}
Rcm_ref vcm_src vcm 100
Ccm_ref vcm 0 100n

* phases as the generator orders them, 1 ns edges, reset until 5 us
* P1E falls 50 ns before P1, P2 rises 15 ns after P1 falls, and both
* return 15 ns after P2 falls at the end of the period.
Vp1e p1e 0 PULSE({vdd} 0 5u 1n 1n 5.014u 10u)
Vp1eb p1eb 0 PULSE(0 {vdd} 5u 1n 1n 5.014u 10u)
Vp1 p1 0 PULSE({vdd} 0 5.05u 1n 1n 4.964u 10u)
Vp1b p1b 0 PULSE(0 {vdd} 5.05u 1n 1n 4.964u 10u)
Vp2 p2 0 PULSE(0 {vdd} 5.065u 1n 1n 4.934u 10u)
Vp2b p2b 0 PULSE({vdd} 0 5.065u 1n 1n 4.934u 10u)

* drive steps 40 ns after P2 rises, through 100 ohm with 3 ns edges
Vexc exc_src 0 PULSE({vp} 0 5.105u 3n 3n 4.942u 10u)
Rexc exc_src exc 100
Vrefd refd_src 0 PULSE(0 {vp} 5.105u 3n 3n 4.942u 10u)
Rrefd refd_src refd 100

* core, die and load
Xcore vdd 0 vcm sense out refd vbp vbn p1 p1b p1e p1eb p2 p2b core
Xdie exc sense sensor cx={cref_corner + dc_f}
Cload out 0 35p

.csparam expected_step = {vp*dc_f/cf_corner}
.control
set num_threads=1
save v(out) v(exc)

* run two periods and time the second drive edge
tran 2n 19.99u 0 2n
meas tran t_edge when v(exc)=0.45 fall=1 td=14u
meas tran out_edge find v(out) when v(exc)=0.45 fall=1 td=14u
meas tran out_final find v(out) at=19.98u

* check that the step happened
let step = out_final - out_edge
let step_mv = step*1000
if abs(step) < 0.5*expected_step
  echo "core_settling: OUT moved $&step_mv mV, less than half the expected step, no figure"
  quit 1
end

* find the last exit from 0.1 % of the step
let band = 1e-3*abs(step)
let outside = abs(v(out) - out_final) - band
meas tran t_settled when outside=0 cross=last from=$&t_edge
let settle_us = (t_settled - t_edge)*1e6
echo "step_mv = $&step_mv"
echo "settle_us = $&settle_us"
.endc
.end
