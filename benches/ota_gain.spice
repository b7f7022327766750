OTA gain, bandwidth and reset-loop phase margin

* Close the loop for DC only: INN follows N through 1 GH, so OUT settles at
* VCM plus the shift, while for AC INN is driven through 1 F. RAZ and COS
* stand for the auto-zero switch and Cos of the reset loop.
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
XB vddb 0 vbp vbn bias
XO vdd 0 inp inn out vbp vbn p1 p1b ota
VCM inp 0 {0.6 + 0}

* hold P1, so that the reset Miller bank and load are in
Vp1 p1 0 {vdd}
Vp1b p1b 0 0
CL out 0 35p
RAZ out n 250
COS n 0 25p
Efb fb 0 n 0 1
Vsh fb fbs dc 0
Lb fbs inn 1e9
Cb inn acs 1
Vac acs 0 dc 0 ac 1

.control
set num_threads=1
set ob_gmin = 1000
set ob_serr = 0
foreach sh -0.45 -0.40 -0.35 -0.30 -0.25 -0.20 -0.15 -0.10 -0.05 0.00 0.05 0.10 0.15 0.20 0.25 0.30 0.35 0.40 0.45 0.50 0.55
  alter vsh dc = $sh
  op
  let err = abs(v(out) - 0.6 - $sh)*1000
  if err > $ob_serr
    set ob_serr = "$&err"
  end
  let iota = -i(vdd)*1e6
  let ibias = -i(vddb)*1e6
  set ob_iota = "$&iota"
  set ob_ibias = "$&ibias"
  let vd1 = v(xo.d1)
  let vtail = v(xo.tail)
  set ob_d1_now = "$&vd1"
  set ob_tail_now = "$&vtail"
  ac dec 20 0.1 1e9
  let av = db(v(out)/v(inn))
  meas ac a0 find av at=0.1
  if a0 < $ob_gmin
    set ob_gmin = "$&a0"
  end
  if $sh = -0.45
    set ob_g015 = "$&a0"
  end
  if $sh = 0.00
    set ob_g060 = "$&a0"
    let lg = -v(n)/v(inn)
    let lgdb = db(lg)
    let lgph = 180/pi*cph(lg)
    meas ac fc when lgdb=0
    meas ac phc find lgph at=fc
    let gbwv = abs(v(out)/v(inn))*frequency
    meas ac gbw find gbwv at=1e5
    let pm = 180 + phc
    let fcm = fc/1e6
    let ugf = gbw/1e6
    set ob_pm = "$&pm"
    set ob_fcm = "$&fcm"
    set ob_ugf = "$&ugf"
    set ob_iddo = $ob_iota
    set ob_iddb = $ob_ibias
    set ob_d1 = $ob_d1_now
    set ob_tail = $ob_tail_now
  end
  if $sh = 0.55
    set ob_g115 = "$&a0"
  end
  destroy all
end
echo "gain_015_db = $ob_g015"
echo "gain_060_db = $ob_g060"
echo "gain_115_db = $ob_g115"
echo "gain_min_db = $ob_gmin"
echo "ugf_mhz = $ob_ugf"
echo "fc_reset_mhz = $ob_fcm"
echo "pm_reset_deg = $ob_pm"
echo "servo_err_mv = $ob_serr"
echo "ota_idd_ua = $ob_iddo"
echo "bias_idd_ua = $ob_iddb"
let room = $ob_tail - $ob_d1
echo "d1_v = $ob_d1"
echo "tail_v = $ob_tail"
echo "tail_room_v = $&room"
.endc
.end
