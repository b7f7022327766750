Design notes
============

Each entry is a failure met while the readout was built, with its cause and
its fix, so that you do not walk into the same trap twice. A figure in an
entry comes from a CI sign-off run or a record under records/, which the
entry names. Trials that no record holds are described without figures. The
current figures are those of the README.

Transfer points scattered by half a millivolt
---------------------------------------------

With ngspice's default relative tolerance the nine transfer points scattered
about a straight line by a large part of a millivolt, which read as INL, and
the output at dC = 0 moved between runs. The charge held on the sense node is
only as exact as the step control allows. The sign-off configuration sets
reltol to 1e-4, after which the scatter lies far below the INL row. It costs
about three times the CPU time.

Output drifting for tens of microseconds after power-up
-------------------------------------------------------

At ff_hot the first settling and droop runs failed their rows, because the
output crept upward after the step had settled. The cause was not
leakage. Power-up draws a few tens of picocoulombs from the VCM pin, whose
100 ohm and 100 nF recover with a 10 us time constant, and in integrate OUT
follows VCM with a gain of C_SENSE/Cf, about 5.5. The whole-circuit benches
now measure in the fifth period, or start the hold after four periods, when
the reference is within microvolts, and both rows are met. The datasheet
must state that VCM has to be quiet to a few microvolts during an integrate
phase.

Operating point of the integrate loop
-------------------------------------

The first stability run at tt put OUT hundreds of millivolts away from VCM
in the integrate configuration. The 1 Tohm resistor that gives N its DC path is as weak as the
simulator's default gmin of 1 pS across every junction, so the junctions on N
divided it down. With gmin set to 1 fS tt was mended, but at ff_hot OUT was
still far from VCM. Junction leakage on N is a few pA there, which across
1 Tohm is volts. The small-signal decks now use 1 Gohm paths with gmin at
1 fS. The operating point then lands within the 20 mV that the benches check
at every corner, the paths' pole sits below 10 Hz against a sweep from 1 kHz,
and their noise is negligible.

Missing AC source in the noise deck
-----------------------------------

ngspice aborts a noise analysis whose input source has no AC value, and a
save list that names only nodes leaves the noise analysis with no data. The
VCM reference source carries ac 1 (it only serves as the analysis input) and
the noise deck saves everything.

Symbol pin directions stop the core netlist
-------------------------------------------

xschem exited 10 on the core while writing a complete netlist, because the
hand-made core symbol declared the clock pins inout where the schematic has
them as inputs. The Makefile treats any non-zero exit as a failure, so the
symbol was mended rather than the exit code ignored.

A bench cannot instantiate a cell inside another
------------------------------------------------

The first start-up bench loaded the bias with the OTA alone. signoff hands a
deck only the listed cells, and the OTA lives inside the core, so the run
stopped on an unknown subcircuit. The bench now loads the bias with the core
held in reset, which is the real load. Block benches of cells inside the core
run from their own configuration (benches/blocks.toml).

Noise above its budget
----------------------

