Readout noise voltages of the three held configurations
.include benches/sensor.spice
.param dc_f=2e-12
.param cap_unit = {sw_cap_mim_ca*(11.03 + sw_cap_mim_dw*1e6)*(11.03 + sw_cap_mim_dw*1e6)}
.include build/core_as_built.spice
.param cref_corner = {20*cap_unit + cref_wiring}
.param cf_corner = {20*cap_unit + cf_wiring}

* phase levels, share of VDD; set per configuration below
.param lp1=1 lp1e=1 lp2=0 ldrv=1

* supply and system references
Vdd vdd 0 {vdd}
Vcm_ref vcm_src 0 dc {0.6 + 0} ac 1
Rcm_ref vcm_src vcm 100
Ccm_ref vcm 0 100n
Vp_ref vrefp_src 0 {0.9 + 0}
Rp_ref vrefp_src vrefp 100
Cp_ref vrefp 0 100n

* phases held
Vp1 p1 0 {lp1*vdd}
Vp1b p1b 0 {(1 - lp1)*vdd}
Vp1e p1e 0 {lp1e*vdd}
Vp1eb p1eb 0 {(1 - lp1e)*vdd}
Vp2 p2 0 {lp2*vdd}
Vp2b p2b 0 {(1 - lp2)*vdd}
Vdrv drv 0 {ldrv*vdd}
Vdrvb drvb 0 {(1 - ldrv)*vdd}

xbias vdd 0 vbp vbn bias
xexc vdd vrefp 0 drvb exc driver
xrefd vdd vrefp 0 drv refd driver
xcore vdd 0 vcm sense out refd vbp vbn p1 p1b p1e p1eb p2 p2b core
Xdie exc sense sensor cx={cref_corner + dc_f}
Cload out 0 35p

* DC paths for the nodes that float once their switches open
Rdc_sense sense vcm 1e9
Rdc_n xcore.n out 1e9

.options sparse gmin=1e-15
.control
set num_threads=1

* reset, every switch on: noise across Cos when S_AZ opens
op
let op_error_mv = (v(out) - v(vcm))*1000
print op_error_mv
if abs(op_error_mv) > 20
  echo "noise: OUT sits more than 20 mV from VCM in reset, no figure"
  quit 1
end
noise v(xcore.n, sense) vcm_ref dec 20 1k 1g
let v_cos = onoise_total
set v_cos_val = "$&v_cos"

* S_AZ open, S_X still on: kT/C on the sense node when S_X opens
alterparam lp1e=0
reset
noise v(sense) vcm_ref dec 20 1k 1g
let v_sense = onoise_total
set v_sense_val = "$&v_sense"

* integrate: the OTA's noise at OUT
alterparam lp1=0
alterparam lp2=1
alterparam ldrv=0
reset
op
let op_error_int_mv = (v(out) - v(vcm))*1000
print op_error_int_mv
if abs(op_error_int_mv) > 20
  echo "noise: OUT sits more than 20 mV from VCM in integrate, no figure"
  quit 1
end
noise v(out) vcm_ref dec 20 1k 1g
let v_out = onoise_total

let cos_uv = $v_cos_val*1e6
let sense_uv = $v_sense_val*1e6
let out_uv = v_out*1e6
print cos_uv sense_uv out_uv
.endc
.end
