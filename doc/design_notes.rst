Design notes
============

Each entry is a failure met while the readout was built, with its cause and
the fix. They are kept so that the same trap is not walked into twice.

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

The first-cut OTA gave 1.53 fF at tt against 1.0 fF. A per-device breakdown
of the integrate-phase output noise showed the bias network reaching the OTA
through VBP (about half of the noise power) and the NMOS mirror of the first
stage (about a third). The plan's budget of 2.5 kT/Cc for the amplifier
assumed the input pair alone.

Input pair short of gm at 70 uA
-------------------------------

With the plan's 70 uA in the first stage the unity-gain frequency stayed
under 3.2 MHz at ss_cold. The pfet_01v8_lvt pair only reaches a gm/Id of
about 15 at any practical size, so 0.7 mS needs about 50 uA a side. The
first stage runs at 100 uA and the second at 200 uA, which keeps the OTA
near 300 uA at tt. The wide pair brings 2.4 pF to 3.3 pF of input
capacitance against the 1.3 pF that the plan's beta of 0.17 assumed, so
beta times the unity-gain frequency at ss_cold is 0.57 MHz against the
0.50 MHz that the settling budget needs.

Start-up fault read as a broken bench
-------------------------------------

The planted fault that cuts the start-up branch left the bias at a few pA,
and the start-up script printed no figure. signoff counts a missing figure as
an error of the bench, not a failed row, so the fault was not caught. A dead
or unsettled bias now reports the whole run after VDD reaches 90 % (60 us or
more), a lower bound that fails the 20 us row, and the fault is caught at
every corner.