The first-cut OTA missed 1.0 fF at every corner. A budget of 2.5 kT/Cc for
the amplifier assumes the input pair alone. Per-device summaries from
.noise of the bench's three configurations showed three causes: bias noise
on VBP, the first-stage NMOS mirror (a gm near that of the pair, with the
kit's channel noise well above 4kT gm), and noise on Cos that stays flat to
about 12 MHz, past the unity-gain frequency, from the nulling resistor and
the second stage.

Attempt 1 put an RC low-pass of about 120 kOhm and 20 pF between the bias
and the gates of the tail and the second-stage load. It lowered the noise a
little, but droop at ff_hot doubled, close to its limit, and the gain error
at tt moved. Each output step kicks the slow node through
the gate-drain capacitance of the second-stage load, and the kick was still
decaying when the hold began. The attempt was withdrawn.

Attempt 2 removed the resistor and kept the two gate capacitors as a bypass
from VBP to VDD, a pole near 1 MHz. The CI sign-off run of 2026-12-25 on
the schematic gave 1.47, 1.24 and 1.68 fF.

The estimate of attempt 2 was itself low. The bench adds the noise frozen on
Cos when S_AZ opens and the noise frozen on SENSE when S_X opens as
independent, which holds only when S_X opens five or more SENSE time
constants later. P1E led P1 by about 3 ns against a time constant of 5 ns
at tt and 10 ns at ss_cold, so the two samples were correlated, and the
honest figures were higher still (design review, finding S-1). The phase
generator bench now prints the gap against R_SX C_SENSE at every corner.
The first fix, delay inverters of L = 8 in the P1E path, was sized for an
S_X of about 300 ohm. The bench measured 705 ohm at ss_cold
(records/blocks.txt) (S_X is an NMOS
with 1.02 V of gate drive at 1.62 V, and its PMOS is off near VCM), so the
time constant was 21 ns and the gap only about three of them, and not five
at any crossing either. The inverters now have L = 12, which gives six time
constants or more at every corner and crossing (records/blocks.txt,
records/crossings.txt).

Attempt 3 was sized from the budget below, taken at ff_hot. Four changes
went in together, and each was tried alone first on copies of the noise deck:

- The mirror is nfet_01v8_lvt W = 28 L = 4, a lower gm at a VGS that keeps
  D1 0.21 V under the tail at ff_hot (records/blocks.txt). Mirrors of still
  lower gm put D1 so close to the tail there that the pair left saturation
  and the output noise rose sharply.
- The bias cell's NMOS have 16 times their area (MN1 W = 20 L = 8, the
  largest flicker source at OUT), the VBP unit has four times (W = 40 L = 4),
  and the reference is about 40 uA at tt (R1 L = 15), so that the tail's
  current noise is smaller against its current. The tail is now 3 units and
  the second-stage load 4.
- Cc is 30 pF, and the nulling resistor is L = 2.5 (about 0.6 kOhm, just
  above 1/gm5), which cut its share of the noise on Cos and raised the
  phase margin.
- A low-pass on the gate of the second-stage load alone, and one on the
  tail alone, were tried and left out. A noise-free source on the tail's
  gate removed most of the bias noise at OUT, where one on the load's gate
  removed none, so the bias noise reaches OUT through the tail, which the first stage's systematic
  imbalance (D1 against O1) turns into a differential signal. It lies
  between 1 kHz and 1 MHz, below any corner that an on-chip RC can reach
  without adding its own kT/C.

Two sizings on the way came too close to other rows. With 3 tail units and
Cc of 35 pF, settling at ss_cold came within a tenth of a microsecond of its
limit. With 4 tail units and 3 load units, the phase margin at ss_cold came
within a few degrees of its limit. The committed sizing (3 tail units,
4 load units, Cc 30 pF) keeps margin on both rows.

Noise budget of attempt 3 at ff_hot, from ``make noise-budget``
(records/noise_budget.txt, schematic), in percent of the noise power of each
configuration:

.. list-table::
   :header-rows: 1

   * - Contributor
     - Reset, V(N) - V(SENSE), 30.1 uV
     - S_AZ open, V(SENSE), 16.4 uV
     - Integrate, V(OUT), 103 uV
   * - Bias cell
     - 0.9
     - 0.1
     - 40.0
   * - Mirror M3 and M4
     - 28.4
     - 0.1
     - 26.9
   * - Input pair M1 and M2
     - 31.4
     - 5.4
     - 23.7
   * - Nulling resistor RZ
     - 12.1
     - 0
     - 3.2
   * - Second stage M5
     - 10.2
     - 0
     - 3.2
   * - S_X
     - 7.7
     - 59.1
     - 0
   * - S_AZ
     - 6.7
     - 0
     - 0
   * - Drivers and S_P
     - 0.7
     - 33.4
     - 0.1

The row stays in signoff/pending after the third attempt. The figures of
the CI run are in the README. What is left at ff_hot is the amplifier's own
noise sampled on Cos (pair and mirror, about kT/Cc times five) and the bias
noise through the tail. Meeting 1.0 fF there needs either more first-stage
current than the 400 uA supply row leaves, or a first stage whose balance
does not depend on the mirror's VGS (a cascoded or folded first stage).

Input pair short of gm at 70 uA
-------------------------------

With 70 uA in the first stage the unity-gain frequency stayed under
3.2 MHz at ss_cold. The pfet_01v8_lvt pair only reaches a gm/Id of about 15
at any practical size, so 0.7 mS needs about 50 uA a side, and the first
stage has run at 100 uA or more since. The wide pair brings a few pF of input
capacitance, more than a beta of 0.17 assumes, so the unity-gain frequency at
ss_cold must carry the difference (records/blocks.txt).

