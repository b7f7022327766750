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

The row stayed in signoff/pending after the third attempt. Those three
attempts were judged with the old weights, which read about a fifth low
(next entry), so their figures are not comparable with the ones below.

Attempt 4 was sized from the budget of the charge-balance estimate. On the
first-cut core at ff_hot the N charge frozen when S_AZ opens carried 1.04 fC
of the 1.21 fC in all, and two things set it. The pair's 5.8 pF of gate
capacitance rode on the N island, and the unity-gain reset loop integrated
the amplifier's noise on only the 30 pF of Cc and the 35 pF load. Three
changes went in together, each tried alone first on copies of the noise
deck:

- The input pair is W = 200, L = 1 (Cin 0.3 to 0.5 pF against 3 to 4 pF).
  On its own this took ff_hot from 1.35 to 1.05 fF. Its flicker is counted
  in full from 1 kHz. The DC gain falls by about 6 dB (records/blocks.txt),
  and the gain error at tt moves from -0.047 % to about -0.07 %.
- A reset Miller bank CR of 30 pF (30 MIM units from Z to OUT through the
  transmission gate S_CR) is switched in with P1, so it is in while S_AZ
  opens and out by the time integrate starts. Its switch sits on Z, so its
  charge lands on the second stage only. The integrate loop keeps the 30 pF
  of Cc, and settling at ss_cold improved to 1.94 us because of the smaller
  Cin.
- A reset load of about 65 pF on OUT (an LVT PMOS gate, inverted from OUT
  to VDD at every corner, through four transmission gates on P1) halves the
  second stage's and the nulling resistor's noise that passes the reset loop
  past its unity-gain frequency.

Budget of attempt 4 at ff_hot on the schematic (``make noise-budget``,
records/noise_budget.txt), in fC at the output referred through Cf:

.. list-table::
   :header-rows: 1

   * - Contributor
     - N charge at S_AZ open
     - SENSE charge at S_X open
     - OUT in integrate times Cf
   * - S_X
     - 0.21
     - 0.32
     - 0
   * - Mirror M3 and M4
     - 0.33
     - 0.15
     - 0.22
   * - Input pair M1 and M2
     - 0.33
     - 0.09
     - 0.21
   * - S_AZ
     - 0.24
     - 0
     - 0
   * - Nulling resistor RZ and second stage M5
     - 0.27
     - 0
     - 0.11
   * - Bias cell
     - 0.10
     - 0.06
     - 0.09
   * - Total
     - 0.65
     - 0.38
     - 0.34

The CI sign-off run gave 0.85 fF at tt, 0.79 fF at ss_cold and 0.91 fF at
ff_hot on the schematic core, and 0.88, 0.82 and 0.96 fF on the extracted
core. records/crossings.txt gives 0.97 fF at the crossing of fast devices
with high passives at 85 C (ff_hot_rc_high), where the larger sense
capacitance raises the kT/C of SENSE. What is left is close to a floor: the S_X term is the kT/C of
SENSE itself, and the reset terms scale with 1/Cc of the reset loop, whose
area is already 60 pF of MIM.

Noise estimate a fifth low
--------------------------

The noise bench referred the voltage frozen across Cos and the voltage
frozen on SENSE to the input with the sense capacitance alone. The charge
balance of integrate gives more: Cos sits in series with the amplifier
input, so the charge on the N island reaches the output with
C_SENSE/Cos + Cin/(Cos + Cin), where C_SENSE is every capacitance on SENSE
including Cos (design review, finding S-14). A voltage on N alone is also
the wrong quantity, because the weight depends on where the noise enters.
A current across the channel of the pair device on N leaves the tail still,
so the gate capacitance of the pair (5.8 pF at W = 800, L = 2.5) is charged
with N and joins the frozen charge. A voltage in series with the same gate
does not charge it.

The bench (benches/noise.py) now runs each held configuration through
.noise with the frozen quantity itself as the output: a linear source that
sums every capacitance on the N island times the voltage across it, with
the pair's gate capacitances from the operating point, and the same for
the SENSE island. The N charge is weighted with C_SENSE/Cos - Cos/(Cos +
Cin), where Cos + Cin is measured on N with S_AZ open, the SENSE charge with
1, and OUT in integrate with Cf. Every term is taken with the die at Cref +
2 pF, where the sense capacitance and so every weight is largest, and the
table by contributor is printed with each run. On the first-cut core at tt
the schematic gave 1.14 fF against the 1.02 fF of the old weights, and 1.35 fF
at ff_hot. The bench's 1 Gohm DC paths stand for junction leakage and are
written noiseless. No credit is taken for correlated double sampling: every
integral starts at 1 kHz.

