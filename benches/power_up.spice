Readout power-up with the clock running from the start
.include spice/readout.spice
.include benches/sensor.spice
.include build/core_as_built.spice
.include benches/fixture.spice

* die at full scale, the heaviest draw on VREFP
Xdie exc sense sensor cx={cref_corner + dc_f}
.param dc_f=2e-12

* clock from the first microseconds, as a system that does not hold reset
Vclk clk_src 0 pulse({vdd} 0 5u 5n 5n 4.995u 10u)
Rclk clk_src clk 50

.control
set num_threads=1
save out vcm vrefp
tran 20n 300u 0 0.5u

* take the 30th sample as final
meas tran out_final find v(out) at=299.99u
meas tran vcm_final find v(vcm) at=299.99u
meas tran vrefp_final find v(vrefp) at=299.99u

* list each sample against it, and find the last one off by more than 5 uV
let discard_samples = 0
let k = 1
echo "sample  time (us)  OUT (uV)  VCM (uV)  VREFP (uV), each against the 30th" > power_up.txt
while k < 30
  let t = k*10u - 10n
  meas tran out_k find v(out) at=$&t
  meas tran vcm_k find v(vcm) at=$&t
  meas tran vrefp_k find v(vrefp) at=$&t
  let out_uv = (out_k - out_final)*1e6
  let vcm_uv = (vcm_k - vcm_final)*1e6
  let vrefp_uv = (vrefp_k - vrefp_final)*1e6
  let t_us = t*1e6
  echo "$&k $&t_us $&out_uv $&vcm_uv $&vrefp_uv" >> power_up.txt
  if abs(vcm_uv) > 5 or abs(vrefp_uv) > 5
    let discard_samples = k
  end
  let k = k + 1
end
print discard_samples
.endc
.end