Start-up fault read as a broken bench
-------------------------------------

The planted fault that cuts the start-up branch left the bias at a few pA,
and the start-up script printed no figure. signoff counts a missing figure as
an error of the bench, not a failed row, so the fault was not caught. A dead
or unsettled bias now reports the whole run after VDD reaches 90 % (60 us or
more), a lower bound that fails the 20 us row, and the fault is caught at
every corner.

Core netlist not rebuilt after a child changed
----------------------------------------------

The core netlist carries the OTA and the switches, but make only knew its
own schematic, so a change to the OTA left the old OTA in build/core.spice
and the noise bench printed the old figure. The core netlist now depends on
the schematics of its children.

Offset mean from the auto-zero switch
-------------------------------------

At ff_hot most of the 30-sample offset was its mean (design review,
finding S-3). ``make offset-split``
(records/offset_split.txt, schematic) reruns the nominal offset with one
switch group at a time replaced by a charge-free ideal switch, which shows
each group's share. At ff_hot, S_AZ gives 0.83 mV of the 0.87 mV nominal
offset, and S_X, S_P and S_FB give 0.03, 0.03 and -0.01 mV. S_AZ opens
first, and by hand about a sixth of the channel charge of its four inner
legs is left on N after the half-size dummies have taken theirs back. On
the extracted core the 30-sample figure at ff_hot is above the 1.2 mV that
was aimed at for margin and within the 2 mV limit (CI run in the README).
The schematic was not run again with the final phase generator. For more
margin, resize the N-side dummies of the inner legs against
this split, because the other switches barely matter.

Wrong block edited by a schematic script
----------------------------------------

A script that set a size in a schematic by matching from the device's name
to the next closing brace ran past a resistor, whose block ends on the same
line as its last attribute, and also changed the next device (the start-up
pull-up and a bypass capacitor). The netlists were diffed against the
intended change and both were restored. Edit xschem blocks only up to the
next component line.

MIM units extracted five percent large
--------------------------------------

The first extraction of the drawn core put about 5 % of Cf between SENSE
and P, and as much of Cref between SENSE and REFD, so against the model's
Cf the extracted core has a gain error of about -5 %. Magic's SKY130 rules charge metal4 over
metal3 at 84 aF/um2 and keep the MIM top plate on a plane of its own, so
they count the metal4 that covers each top plate as coupling to the bottom
plate, although the top plate lies between the two and carries that field.
Extracted alone (``make mim-unit``, records/mim_unit.txt), one 0.25 pF unit
of the kit's generator gains 11.4 fF this way and one 1 pF unit 43.9 fF,
which accounts for nearly all of each array's wiring. The rest is real
wiring and fringe to the neighbours.

The extraction is signed off as Magic gives it. The whole-circuit decks take
Cref and Cf as built: ``make build/core_as_built.spice`` sums the extracted
capacitance between SENSE and REFD and between SENSE and P
(layout/as_built.py), and the fixture adds it to the die's Cref and to the
Cf of the ideal gain, because the system calibrates the absolute Cref. On
the schematic the decks set both to zero. The simulated Cf, Cref, Cos and Cc
are therefore about 4.7 % above what the top plates give in silicon, which
makes the extracted settling and noise figures slightly pessimistic. Note
that 5.5 fF of SENSE-to-REFD wiring left out of the die's Cref would read
as 1 mV of offset.

GDS written after a DRC style change loses the resistor marker
--------------------------------------------------------------

After ``drc style drc(full)``, Magic's ``gds write`` uses the DRC output
style, which drops the resistor marker layer (86/20), so the nulling
resistor extracted as a generic poly resistor and LVS failed. Write the GDS
before you change the DRC style. The layout scripts never change it.

Phase-line coupling set by the auto-zero switch itself
------------------------------------------------------

The drawn core was meant to keep every coupling from a phase net to N, SENSE
and OUT under 0.3 fF (``make coupling``, records/coupling.txt). The wiring
adds little, because each phase runs beside its bar between VSS shields, but
P1E and P1EB still couple about 1 fF each to N and to OUT. That is the
fringe from the source and drain contacts to the gates of the four S_AZ legs
and their dummies, which grows with the switch width that the reset-loop
pole needs. Metal over only the middle of each contact row lowers it a
little. Because P1E and P1EB move in opposite directions and couple
almost equally, the unpaired part is under 0.1 fF, and the offset row holds
on the extracted core. The 0.3 fF aim stays open in signoff/pending. Going
further needs a narrower S_AZ, which moves its pole toward the crossover.