The row is stated on the schematic, so the bench runs the schematic core
and prints the extracted core's figure beside it (noise_extracted_ff).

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

At first the extraction was signed off as Magic gives it, and the
whole-circuit decks added the whole SENSE-to-REFD and SENSE-to-P
capacitance to the die's Cref and to the gain's Cf. Cos and Cc kept their
share, about 1.1 pF and 1.3 pF, which made the extracted noise and phase
margin slightly optimistic (design review, finding S-17).

The sign-off now simulates the project's own extraction,
build/core_extracted.spice, which the signoff configurations name with
``extracted``. ``make build/core_as_built.spice`` extracts the core with
``signoff extract``, extracts one unit of each size alone from
layout/mim_unit.tcl, and layout/as_built.py takes the unit's count times the
number of units off the wiring between the plates of Cos, Cc and the reset
Miller bank. What is left is real wiring and stays in the netlist, under
0.1 pF for each of them on the drawn core. signoff requires that this
netlist match the schematic and hold at least half of Magic's capacitance.
The first version took the count off Cref and Cf as well, and with the
reset Miller bank drawn the netlist held 3.9 pF of Magic's 8.1 pF, so
signoff refused it. Cref and Cf therefore keep their whole 245 fF, and the
fixture still adds it to the die's Cref and to the gain's Cf, because the
system calibrates the absolute Cref. Note that 5.5 fF of SENSE-to-REFD wiring
left out of the die's Cref would read as 1 mV of offset.

With ``extracted`` set, ``signoff extract`` stops when that file does not
exist yet, so the Makefile calls it with ``-D extracted=`` (the path is a
[vars] entry) to have Magic's own netlist written first.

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
the droop of the old sign. For that reason MBAL was later removed again
(see "Leakage on N without the junction balance").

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
equations in its docstring. ``benches/model.py`` fits A0, Cin and the
noise terms at the corner from block runs on the extracted core, and takes
q_inj and the leakage from whole-circuit runs, with q_inj solved so that the
model meets the circuit at Cx = Cref. It writes them to model_parameters.txt
in its run folder.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Parameter
     - Meaning
     - Run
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
     - whole-circuit run: reset held for 145 us with Cx at Cref, one
       integrate phase, sampled at 149.99 us, and q_inj solved so that the
       model's VOUT at Cx = Cref equals that sample
   * - i_leak_pos_a, i_leak_neg_a, v_hold_pos_v, v_hold_neg_v
     - drift current on Cf at the two full-scale outputs, and those outputs
     - whole-circuit run: hold at dC = +-2 pF from CLK falling at 145 us
       to 249.99 us, from its last 50 us
   * - t_int_s
     - time from S_AZ opening to the sample
     - the clock of the benches (4.97 us)
   * - v_amp_reset_v
     - amplifier noise sampled on Cos, in excess of kT/(Cos + Cin)
     - the noise bench's reset configuration, V(N) - V(SENSE)
   * - v_amp_out_v
     - amplifier noise at OUT in the integrate phase
     - the noise bench's integrate configuration

DRV returning before the switches closed
----------------------------------------

At the start of each reset DRV rose before P1 and P1E had closed S_X and
S_AZ (design review, finding S-18), so the drive step landed on SENSE and N
while they still floated. The phasegen_timing bench prints the margin as
drv_after_p1_ns, the DRV rise less the later of the P1 and P1E rises, both
at half the supply. It read -6.57 ns at ff_hot and -2.2 ns at ss_cold_1v98
(records/blocks.txt, records/crossings.txt). DRV's rising edge was timed by
the drive delay alone, two inverters of L = 10 after P2 falls, while P1 and
P1E follow the fall of P2 through the non-overlap feedback and the L = 12
lag chain. The two paths track differently over process and supply, and at
the fast corner the drive delay won.

