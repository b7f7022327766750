ButtonCellPressureReadout datasheet
===================================

ButtonCellPressureReadout is a switched-capacitor capacitance-to-voltage
readout for SKY130. It reads a bonded MEMS capacitive pressure die (5 pF at
rest, 1 fF/mTorr) for a wearable respiration and pulse patch. The die Cx and
an on-chip reference Cref of 5 pF are stepped in opposite directions by VP,
and the charge difference is integrated on Cf = 5 pF, so the output sampled
at the end of each integrate phase is

    VOUT = VCM + VP (Cx - Cref) / Cf

which is 0.6 V +- 0.36 V for Cx - Cref of +-2 pF with VP = 0.9 V and
VCM = 0.6 V. The amplifier offset and its reset level are stored on a 25 pF
capacitor in series with the amplifier input, so the output needs no offset
trim. The IP runs from one 1.8 V supply and a 100 kHz clock, and its drawn
core takes 0.217 mm2.

Every figure below names the run that made it. "CI" is the sign-off run of
``.ci/run`` on a clean clone of commit 2416cbd (README, Results), in which
the whole circuit runs with the extracted core (capacitance only) and the
bias, phase generator and drivers as schematics. "Record" is a file under
records/ written by a make target, and "model" is the Python model fitted to
block runs and whole-circuit runs (model/readout_model.py).

Pins
----

=======  =========  ==========================================================
Pin      Direction  Function
=======  =========  ==========================================================
VDD      supply     1.8 V supply
VSS      supply     ground
VCM      input      0.6 V common-mode and virtual-ground reference, from the
                    system reference
VREFP    input      0.9 V drive reference VP, from the system reference
CLK      input      100 kHz clock, high for reset and low for integrate
EXC      output     drive step to the die, 0 to VREFP
SENSE    input      sense node, to the die's other plate
OUT      output     sampled output, valid at the end of the integrate phase
=======  =========  ==========================================================

Operating conditions
--------------------

=====================================  =========  =========  =========  ======
Condition                              Min        Typ        Max        Unit
=====================================  =========  =========  =========  ======
Supply VDD                             1.62       1.8        1.98       V
Temperature                            -20        27         85         C
Clock frequency, 50 % duty                        100                   kHz
VCM                                               0.6                   V
VREFP                                             0.9                   V
Die capacitance Cx - Cref              -2                    2          pF
Stray on SENSE, die and board                     10                    pF
Load on OUT                                       35                    pF
=====================================  =========  =========  =========  ======

The benches feed VCM and VREFP through 100 ohm with 100 nF, as from a
decoupled system reference, the clock through 50 ohm with 5 ns edges, and
EXC into the die through a 2 pF pad and a 1 nH bond wire. The three corners
are tt (typical process, 1.8 V, 27 C), ss_cold (slow process, 1.62 V, -20 C,
high resistors and capacitors) and ff_hot (fast process, 1.98 V, 85 C, low
resistors and capacitors). Each bench centres the die on the corner's own
Cref, because the MIM capacitors move about 12 % with the cap corner and the
die does not.

Electrical characteristics
--------------------------

Typical is tt. Minimum and maximum are taken over the three corners, and
for the offset over 30 mismatch samples at each corner.

.. list-table::
   :header-rows: 1
   :widths: 26 22 8 8 8 6 22

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Gain error, slope against VP/Cf
     - nine points over -2 pF to +2 pF
     - -0.113
     - -0.084
     - -0.084
     - %
     - CI, transfer, extracted core
   * - Integral nonlinearity
     - nine points, least-squares line
     - 0.006
     - 0.006
     - 0.051
     - mV
     - CI, transfer, extracted core
   * - Output offset, abs(mean) + 3 sigma
     - Cx at Cref, 30 samples
     - 0.39
     - 0.56
     - 0.81
     - mV
     - CI, offset, extracted core
   * - Settling to 0.1 %
     - full-scale step into 35 pF, timed from EXC falling
     - 1.08
     - 1.43
     - 1.88
     - us
     - CI, settling, extracted core
   * - Input-referred noise per sample
     - estimate from .noise, die at Cref + 2 pF
     - 0.80
     - 0.85
     - 0.90
     - fF rms
     - CI, noise, schematic core (extracted core 0.82, 0.89, 0.94)
   * - Droop
     - full-scale output, 100 us hold, both signs, references settled
     - 0.0011
     - 0.0012
     - 0.048
     - mV
     - records/corners.txt, extracted core
   * - Supply current
     - mean over a clock period
     - 224
     - 364
     - 635
     - uA
     - records/corners.txt, extracted core
   * - Phase margin
     - worse of the reset and integrate loops
     - 83.0
     - 83.9
     - 87.9
     - deg
     - CI, stability, extracted core
   * - Start-up time
     - VDD ramps of 1 us and 100 us
     -
     - 1.1 and 6.2
     - 8.8
     - us
     - CI, startup, bias schematic with the core as load
   * - Gain error change with stray
     - die stray from 0 to 20 pF, tt
     -
     - -0.063
     -
     - %
     - records/model_cps.txt, transistor runs on the extracted core; the model gives -0.055
   * - Output drift
     - -20 C to 85 C against 27 C, tt, 1.8 V
     -
     -
     - 0.14
     - mV
     - records/model_drift.txt, model fitted at each temperature on the extracted core
   * - Model agreement with the circuit
     - five points over -2 pF to +2 pF, tt
     -
     - 0.068
     -
     - mV
     - CI, model bench, extracted core

