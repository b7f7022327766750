# ButtonCellPressureReadout

ButtonCellPressureReadout is a switched-capacitor capacitance-to-voltage
readout for SKY130, meant for a wearable respiration and pulse patch that
reads a bonded MEMS capacitive pressure die. The die Cx and an on-chip
reference Cref are stepped in opposite directions by VP, and the charge
difference is integrated on Cf, so the output sampled at the end of each
integrate phase is

    VOUT = VCM + VP (Cx - Cref) / Cf        VP = 0.9 V, VCM = 0.6 V, Cf = Cref = 5 pF

which is +-0.36 V about 0.6 V for +-2 pF (+-2000 mTorr at 1 fF/mTorr). The
amplifier offset and the reset level are stored on a 25 pF capacitor in
series with the amplifier input, so the output offset needs no trim. The
circuit runs from one 1.8 V supply (1.62 V to 1.98 V, -20 C to 85 C) and a
100 kHz clock, and takes VCM and VP from the system reference on its VCM
and VREFP pins.

The design is a port of the charge-difference integrator of Cho and Wise,
"A high-performance microflowmeter with built-in self test". The three
changes from the published 3 um design are in the port note
(doc/port_note.rst).

## Block diagram

    CLK --> phasegen --P1 P1E P2 (and bars)----------------------+
               |DRVB            |DRV                              |
       VREFP-->driver        driver<--VREFP                       |
               |EXC             |REFD                             v
     off-chip  Cx ==== SENSE --------------------------------> core --> OUT (35 pF)
     die       10 pF stray to ground                           ^   ^
                                                bias --VBP-----+   +-- VCM

    core:  SENSE -S_X(P1)- VCM        SENSE =Cos= N -> OTA(-), OTA(+) = VCM
           N -S_AZ(P1E)- OUT          SENSE =Cf= P,  P -S_P(P1)- VCM,  P -S_FB(P2)- OUT
           SENSE =Cref= REFD          S_AZ is a T-switch whose middle node goes to VCM when open

| Block | File | Content |
|---|---|---|
| bias | cells/bias.sch | Beta multiplier with a start-up branch, res_high_po resistor, 10 uA reference |
| ota | cells/ota.sch | Two-stage Miller OTA, pfet_01v8_lvt input pair, 25 pF MIM Cc with a res_high_po nulling resistor |
| tgate, tgate_lvt | cells/tgate.sch, cells/tgate_lvt.sch | Transmission gates with half-size dummies; the LVT one is S_FB |
| core | cells/core.sch (typed by cells/gen_core.py) | OTA, S_X, S_AZ, S_P, S_FB, Cos (25 x 1 pF), Cf and Cref (20 x 0.25 pF each), 30 dummy units |
| phasegen | cells/phasegen.sch | Non-overlapping phase generator from CLK, cross-coupled NOR with delay chains |
| driver | cells/driver.sch | Inverter supplied from VREFP with an LVT pull-up, so its output swings 0 to VREFP |
| readout | spice/readout.spice | Top level, pins VDD VSS VCM VREFP CLK EXC SENSE OUT |

Every leaf cell is an xschem schematic with the reason for each size beside
the device and its estimated wire loads kept apart from the devices. The top
level is hand-written SPICE.

## Phases

CLK high is reset (phase 1) and CLK low is integrate (phase 2). In reset
the OTA is a unity-gain follower, Cos stores its offset, and SENSE and P sit
at VCM. When CLK falls, P1E opens S_AZ first and P1 then opens S_X and S_P.
After a non-overlap gap P2 closes S_FB, and 20 ns or more later DRV falls,
which takes EXC to 0 and REFD to VREFP. The loop then holds SENSE at VCM and
moves VP (Cx - Cref) onto Cf. A hold is phase 2 with CLK held low.

## Results

Every figure below comes from `signoff run signoff/readout.toml` on the
schematic netlists (no layout is drawn yet), with the whole circuit on
transistors. Offset is |mean| + 3 sigma of 30 mismatch samples. Noise is an
estimate from .noise of three held configurations plus sampled kT/C, because
ngspice has no periodic noise analysis and its devices are silent in
transient.

RESULTS_TABLE

Rows not met, and every part of the specification not built yet, are listed
in signoff/pending, which CI prints.

## Block benches

These figures come from `make blocks` (benches/blocks.toml, schematic), not
from specification rows.

BLOCKS_TABLE

## Getting started

The project needs ngspice, xschem, GNU make, Python 3 with numpy and pytest,
the SKY130 kit under PDK_ROOT (default /opt/pdk), and `signoff`, the
project's sign-off tool. A configuration is signed off only when the last
line of `signoff run` reads SIGNOFF PASS. SIGNOFF OPEN means that every
failing item is on the pending list, which is not a sign-off.

Run the whole circuit at the typical corner and print its transfer (gain
error and INL over nine points from -2 pF to +2 pF):

    make netlists && signoff sim signoff/readout.toml transfer --corner tt

Run the unit tests of the measurement scripts, which CI runs before the
sign-off:

    make test

CI (`.ci/run`) installs the Python packages, builds the netlists from the
schematics, runs `make test`, runs `signoff run` whole on every
configuration in signoff/, and prints signoff/pending.

## Run time

RUNTIME_TEXT

## Documents

- doc/port_note.rst: the three changes from the published design and why.
- doc/design_review.rst: the review findings and the run that covers each.
- doc/design_notes.rst: design failures met so far, with cause and fix.
- doc/range_fsm.rst: the behaviour of the autoranging state machine, not built yet.
