Readout output samples with seeded channel noise in the OTA first stage
.include spice/readout.spice
.include benches/sensor.spice

* schematic core, so no extracted wiring on Cref and Cf
.param cref_wiring = 0 cf_wiring = 0
.include benches/fixture.spice

* run settings; the check rewrites these two lines for each run
.param dc_f=0 ts=2n sigma_m1=0 sigma_m2=0 sigma_m3=0 sigma_m4=0
.csparam tstop = 200u

* die at the corner's Cref + dc_f
Xdie exc sense sensor cx={cref_corner + dc_f}

* clock high is reset, as in the transfer bench
Vclk clk_src 0 pulse({vdd} 0 5u 5n 5n 4.995u 10u)
Rclk clk_src clk 50

* channel noise of M1 to M4, each drain to source
Inm1 xdut.xcore.xota.d1 xdut.xcore.xota.tail dc 0 trrandom(2 {ts} 0 {sigma_m1} 0)
Inm2 xdut.xcore.xota.o1 xdut.xcore.xota.tail dc 0 trrandom(2 {ts} 0 {sigma_m2} 0)
Inm3 xdut.xcore.xota.d1 vss dc 0 trrandom(2 {ts} 0 {sigma_m3} 0)
Inm4 xdut.xcore.xota.o1 vss dc 0 trrandom(2 {ts} 0 {sigma_m4} 0)

* Cf read back in pF
Vc_f c_f 0 {cf_corner*1e12}
Rc_f c_f 0 1meg

.control
set num_threads=1
save out exc c_f xdut.xcore.xota.d1 xdut.xcore.xota.tail xdut.xcore.xota.o1 xdut.xcore.n vcm
tran 10n $&tstop
linearize out exc c_f xdut.xcore.xota.d1 xdut.xcore.xota.tail xdut.xcore.xota.o1 xdut.xcore.n vcm
wrdata noise_check.dat out exc c_f xdut.xcore.xota.d1 xdut.xcore.xota.tail xdut.xcore.xota.o1 xdut.xcore.n vcm
.endc
.end