DRV is now released by a gate that watches the switches. A NAND of P1 and
P1E reports that both are high, and two inverters of L = 3.8 delay that
report for margin. The release gate (MPR1 to MNR4) takes DRV high only when
the drive delay has ended and the delayed report is there, and it holds DRV
high after P1E falls in the next integrate phase. Only the drive delay takes
DRV low, so DRV still falls 20 ns or more after P2 rises. Because the rise
waits on P1 and P1E themselves, it follows the later of the two at every
corner, and the L = 3.8 stage sets how far behind. The phase_order row of
signoff/readout.toml holds drv_after_p1_ns to 5 ns or more at tt, ss_cold
and ff_hot, which is over three edges of the slower of P1 and P1E.

The signoff readout configuration supplies tgate only inside the core, so
the bench now writes out the S_X pair with the tgate cell's sizes instead of
instantiating the cell. R_SX reads the same as before at every corner.

The figures below come from these runs, each with its own ``--out`` folder:

- ``signoff sim benches/blocks.toml phasegen_timing --corner C`` for tt,
  ss_cold and ff_hot
- ``signoff sim benches/crossings.toml phasegen_timing --corner C`` for
  ff_hot_1v62, ss_cold_1v98, ss_cold_rc_low and ff_hot_rc_high
- ``signoff sim signoff/readout.toml phasegen_timing --corner C`` for tt,
  ss_cold and ff_hot, which gave the same figures and met the row

.. list-table::
   :header-rows: 1

   * - Corner
     - drv_after_p1_ns before (ns)
     - drv_after_p1_ns after (ns)
     - drv_delay_ns after (ns)
   * - tt
     - 0.21
     - 10.47
     - 36.94
   * - ss_cold
     - 11.37
     - 15.45
     - 46.24
   * - ff_hot
     - -6.57
     - 8.17
     - 32.89
   * - ff_hot_1v62
     - 0.46
     - 12.44
     - 45.08
   * - ss_cold_1v98
     - -2.2
     - 8.72
     - 31.00
   * - ss_cold_rc_low
     - 11.37
     - 15.45
     - 46.24
   * - ff_hot_rc_high
     - -6.57
     - 8.17
     - 32.89

The gaps, the P1E lead and its ratio to R_SX C_SENSE, the skews and the
edges moved by 0.01 ns or less, and drv_delay_ns by 0.12 ns or less. The
mean current of the generator and drivers rose by about 0.02 uA at tt and
0.11 uA at ff_hot.

Transient noise seeds that did not take
---------------------------------------

The first calibration runs of the transient noise check gave the same
samples for two different seeds. The header that ``signoff sim`` writes
sets ``.option seed=1``, and in ngspice 45 the first seed option of a deck
wins, while for reltol the last one does. Each run of benches/noise_check.py
therefore sets its own ``.option seed=N`` right after the title, ahead of the
header, and the record shows that the same seed repeats exactly and two seeds
do not correlate.

Leakage on N without the junction balance
-----------------------------------------

The droop row at ff_hot was met by a balance. The inner S_AZ legs had their
bodies on VSS and VDD, so their n+ and p+ junctions on N sat at full reverse
bias and leaked in opposite directions, and the pfet MBAL added p+ area on N
until the two nearly cancelled. The kit's junction leakage does not move with
the process corner, so no corner tested the ratio that the balance rested on.
On the extracted core at ff_hot the n+ junctions on N carried -38.8 pA and the
p+ junctions +44.9 pA, and with either kind doubled or halved the hold drooped
by 0.96 to 2.19 mV against the 0.5 mV row.

The four inner legs now have their bodies on VCM, and MBAL is removed. Their
nfets and dummies sit in one isolated p-well, a deep n-well under the four
rows inside an n-well ring on VDD, and their pfets in an n-well of their own on
VCM, 4.5 um from the deep n-well. The open leg has no drain-source voltage,
and its junctions on N see only N - VCM, which is the amplifier's input
offset. In the nominal runs that offset is -5.2 mV at ff_hot. Near zero bias a
junction conducts its saturation current divided by the thermal voltage per
volt, so both junction kinds on N now carry current into N, 1.78 pA per mV of
offset in all. The net current is no smaller than the balance left, but
doubling or halving either kind moves the droop by 0.13 mV at most. Note that
the leakage on N now follows the amplifier's input offset, systematic and
random, instead of the ratio of n+ to p+ leakage.

