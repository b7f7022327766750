Readout output samples with seeded channel noise in the OTA first stage
.include spice/readout.spice
.include benches/sensor.spice

* schematic core, so no extracted wiring on Cref and Cf
.param cref_wiring = 0 cf_wiring = 0
.include benches/fixture.spice

* run settings; the check rewrites these lines for each run
.param dc_f=0 ts=2.000000000248331e-09 td=104.9995u sigma_m1=0 sigma_m2=0 sigma_m3=0 sigma_m4=0
.csparam tstop = 380u
.csparam tstart = 130u

* die at the corner's Cref + dc_f
Xdie exc sense sensor cx={cref_corner + dc_f}

* clock high is reset, held while the references settle
Vclk clk_src 0 pulse({vdd} 0 105u 5n 5n 4.995u 10u)
Rclk clk_src clk 50

* Channel noise of M1 to M4, each drain to source, from td on. A delayed
* trrandom source sets no breakpoint at td and stops drawing as soon as a step
* misses td + n ts by a few ulps, so td gets its own breakpoint here and ts and
* td are multiples of 2^-63 s. td sits 0.5 ns before CLK falls, off the grid of
* the clock edges.
Vnoise_start noise_start 0 pwl({td} 0)
Rnoise_start noise_start 0 1meg
Inm1 xdut.xcore.xota.d1 xdut.xcore.xota.tail dc 0 trrandom(2 {ts} {td} {sigma_m1} 0)
Inm2 xdut.xcore.xota.o1 xdut.xcore.xota.tail dc 0 trrandom(2 {ts} {td} {sigma_m2} 0)
Inm3 xdut.xcore.xota.d1 vss dc 0 trrandom(2 {ts} {td} {sigma_m3} 0)
Inm4 xdut.xcore.xota.o1 vss dc 0 trrandom(2 {ts} {td} {sigma_m4} 0)

* Cf read back in pF
Vc_f c_f 0 {cf_corner*1e12}
Rc_f c_f 0 1meg

.control
set num_threads=1
save out exc c_f xdut.xcore.xota.d1 xdut.xcore.xota.tail xdut.xcore.xota.o1 xdut.xcore.n vcm vrefp
save @inm1[current] @inm2[current] @inm3[current] @inm4[current]
tran 10n $&tstop $&tstart 0.5u

* count the value changes of each source over the saved span
foreach source inm1 inm2 inm3 inm4
  set vector = "@{$source}[current]"
  let held = $vector
  let last = length(held) - 1
  let moved = held[1,last] ne held[0,last - 1]
  let steps = mean(moved)*length(moved)
  echo "source_steps $source $&steps"
end

linearize out exc c_f xdut.xcore.xota.d1 xdut.xcore.xota.tail xdut.xcore.xota.o1 xdut.xcore.n vcm vrefp
wrdata noise_check.dat out exc c_f xdut.xcore.xota.d1 xdut.xcore.xota.tail xdut.xcore.xota.o1 xdut.xcore.n vcm vrefp
.endc
.end