The noise is an estimate, because ngspice has no periodic noise analysis and
its devices are silent in transient. It adds the charge frozen on the N
island when S_AZ opens, the charge frozen on SENSE when S_X opens and the
amplifier's noise at OUT in the integrate phase, each from .noise of a held
configuration and referred to the input by the charge balance of integrate.
For the input pair and mirror it agrees with a transient run of the whole
readout with seeded channel noise (records/noise_check.txt). The reset
Miller bank and reset load, switched in during reset only, set most of the
margin (design notes, "Noise above its budget").

The droop is junction leakage on N and SENSE, which is negligible below
85 C. On N it follows the amplifier's input offset, because the junctions
of the auto-zero switch's inner legs sit between N and VCM. At 85 C the
droop stays under 0.5 mV at the four process skews, with the n+ leakage on
N doubled or halved, and on twelve mismatch samples at ff_hot and at the
worst skew (records/droop.txt, records/droop_scaling.txt and
records/droop_mismatch.txt). The supply current is specified at tt only,
and the fast corner at 1.98 V draws more.

Phase timing
------------

CLK high is the reset phase and CLK low the integrate phase. The phase
generator derives every switch phase from CLK. The figures below are from
its block bench on the schematic, with each phase loaded by the core's own
switch gates and wiring (records/blocks.txt).

.. list-table::
   :header-rows: 1
   :widths: 50 12 12 12 14

   * - Interval
     - tt
     - ss_cold
     - ff_hot
     - Unit
   * - P1E falls ahead of P1, so S_AZ opens before S_X
     - 93.0
     - 135.5
     - 71.6
     - ns
   * - the same lead in SENSE time constants
     - 9.8
     - 6.4
     - 9.0
     -
   * - non-overlap from P1 falling to P2 rising
     - 11.2
     - 16.4
     - 8.8
     - ns
   * - non-overlap from P2 falling to P1 rising
     - 65.1
     - 83.9
     - 56.8
     - ns
   * - DRV falls after P2 rises (start of the drive step)
     - 38.0
     - 47.9
     - 33.7
     - ns
   * - DRV rises after the later of P1 and P1E (S_X and S_AZ closed)
     - 11.3
     - 16.8
     - 8.8
     - ns

