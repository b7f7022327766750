Bias start-up with its load, forced-start reference then VDD ramped from zero
.param forced=0
.csparam tstop_ramp={ramp_us*1e-6 + 60e-6}

* supply: at full from the start when forced, else ramped from zero
VDD vdd 0 PWL(0 {forced*vdd} {ramp_us*1e-6} {vdd})

* bias loaded by the core held in reset (OTA following VCM into 35 pF)
XB vdd 0 vbp vbn bias
Xcore vdd 0 vcm sense out refd vbp vbn vdd 0 vdd 0 0 vdd core
* VCM follows the supply, as a system reference does
VCM vcm 0 PWL(0 {forced*0.6} {ramp_us*1e-6} 0.6)
Csense sense 0 20p
Crefd refd 0 1p
Rrefd refd 0 1meg
CL out 0 35p

* reference read through one VBP unit leg
XPM md vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
Vmeas md 0 0

* kick for the forced start, 20 uA out of VBP for 2 us
IK vbp 0 PWL(0 {forced*20e-6} 2u {forced*20e-6} 2.1u 0)

.control
set num_threads=1
save v(vdd) vmeas#branch

* forced start at the corner's supply
alterparam forced=1
reset
tran 20n 60u
wrdata startup_forced.dat i(vmeas)
let iforced = i(vmeas)[length(i(vmeas))-1]*1e6
echo "iref_forced_ua = $&iforced"
destroy all

* supply ramp from zero
alterparam forced=0
reset
tran 20n $&tstop_ramp
wrdata startup_ramp.dat v(vdd) i(vmeas)
let iend = i(vmeas)[length(i(vmeas))-1]*1e6
echo "iref_ramp_end_ua = $&iend"
.endc
.end