The hold of the droop bench at ff_hot, split by benches/droop_record.toml
(``make droop-record``, records/droop.txt) after the change and by the same
benches on commit 630b57b before it, in mV at OUT for the positive and the
negative full scale:

.. list-table::
   :header-rows: 1

   * - Figure
     - Before, with MBAL
     - After
   * - Droop bench, change of OUT
     - -0.116, +0.011
     - +0.009, +0.113
   * - Same hold with 1 mohm references
     - -0.258, -0.234
     - -0.384, -0.344
   * - Reference recovery (the difference)
     - +0.142, +0.245
     - +0.393, +0.457
   * - Junction current into N, n+ and p+ (pA)
     - -38.8, +44.9
     - +5.4, +3.7
   * - Largest droop with n+ or p+ on N doubled or halved
     - 2.19
     - 0.24

At tt the hold with stiff references moves OUT by 4 uV or less, before and
after, so the 0.12 mV that the droop bench shows there is the references
recovering. At ff_hot the recovery grew with the change. The fixture holds VCM
at 0.6 V while VDD is still 0 at t = 0, and in that operating point the core
draws 128 uA from VCM against 69 uA before. The reference is still recovering
when the hold starts, VCM rises by 76 to 97 uV during the hold, and OUT
follows it with a gain of about 5. This recovery now nearly cancels the
leakage part, so read the droop row together with records/droop.txt. The
p-well on VCM sits in a deep n-well on VDD, a junction that the extraction
leaves out, so VCM must not exceed VDD by a diode drop during power-up.

The nominal offset rose, because the inner nfets no longer have body effect
and carry more channel charge when S_AZ opens. ``signoff sim
signoff/readout.toml offset --samples 0`` gave 0.53 and 0.83 mV at tt, 0.19
and 0.46 mV at ss_cold, and 1.03 and 1.33 mV at ff_hot, before and after.
Thirty mismatch samples at ff_hot give 1.57 mV for the mean magnitude plus
3 sigma, against 1.31 mV in the CI run of the README, within the 2 mV row.

The junction areas on N in the extracted core come from Magic's ext2spice as
``signoff extract`` runs it, on a flattened copy of the GDS and without the
distributed-junction option -d. signoff only renames the nets. A flat extraction of build/core.gds run by hand
(flatten, extract all, ext2spice lvs with hierarchy off) gives the same ad,
as, pd and ps for every transistor as build/extracted/core.spice. For a
transistor whose two diffusions are on one net, such as a dummy, Magic's
extractor writes no area for the first terminal. ext2spice then gives the
first such terminal on a net the net's whole n+ or p+ area and perimeter,
and every other terminal keeps its own. On N one n dummy had as = 11.6 um2
and one p dummy as = 16.82 um2, each the whole net, on top of every
terminal's own area. ``ext2spice -d`` (distributed junctions) gives the drawn
areas:

.. list-table::
   :header-rows: 1

   * - Junctions on N before the change
     - n+ (um2)
     - p+ (um2)
   * - Drawn
     - 11.6
     - 16.82
   * - signoff extract, and Magic by hand on the flattened GDS
     - 20.3
     - 28.13
   * - Magic by hand, flattened, ``ext2spice -d``
     - 11.6
     - 16.82
   * - Magic by hand on the hierarchical GDS
     - 11.6
     - 22.04

After the change N has 11.6 um2 of each kind drawn and 20.3 um2 extracted,
so the junction currents on N above and in records/droop_scaling.txt are about 1.75
times what the drawn junctions leak.

The shorter input pair (attempt 4 of "Noise above its budget") moved the
amplifier's offset at ff_hot from -5.2 mV to -9.1 mV, and with it N - VCM.
On the final core ``make droop-record`` gives 16.2 pA into N as extracted
(9.9 pA n+ and 6.3 pA p+), a leakage part of about 0.71 mV over the hold,
and 0.78 and 0.61 mV with the n+ or the p+ leakage on N doubled, above the
0.5 mV row. The droop row itself holds at 0.338 mV (CI sign-off run),
because the references' recovery offsets part of the leakage. The item stays
in signoff/pending. Fewer or smaller inner legs, or a first stage whose
systematic offset is nulled at ff_hot, would shrink it, and the extraction's
junction areas overstate it by about 1.75 times.

