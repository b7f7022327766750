* Capacitive pressure readout, top level

* EXC follows DRV (high in reset), so its driver takes DRVB; REFD is the
* opposite step and takes DRV.
.subckt readout VDD VSS VCM VREFP CLK EXC SENSE OUT

* bias and clocks
xbias VDD VSS VBP VBN bias
xphase VDD VSS CLK P1 P1B P1E P1EB P2 P2B DRV DRVB phasegen

* drive steps, 0 to VREFP
xexc VDD VREFP VSS DRVB EXC driver
xrefd VDD VREFP VSS DRV REFD driver

* integrator
xcore VDD VSS VCM SENSE OUT REFD VBP VBN P1 P1B P1E P1EB P2 P2B core

* estimated top-level wire loads
Cw_exc EXC VSS 150f
Cw_sense SENSE VSS 200f
Cw_out OUT VSS 150f
Cw_refd REFD VSS 100f
Cw_vbp VBP VSS 100f
Cw_drv DRV VSS 50f
Cw_drvb DRVB VSS 50f
.ends readout