A hold is the integrate phase with CLK held low. OUT is valid from the
settling time after EXC falls (the drive step, which follows CLK falling by
the phase delays in the table above and the driver's own delay) until CLK
rises, and the state of range_fsm changes on that rising edge.

Model
-----

The model gives VOUT = VCM + [VP (Cx - Cref) + q_inj + i_leak t_int] /
[Cf (1 + e)] with the finite-gain error of this circuit,

    e = [(Cx + Cref + Cps + Cf)(1 + Cin/Cos) + Cin] / (A0 Cf)

which is equation (4) of "A high-performance microflowmeter with built-in
self test" (section "Accuracy and resolution") rewritten for Cos in series
with the amplifier input. ``benches/model.py`` fits A0, Cin and the noise
terms at the corner from block runs on the extracted core, and takes q_inj
and the leakage from whole-circuit runs, with q_inj solved so that the model
meets the circuit at Cx = Cref. It compares the model with the whole circuit
at five points. At tt in the CI run the large-signal gain A0 is 78.7 dB
above VCM and 76.7 dB below, Cin is 2.91 pF and 2.31 pF, and the injected
charge q_inj is 2.03 fC. The parameters are named in the design notes ("Model parameters"). In the CI run at tt the
model's gain error is -0.078 % against the circuit's -0.084 %, and
records/model_cps.txt finds the circuit's gain error 0.005 % to 0.013 % more
negative than the model's at 0 and 20 pF of stray, a gap that the model does
not explain.

Typical curves
--------------

Transfer and INL at tt, from the CI run (extracted core):

.. image:: figures/transfer.png

Settling of a +2 pF and a -2 pF step into 35 pF at tt, from the CI run
(extracted core):

.. image:: figures/settling.png

Noise per sample at the three corners, from the CI run (an estimate, on the
schematic core that the row is judged on and on the extracted core):

.. image:: figures/noise.png

INL of the model over 1000 points at tt (records/model_linearity.txt,
model):

.. image:: figures/model_inl.png

Gain error against the die's stray at tt, the model beside the transistor
runs at 0 and 20 pF (records/model_cps.txt):

.. image:: figures/model_cps.png

Output drift over temperature at tt and 1.8 V (records/model_drift.txt,
model with parameters simulated at each temperature):

.. image:: figures/model_drift.png

The drawn core (layout/core.tcl, ``make layout-png``):

.. image:: figures/core_layout.png

Application notes
-----------------

Reference decoupling
~~~~~~~~~~~~~~~~~~~~

In the integrate phase OUT follows VCM with a gain of C_SENSE/Cf, about
5.5, and follows VREFP with a gain of about one through Cref/Cf, so both
references must stay quiet to a few microvolts while OUT is sampled. The
benches decouple each with 100 nF behind 100 ohm. The clocked core draws
about 1 uA from VREFP, so VREFP sits about 90 uV low while the clock runs
and recovers with a 10 us time constant when it stops. Every figure above is
taken with VCM and VREFP settled to within a few microvolts, and the droop
is measured from 55 us after the clock stops.

Power-up
~~~~~~~~

Bring VCM and VREFP up with VDD or after it. VCM must never exceed
VDD + 0.3 V, because the wells of the auto-zero switch's inner legs sit on
VCM inside a deep n-well on VDD, a junction that forward-biases above that
and that no netlist holds.

The references settle with their own decoupling after power-up. With the
clock running from the start and both references ramped with VDD, VCM and
VREFP come within 5 uV of their final values at the 13th sample at tt,
ss_cold and ff_hot (records/power_up.txt, extracted core), so discard the
first 12 samples. OUT itself is within 25 uV (0.14 fF) of its settled value
from the ninth sample on, where the simulator's step control scatters it by
about that much. The benches instead hold CLK high until 105 us and take
the fourth sample after the clock starts, when VREFP has settled to the
load that the clock puts on it and both references move by under 5 uV a
period.

Stray capacitance
~~~~~~~~~~~~~~~~~

Stray capacitance on SENSE raises the finite-gain error by about 0.003 %
per pF (records/model_cps.txt). The gain figures above assume 10 pF. Keep
the bond pad and the trace to SENSE small, and shield SENSE with VCM or
ground rather than with a switching net, because charge coupled into SENSE
reads as signal.

Clock
~~~~~

Drive CLK at 100 kHz with a 50 % duty cycle, the only clock the benches
run. The settling figure leaves more than half of the 5 us integrate phase
in hand. Sample OUT at the end of the low phase, shortly before CLK rises.
An integrate phase held longer is a hold, whose droop is given above.

Autoranging
~~~~~~~~~~~

range_fsm (doc/range_fsm.rst) selects the feedback capacitor of a later bank
of 5, 50 and 150 pF from two comparators on OUT. It resets to 150 pF and
changes range on the rising edge of CLK. Its testbench and reset test pass
with no failure and no unknown output, and the stock OpenROAD flow for
sky130hd routes it with no violations, a worst setup slack of
1995.6 ns and a worst hold slack of 0.316 ns at the slow and fast
corners with a 5 % derate (CI, flow bench). The comparators and the bank
are not part of this IP yet.

What was not verified
---------------------

- The noise figures are estimates from .noise of held configurations. A
  transient run with seeded channel noise checks them for the input pair and
  mirror at tt only (records/noise_check.txt). No credit is taken for
  correlated double sampling.
- The core is extracted with capacitance only. Magic's rules count metal4
  over metal3 under each MIM top plate as coupling between the plates. The
  sign-off takes that count off Cos, Cc and the reset Miller bank, while
  Cref and Cf keep theirs, about 4.7 % of each, which the decks add to the
  die's Cref and to the gain's Cf (design notes, "MIM units extracted five
  percent large").
- Magic's extraction gives one terminal of each diffusion net with several
  devices the whole net's junction area on top of the others' own, so
  junction leakage and capacitance on such nets, N among them, are
  overstated by up to 1.75 times in every extracted run (design notes,
  "Leakage on N without the junction balance").
- The bias cell, phase generator, drivers and top-level wiring are not
  drawn. They run as schematics with estimated wire loads.
- Mismatch is sampled for the offset row, and for the droop in a record at
  ff_hot and at the worst skew (records/droop_mismatch.txt). The other rows run the
  nominal devices at the three corners, and the crossings of the corners
  only for the block benches, startup, stability and noise
  (records/crossings.txt).
- The process skews (fast nfet with slow pfet and the reverse) are run at
  85 C for the droop and the amplifier's offset alone (records/droop.txt,
  records/ota_skew.txt, and the droop_skew row of signoff/skew.toml).
- P1E and P1EB couple 0.29 and 0.52 fF to N and 0.85 fF each to OUT in the
  extracted core, and P1 and P1B 1.3 fF each to OUT, above the 0.3 fF aimed
  at. P1E and P1EB leave 0.23 fF unpaired on N, about 0.1 mV of offset, and
  the offset row holds.
- range_fsm is timed with the flow's nominal parasitics at the slow and fast
  Liberty corners. The Cf bank and its comparators are not built.
- The model's drift record covers the typical process only.
- The model takes q_inj and the leakage from whole-circuit runs, not from
  block runs as the specification asks, so its agreement with the circuit at
  Cx = Cref holds by construction and model_agreement checks the gain terms,
  not the injected charge.