Held decks without an operating point
-------------------------------------

The reset Miller bank (ZR) and the reset load (LR) float in integrate, which
is intended: they keep their reset voltages. In the held integrate decks they
left ngspice without a clean operating point. The model bench needed gmin
stepping at its tight tolerances, which its log check counts as a failure,
and at slow devices with low passives the stability and noise benches put OUT
0.8 V away from VCM. The held decks now tie ZR to Z and LR to OUT for the
operating point (records/crossings.txt runs at every crossing).

The first CI run of the new core then failed the stability row at ff_hot on
its own guard: OUT sat 25 mV from VCM in the held integrate deck, more than
the 20 mV allowed. The leakage into N, 16 pA as extracted, flows through the
1 Gohm DC path from OUT to N. The stability bench now uses 100 Mohm, which
leaves the loop at its crossover alone. The noise bench keeps 1 Gohm, because
that path closes a loop of its own with S_AZ open and a smaller resistor
moves it up into the noise band, and it allows 50 mV instead.

Droop read on references still settling
---------------------------------------

The droop row at ff_hot read 0.338 mV, but part of that was the fixture. The
references started at their final values while VDD was still 0, the core
then drew charge from VCM through the 100 ohm, and the hold began at 45 us,
four and a half time constants later. VCM still rose by up to 99 uV during
the hold, and OUT follows VCM with a gain of about 5 in integrate, so the
references' recovery cancelled about half of the leakage at ff_hot and added
0.12 mV at tt, where the junctions leak almost nothing.

VCM and VREFP now ramp with VDD, as a system reference powered from the same
supply does. Every clocked bench holds CLK in reset until 105 us, when the
references are within a few microvolts of their final values, and takes its
sample at the end of the fourth integrate (139.99 us). Each prints how far
VCM and VREFP moved over its last period (vcm_move_uv, vrefp_move_uv), under
5 uV in the offset bench. The clocked core draws about 1 uA from VREFP, about
90 uV across the 100 ohm, and that stops with the clock. The droop bench
therefore measures its 100 us hold from 55 us after CLK stops, once VREFP
has settled again, and prints the references' motion during the hold.

The 100 us of reset cost little CPU time only with long steps, so the decks
give `tran` a maximum step of 0.5 us. The offset at tt moved by 1.4 uV
against a 20 ns maximum step. The settling time moved by 60 ns, so the
settling bench also sets trtol=1, which brings it within 10 ns of a 2 ns
maximum step at a third of that run's CPU time.

With the clock running from power-up, VCM and VREFP come within 5 uV of
their final values after the number of samples that records/power_up.txt
gives at each corner, and the datasheet asks you to discard that many.

Droop at the process skews and with mismatch
--------------------------------------------

With the references settled, the droop is the junction leakage on N, and the
junctions on N sit at N - VCM, which is the amplifier's input offset. The
review of the noise fix found the systematic part of that offset large at
ff_hot (-9.1 mV) and larger at fast nfet and slow pfet, 85 C and 1.98 V
(-32.8 mV), where the hold drooped 2.5 mV. The second stage M5 was an
nfet_01v8 of W = 1400 L = 1 in weak inversion, the mirror an nfet_01v8_lvt
of W = 28 L = 4 in moderate inversion. O1 sits at VGS5 and D1 at VGS3, and
their difference, divided by the first stage's gain of about 30, is the
offset. The two device types and inversion levels move apart with process
and temperature, and at the hot corners the mirror's VGS also eats the
headroom of the input pair, which lowers the first stage's gain.

Attempt 1 is the previous entry: the wells of the inner S_AZ legs on VCM,
which made the leakage follow the offset.

Attempt 2 gave M5 the mirror's device type, length and current density,
so that VGS5 followed VGS3. The systematic offset fell under 0.05 mV at
every skew, but M5 left weak inversion. The gain at the 0.15 V output fell
far under the 70 dB budget of the INL, the reset loop's phase margin needed
a nulling resistor of twice the value, and the mirror's higher gm raised the
noise at fast devices with high passives above the 1.0 fF row. It was
withdrawn.

