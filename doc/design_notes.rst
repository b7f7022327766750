Design notes
============

Each entry is a failure met while the readout was built, with its cause and
the fix. They are kept so that the same trap is not walked into twice.
Figures in an entry come from the run it names. Where it names none, they
come from ``signoff sim`` of the bench and corner named, on the schematic
netlists of that time; the current figures are those of the README.

Transfer points scattered by half a millivolt
---------------------------------------------

With ngspice's default relative tolerance the nine transfer points scattered
by up to 0.6 mV about a straight line, which read as 0.53 mV of INL, and the
output at dC = 0 moved by 0.4 mV between runs. The charge held on the sense
node is only as exact as the step control allows. The sign-off configuration
sets reltol to 1e-4, after which the same run gives 0.03 mV of INL. It costs
about three times the CPU time.

Output drifting for tens of microseconds after power-up
-------------------------------------------------------

At ff_hot the first settling and droop runs read 3.7 us and 3 mV. The output
crept upward by about 0.4 mV/us after the step had settled. The cause was not
leakage. Power-up draws a few tens of picocoulombs from the VCM pin, whose
100 ohm and 100 nF recover with a 10 us time constant, and in integrate OUT
follows VCM with a gain of C_SENSE/Cf, about 5.5. The whole-circuit benches
now measure in the fifth period, or start the hold after four periods, when
the reference is within microvolts. Settling then reads 1.35 us and droop
0.21 mV at ff_hot. The datasheet must state that VCM has to be quiet to a
few microvolts during an integrate phase.

Operating point of the integrate loop
-------------------------------------

The first stability run at tt put OUT 600 mV away from VCM in the integrate
configuration. The 1 Tohm resistor that gives N its DC path is as weak as the
simulator's default gmin of 1 pS across every junction, so the junctions on N
divided it down. With gmin set to 1 fS tt was mended, but at ff_hot OUT still
sat 1.38 V from VCM. Junction leakage on N is about 5 pA there (measured with
N forced to 0.6 V), and 5 pA across 1 Tohm is 5 V. The small-signal decks now
use 1 Gohm paths with gmin at 1 fS. The operating point then lands within
7 mV of VCM at every corner, the paths' pole sits below 10 Hz against a sweep
from 1 kHz, and their noise adds under 1 uV.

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

Noise above the plan's budget
-----------------------------

The first-cut OTA gave 1.53 fF at tt, 1.31 fF at ss_cold and 1.77 fF at
ff_hot against 1.0 fF (noise bench, schematic). The plan's budget of
2.5 kT/Cc for the amplifier assumed the input pair alone. Per-device
breakdowns from .noise (the bench's three configurations, run by hand with
per-device summaries at tt and ff_hot) showed three causes:

- Bias noise on VBP. It was half of the output noise power in the
  integrate configuration, most of it between 1 kHz and 1 MHz. The first
  reading put it on the tail, coupled onto N by the pair's gate
  capacitance; the attempts below show that it comes mainly through the
  second-stage load.
- The NMOS mirror of the first stage has a gm near 0.65 mS against 0.74 mS
  for the input pair, and the kit's nfet_01v8 gives a channel noise of
  about 2.4 times 4kT gm in this bias (a single device run at 37 uA), so
  the mirror was half of the reset-phase noise on Cos.
- In the reset phase the noise on Cos is flat to about 12 MHz, beyond the
  4.6 MHz unity-gain frequency: the nulling resistor and the second stage
  add noise above the crossover, and a larger Cc barely changes it
  (25 pF to 40 pF took 26.4 uV to 25.0 uV in a trial).

Attempt 1: an RC low-pass between the bias and the gates of the tail and the
second-stage load, RF of about 120 kOhm (res_high_po) and two pfet gate
capacitors of about 10 pF. The noise bench gave 1.42 fF at tt, 1.21 fF at
ss_cold and 1.60 fF at ff_hot, and the start-up figure rose from 3.3 us to
12.4 us at ss_cold with the 1 us ramp. The whole sign-off run then showed a
fault of the filter: droop at ff_hot rose from 0.21 mV to 0.46 mV, and the
gain error at tt moved from -0.041 % to +0.046 %. A probe run of the droop
bench showed the filtered gate 100 uV off its final value when the hold
began, settling with the filter's 2.4 us time constant. Each output step
kicks the slow node through the gate-drain capacitance of the second-stage
load, and the kick is still decaying at the end of the 5 us integrate phase.
A variant with only the tail filtered kept the droop at 0.24 mV but gave
1.55 fF at tt and 1.72 fF at ff_hot, no better than no filter: the bias
noise that matters reaches the output through the second-stage load, as a
current that the Miller loop refers to the input in proportion to
frequency, not through the tail. Attempt 1 was withdrawn.

Attempt 2 (in the schematics): the resistor removed and the two gate
capacitors kept as a bypass from VBP to VDD, so that VBP sees the bias
diode's 1/gm and about 20 pF, a pole near 1 MHz and a time constant of
about 0.2 us. The CI sign-off run of 2026-12-25 (schematic) gives noise of
1.47 fF at tt, 1.24 fF at ss_cold and 1.68 fF at ff_hot; droop is back at
0.21 mV at ff_hot, and start-up at ss_cold is 1.37 us with the 1 us ramp and
3.64 us with the 100 us ramp. The row stays in signoff/pending after this
second of three attempts; the figures of the whole run are in the README.

Trials for the next attempt (scratch netlists at tt, ss_cold and ff_hot,
not in the schematics, made with the filter of attempt 1): the same
filter with a 3 kOhm degenerated mirror, a pair with L = 1 um and bias
NMOS of four times the area reached 1.01 fF at tt, but the degenerated
mirror, and a mirror of lower W/L, put D1 above the tail at ff_hot, where the LVT pair leaves about 0.9 V
at the tail; the operating point then latched with OUT near ground. With
1 kOhm of degeneration the trial gave 1.10, 0.97 and 1.21 fF at tt,
ss_cold and ff_hot. Without degeneration, the filter with a shorter nulling
resistor (L = 3 um) and the L = 1 um pair gave 1.20, 1.07 and 1.28 fF; at
ff_hot the mirror is then half of the noise on Cos, because the bias current
there is about 48 % above tt. Meeting
1.0 fF at ff_hot needs more room under the tail (a pair with a higher
threshold at the tail, or a different first-stage load) or more first-stage
current against the 400 uA supply row.

Input pair short of gm at 70 uA
-------------------------------

With the plan's 70 uA in the first stage the unity-gain frequency stayed
under 3.2 MHz at ss_cold. The pfet_01v8_lvt pair only reaches a gm/Id of
about 15 at any practical size, so 0.7 mS needs about 50 uA a side. The
first stage runs at 100 uA and the second at 200 uA, which keeps the OTA
near 300 uA at tt. The wide pair brings 2.4 pF to 3.3 pF of input
capacitance against the 1.3 pF that the plan's beta of 0.17 assumed, so
beta times the unity-gain frequency at ss_cold is 0.57 MHz (by hand, from
the 3.44 MHz of the OTA block bench at ss_cold) against the
0.50 MHz that the settling budget needs.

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
