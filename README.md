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

Run: `signoff run signoff/readout.toml` in `.ci/run` on a clean clone,
2026-12-25, schematic netlists. "Worst" is the figure furthest toward the
limit over the corners named; the spread is over the same corners.

| Row | Limit | Worst (schematic) | At | Spread over corners | Status |
|---|---|---|---|---|---|
| function_tt, gain error at typical | -0.5 % to 0.5 % | -0.0405 % | tt | - | met |
| function, gain error | -1 % to 1 % | -0.0470 % | ss_cold | -0.0470 to -0.0405 % (tt, ss_cold, ff_hot) | met |
| offset, abs(mean) + 3 sigma of 30 mismatch samples | -2 mV to 2 mV | 1.64 mV | ff_hot | -0.25 to 1.64 mV (tt, ss_cold, ff_hot) | met on the schematic; stated on the extracted layout, which is not drawn yet |
| offset_stretch | -0.5 mV to 0.5 mV | 1.64 mV | ff_hot | as above | stretch goal missed |
| inl, nine points over -2 pF to +2 pF | at most 1.4 mV | 0.0299 mV | tt | 0.0112 to 0.0299 mV | met |
| settling, 0.1 % of a full-scale step into 35 pF | at most 2.5 us | 1.86 us | ss_cold | 1.29 to 1.86 us | met on the schematic; stated on the extracted layout |
| noise, input-referred per sample (estimate) | at most 1 fF | 1.68 fF | ff_hot | tt 1.47, ss_cold 1.24, ff_hot 1.68 fF | not met, on signoff/pending |
| noise_stretch | at most 0.5 fF | 1.68 fF | ff_hot | as above | stretch goal missed |
| droop, full-scale output over a 100 us hold, both signs | at most 0.5 mV | 0.206 mV | ff_hot | - | met on the schematic; stated on the extracted layout |
| supply_current, mean VDD current | at most 400 uA | 319 uA | tt | - | met |
| stability, worse of the reset and integrate loops | at least 60 deg | 74.7 deg | ff_hot | 74.7 to 83.6 deg | met |
| startup, bias within 2 % after VDD passes 90 % | at most 20 us | 3.64 us | ss_cold, 100 us ramp | 0 to 3.64 us (three corners, 1 us and 100 us ramps) | met |
| model_agreement | at most 1 mV | - | - | - | not measured: the model is not built yet |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | - | - | - | not measured: range_fsm is not built yet |
| flow_routing, flow_setup, flow_hold | 0 violations, slack at least 0 ns | - | - | - | not measured: range_fsm and its flow are not built yet |

The planted fault that disconnects the bias start-up branch is caught by
the startup row in the same run.

Rows not met, and every part of the specification not built yet, are listed
in signoff/pending, which CI prints.

## Curves

Both plots are from the schematic, from the transfer and settling run
folders at tt of the CI sign-off run of 2026-12-25, drawn by doc/plots.py
(which needs matplotlib; CI does not draw them).

![Transfer at tt: VOUT against Cx - Cref, and the INL from the least-squares line](doc/figures/transfer.png)

![Settling at tt: VOUT in the integrate phase for +2 pF and -2 pF into 35 pF](doc/figures/settling.png)

## Block benches

These figures come from `make blocks` (benches/blocks.toml, schematic), not
from specification rows.

Run: `make blocks` on this machine, 2026-12-24, schematic netlists.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| OTA open-loop gain, least over OUT = 0.15 V to 1.15 V | 75.0 dB | 76.3 dB | 71.2 dB |
| OTA unity-gain frequency | 4.56 MHz | 3.44 MHz | 6.19 MHz |
| OTA phase margin in the reset loop, block bench | 73.8 deg | 80.8 deg | 65.1 deg |
| OTA supply current | 298 uA | 211 uA | 443 uA |
| S_FB on-resistance, greatest over 0.15 V to 1.15 V | 1011 ohm | 2768 ohm | 497 ohm |
| Driver EXC rise, 10 % to 90 % | 4.69 ns | 7.35 ns | 3.69 ns |
| Driver EXC fall, 90 % to 10 % | 2.25 ns | 2.69 ns | 2.15 ns |
| Driver EXC settled within 0.1 % | 12.3 ns | 17.4 ns | 10.2 ns |
| Phase gap P1 to P2 | 11.1 ns | 16.4 ns | 8.7 ns |
| Phase gap P2 to P1 | 14.6 ns | 21.0 ns | 11.7 ns |
| Delay from P2 to the DRV edge | 37.0 ns | 46.4 ns | 32.9 ns |
| Greatest skew between a phase and its bar | 0.13 ns or less | 0.13 ns or less | 0.13 ns or less |

`make cases` runs the transfer bench with a nominal die (Cx = 5 pF + dC,
not moved with the MIM corner) at the cap extremes, which puts OUT nearest
its rails (design review DR-2). Run on this machine, 2026-12-24, schematic:
gain error -0.0476 % and INL 0.0182 mV at ss_cold, -0.0458 % and 0.0067 mV
at ff_hot. These are not specification rows and CI does not run them.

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

One whole-circuit clock period (10 us, every block on transistors) takes
about 2.9 s of CPU time in ngspice 45 on one thread. This was measured on
this 8-core machine on 2026-12-25 by running the offset bench at tt alone
for five clock periods (14.1 s user time) and for one (2.7 s), and dividing
the difference by four; the one-period run is mostly the operating point
and the first period.

The whole CI run (`.ci/run` on a clean clone with an empty HOME, including
the package installation, the netlist build, the unit tests and `signoff
run` with every corner, 30 mismatch samples per corner and the planted
fault) took 277 s of wall time on the same machine on 2026-12-25, of which
the specification rows took 263 s.

## Documents

- doc/port_note.rst: the three changes from the published design and why.
- doc/design_review.rst: the review findings and the run that covers each.
- doc/design_notes.rst: design failures met so far, with cause and fix.
- doc/range_fsm.rst: the behaviour of the autoranging state machine, not built yet.
