S_FB and switch on-resistance against signal level
Xsfb a b p2 p2b vdd 0 tgate_lvt
Xsw  c d p2 p2b vdd 0 tgate
Vdd vdd 0 {vdd}
Vp2 p2 0 {vdd}
Vp2b p2b 0 0
Vlev a 0 0.6
Eb bx 0 a 0 1
Vb b bx 1m
Ec c 0 a 0 1
Ed dx 0 c 0 1
Vd d dx 1m
.control
set num_threads=1
dc vlev 0.15 1.15 0.01
let r_fb = 1m / abs(i(vb))
let r_sw = 1m / abs(i(vd))
meas dc sfb_r_max_ohm max r_fb
meas dc sfb_r_min_ohm min r_fb
meas dc sw_r_at_vcm_ohm find r_sw at=0.6
meas dc sw_r_max_ohm max r_sw
.endc
.end