Attempt 3 moves both devices part of the way, and takes most of the
leakage off N:

- The mirror is W = 40 L = 4 (W/L 10), which lowers D1 by about 45 mV and
  keeps the input pair in saturation at every skew.
- M5 is W = 360 L = 1, a quarter of its width, which raises VGS5 by about
  60 mV and keeps it near weak inversion.
- The inner S_AZ legs are NMOS alone at half width (cells/nswitch.sch),
  with their half-size dummies. Near VCM the PMOS of a transmission gate
  carries little current, so the leg resistance barely changes, and N now
  has 5.8 um2 of n+ and no p+ as drawn, against 11.6 um2 of each before.

The systematic offset is then 4.1 mV at most, at fast nfet and slow pfet,
85 C and 1.98 V, and 3.3 mV at ff_hot (records/ota_skew.txt). The noise is
0.90 fF at ff_hot (records/noise_budget.txt) and 0.98 fF at fast devices
with high passives (records/crossings.txt), where the bias noise that the
first stage's imbalance turns into a differential signal is smaller than
before. The gain at the 0.15 V output is 57.5 dB at ff_hot
(records/blocks.txt), under the 70 dB budget as before, and the INL row
holds.

On the extracted core the leakage into N is now 0.56 pA per mV of N - VCM
at 85 C, against 1.74 pA/mV before (records/droop_scaling.txt), and with the
references settled the hold droops:

.. list-table::
   :header-rows: 1

   * - Case (records/droop.txt, droop_scaling.txt, droop_mismatch.txt)
     - N - VCM (mV)
     - Droop (mV)
   * - tt
     -
     - 0.0012
   * - ff_hot
     - -3.3
     - 0.048
   * - fast nfet, slow pfet, 85 C, 1.98 V
     - -4.2
     - 0.059
   * - fast nfet, slow pfet, 85 C, 1.62 V
     -
     - 0.031
   * - slow nfet, fast pfet, 85 C, 1.98 V and 1.62 V
     -
     - 0.005 and 0.015
   * - n+ leakage on N doubled, ff_hot and the worst skew
     -
     - 0.132 and 0.149
   * - twelve mismatch samples, abs(mean) + 3 sigma, ff_hot and the worst skew
     -
     - 0.129 and 0.131

N carries 5.8 um2 of n+ as drawn and 10.15 um2 as extracted (the
junction-area item in signoff/pending), so the extracted runs overstate the
leakage. The worst skew, fast nfet and slow pfet at 85 C and 1.98 V, is the
droop_skew row of signoff/skew.toml, which CI runs.

The inner legs' P1E and P1EB gates no longer balance their coupling to N:
0.29 and 0.52 fF in the extracted core (records/coupling.txt), 0.23 fF
unpaired, which adds about 0.1 mV to the offset at every corner.

Model noise deck without the reset ties
---------------------------------------

``make model-records`` lost its drift parameters at -20 C and 0 C after
attempt 3 of the previous entry: the model bench's noise deck, which takes
benches/noise.spice as it stands, found no operating point in integrate and
ngspice's transient start left OUT about 1 V from VCM. The held decks of the
noise and stability benches already tie the reset Miller bank and the reset
load, which float in integrate, to the nodes they join in reset. The model
bench now adds the same two noiseless 1 Gohm ties to that deck.

DRV release latch flipped by a simulator step
---------------------------------------------

With the references settled, one of the nine transfer points at ss_cold read
0.67 V instead of 0.83 V. In that run DRV fell 25 ns before P1, so the drive
step met S_X still closed. The release latch of the phase generator
(drv_gate and drv_gate_b) flipped within a single 2 ns time step while none
of its inputs moved, which no circuit does. The step came about 9 ns before
P1 fell, while the slow P1 delay chain switched, and a latch that
regenerates in about 0.1 ns has a second solution for a 2 ns implicit step,
which the solver found. Another maximum step, another integration method and
trtol=1 each moved the failure to another point instead of removing it, and
10 fF on each latch node still let it happen in three periods of the
power-up run at ss_cold. Each latch node now has 50 fF (CH1 and CH2 in
cells/phasegen.sch, to be drawn as MIM), which slows DRV's edges by about
a nanosecond. After that the transfer points at the three corners, the
power-up runs and the CI run show no such period.
