Operating points of the OTA first stage in the held reset and integrate configurations
.include benches/sensor.spice
.param dc_f=0
.param cap_unit = {sw_cap_mim_ca*(11.03 + sw_cap_mim_dw*1e6)*(11.03 + sw_cap_mim_dw*1e6)}
.param cref_corner = {20*cap_unit}

* phase levels, share of VDD; reset first
.param lp1=1 lp1e=1 lp2=0 ldrv=1

* supply and system references
Vdd vdd 0 {vdd}
Vcm_ref vcm_src 0 {0.6 + 0}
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

.options gmin=1e-15
.control
set num_threads=1
set phase = reset
foreach held 0 1
  if $held = 1
    set phase = integrate
    alterparam lp1=0
    alterparam lp1e=0
    alterparam lp2=1
    alterparam ldrv=0
    reset
  end
  op

  * print the first-stage nodes
  let tail = v(xcore.xota.tail)
  let d1 = v(xcore.xota.d1)
  let o1 = v(xcore.xota.o1)
  let n = v(xcore.n)
  let cm = v(vcm)
  let vo = v(out)
  echo "op_node $phase tail $&tail"
  echo "op_node $phase d1 $&d1"
  echo "op_node $phase o1 $&o1"
  echo "op_node $phase n $&n"
  echo "op_node $phase vcm $&cm"
  echo "op_node $phase out $&vo"

  * print gm and drain current in the circuit
  let gm = @m.xcore.xota.xm1.msky130_fd_pr__pfet_01v8_lvt[gm]
  let id = @m.xcore.xota.xm1.msky130_fd_pr__pfet_01v8_lvt[id]
  echo "op_device $phase m1 $&gm $&id"
  let gm = @m.xcore.xota.xm2.msky130_fd_pr__pfet_01v8_lvt[gm]
  let id = @m.xcore.xota.xm2.msky130_fd_pr__pfet_01v8_lvt[id]
  echo "op_device $phase m2 $&gm $&id"
  let gm = @m.xcore.xota.xm3.msky130_fd_pr__nfet_01v8_lvt[gm]
  let id = @m.xcore.xota.xm3.msky130_fd_pr__nfet_01v8_lvt[id]
  echo "op_device $phase m3 $&gm $&id"
  let gm = @m.xcore.xota.xm4.msky130_fd_pr__nfet_01v8_lvt[gm]
  let id = @m.xcore.xota.xm4.msky130_fd_pr__nfet_01v8_lvt[id]
  echo "op_device $phase m4 $&gm $&id"
end
.endc
.end
