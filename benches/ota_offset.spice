OTA systematic offset as a unity-gain follower

* follower at VCM into the 35 pF load, reset switches closed
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
XB vddb 0 vbp vbn bias
XO vdd 0 inp out out vbp vbn p1 p1b ota
VCM inp 0 {0.6 + 0}
Vp1 p1 0 {vdd}
Vp1b p1b 0 0
CL out 0 35p

.control
set num_threads=1
op

* N - VCM at the follower, and the mirror and second-stage gate voltages
let offset_mv = (v(out) - v(inp))*1000
let d1_v = v(xo.d1)
let o1_v = v(xo.o1)
let vgs_gap_mv = (v(xo.o1) - v(xo.d1))*1000
print offset_mv d1_v o1_v vgs_gap_mv
.endc
.end