Droop hidden by the simulator's gmin
------------------------------------

The droop row passed at ff_hot for as long as the whole-circuit decks ran
with ngspice's default gmin. The model's hold runs then showed a drift that
hardly changed between -20 C and 85 C, which junction leakage cannot do.
gmin puts 1 pS across every junction, so each junction on N and SENSE near
0.6 V carried a fixed current of about half a picoampere, opposite to the
real leakage at ff_hot. With gmin at 1 fS (benches/fixture.spice) the real
leakage showed and the droop at ff_hot exceeded its limit. In the kit's
junction models an n+ junction leaks somewhat more than a p+ junction of
the same size, at every process corner, and S_AZ puts equal n+ and p+ area
on N, so the net current flows out of N. Charge on N reaches OUT at
(Cx + Cref + Cps + Cf + Cos)/(Cos Cf), about 0.38 mV/fC, because Cos itself
must be recharged through Cf.

The fix is a p+ leakage balance on N (MBAL), a pfet_01v8 of W = 9 with both
diffusions on N and its gate and n-well on VDD. Its channel never conducts
and it injects no clock charge, and its p+ junctions leak into N about as
much as the excess n+ leaks out. The ratio of n+ to p+ leakage in the
models changes little with temperature and not at all with the process
corner, so the balance holds over the temperature range, and below 50 C
the leakage is smaller by orders of magnitude anyway. The droop at the three
corners is in records/corners.txt. Note that silicon need not share the
models' ratio, and a die whose n+ junctions leak more than modelled shows
the droop of the old sign.

Measures that keep seven digits
-------------------------------

The first fit of the model read A0 and Cin from the change of N and SENSE
when a test charge moves OUT by a full-scale step in the held integrate
configuration. N moves only about 21 uV there, and ngspice keeps the result
of a ``meas`` to seven significant digits, so the 0.6 V node came back in
steps of 0.1 uV. That is a quarter of a percent of the step, which left Cin
uncertain by about 0.2 pF. The held run now measures behavioural copies of N and
SENSE less VCM, scaled by 1000, which keep the digits, with reltol at 1e-7.
The test-charge edge then stopped the run with "timestep too small" when it
rose in 0.1 us. A 1 us edge with abstol at 1e-14 runs in about 9 s.

Model parameters
----------------

The model (model/readout_model.py) uses the parameters below, with the
equations in its docstring. ``benches/model.py`` fits each one at the
corner from a block run on the extracted core, and writes them to
model_parameters.txt in its run folder.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Parameter
     - Meaning
     - Block run
   * - cref_f, cf_f, cos_f
     - Cref, Cf and Cos as built
     - the corner's MIM unit times the unit count, plus the extracted
       capacitance between their nets
   * - cps_f
     - stray on SENSE besides Cx, Cref, Cf and Cos
     - the die's 10 pF, the top-level wire, and the extracted capacitance
       from SENSE to every other net
   * - a0_pos, a0_neg, cin_pos_f, cin_neg_f
     - large-signal amplifier gain and input capacitance, output above and
       below VCM
     - held integrate configuration, a test charge that moves OUT by
       +-0.34 V, from the changes of OUT, N and SENSE
   * - q_inj_c
     - charge left on SENSE when the reset phase ends, referred to Cf
     - reset held for 45 us with Cx at Cref, one integrate phase, sampled
       at 49.99 us
   * - i_leak_pos_a, i_leak_neg_a, v_hold_pos_v, v_hold_neg_v
     - drift current on Cf at the two full-scale outputs, and those outputs
     - hold of 100 us at dC = +-2 pF, from its second half
   * - t_int_s
     - time from S_AZ opening to the sample
     - the clock of the benches (4.97 us)
   * - v_amp_reset_v
     - amplifier noise sampled on Cos, in excess of kT/(Cos + Cin)
     - the noise bench's reset configuration, V(N) - V(SENSE)
   * - v_amp_out_v
     - amplifier noise at OUT in the integrate phase
     - the noise bench's integrate configuration
