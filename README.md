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
    ota:   30 pF of Cc, and in reset (P1) 30 pF more of Miller capacitance and a 65 pF load on OUT

## Results

Every figure below comes from `signoff run` in `.ci/run` on a clean clone of
commit 2416cbd with an empty HOME, on 2026-12-25. The whole-circuit rows run
on the extracted core (capacitance only) with the bias, phase generator and
drivers as schematics. signoff words such a row "met on the schematic",
because not every cell is drawn. Offset is |mean| + 3 sigma of 30 mismatch
samples. Noise is an estimate from .noise of three held configurations, with
the charge that each switch opening freezes on the N and SENSE islands
referred to the input by the charge balance of integrate, on the schematic
core as the specification states. The bench prints the extracted core's
figure beside it (0.89, 0.82 and 0.94 fF). ngspice has no periodic noise
analysis and its devices are silent in transient, so records/noise_check.txt
checks the estimate with a transient run of seeded sources. The datasheet
(doc/datasheet.rst) adds the corners that the rows leave out and the model's
records.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| function_tt, gain error at typical | -0.5 % to 0.5 % | -0.084 % | | | met |
| function, gain error | -1 % to 1 % | -0.084 % | -0.085 % | -0.113 % | met |
| offset | -2 mV to 2 mV | 0.56 mV | 0.39 mV | 0.81 mV | met |
| offset_stretch | -0.5 mV to 0.5 mV | as above | | | stretch goal missed |
| inl, nine points over -2 pF to +2 pF | at most 1.4 mV | 0.006 mV | 0.006 mV | 0.051 mV | met |
| settling, 0.1 % of a full-scale step into 35 pF, timed from EXC falling | at most 2.5 us | 1.43 us | 1.88 us | 1.08 us | met |
| noise, input-referred per sample (estimate, schematic) | at most 1 fF | 0.85 fF | 0.80 fF | 0.90 fF | met |
| noise_stretch | at most 0.5 fF | as above | | | stretch goal missed |
| droop, full-scale output over a 100 us hold, both signs, references settled | at most 0.5 mV | | | 0.048 mV | met |
| supply_current, mean VDD current | at most 400 uA | 364 uA | | | met |
| stability, worse of the reset and integrate loops | at least 60 deg | 83.9 deg | 83.0 deg | 87.9 deg | met |
| startup, 1 us and 100 us VDD ramps | at most 20 us | 1.1 and 6.2 us | 0.2 and 8.8 us | 1.4 and 7.3 us | met |
| model_agreement, model against the whole circuit at five points | at most 1 mV | 0.068 mV | | | met |
| logic_bench, failed checks of the range_fsm testbench | 0 | 0 | | | met |
| logic_reset, unknown outputs after reset | 0 | 0 | | | met |
| flow_routing, violations after detailed routing | 0 | 0 | | | met |
| flow_setup, worst setup slack at slow and fast with 5 % derate | at least 0 ns | 1995.6 ns | | | met |
| flow_hold, worst hold slack at slow and fast with 5 % derate | at least 0 ns | 0.316 ns | | | met |
| phase_order, DRV rises after S_X and S_AZ have closed (own row) | at least 5 ns | 11.3 ns | 16.8 ns | 8.8 ns | met |

The logic and flow rows have no analog corner. They are printed under tt.

The drawn core has its own configuration, signoff/core.toml, which ended in
SIGNOFF PASS in the same run: zero DRC errors in Magic's full rules and in
the kit's KLayout deck, an LVS match, capacitance extraction, and the
settling of the core alone with phases through real edges (core_settling,
at most 2.5 us) at 1.46 us at tt, 1.35 us at ss_cold and 1.53 us at ff_hot
on the extracted core.

The worst process skew of the hold, fast nfet and slow pfet at 85 C and
1.98 V, has a configuration of its own, signoff/skew.toml. Its droop_skew
row holds the specification's droop limit there and read 0.059 mV, and it
ended in SIGNOFF PASS in the same run. records/droop.txt,
records/droop_scaling.txt and records/droop_mismatch.txt add the other
skews, the junction leakage on N doubled and halved, and twelve mismatch
samples at ff_hot and at that skew, all under 0.15 mV.

Every whole-circuit bench ramps VCM and VREFP with VDD, holds CLK in reset
until 105 us, and takes its figure once both references have settled, and
prints how far they still move (vcm_move_uv and vrefp_move_uv, or a
reference_move line for each transfer point). In the CI run they moved by
at most 1.8 uV and 5.0 uV over the period before a transfer or offset
sample, and by 0.1 uV and 0.6 uV over the droop hold. VREFP moves 11.8 uV
over the settling bench's step, which is the charge that the core itself
draws at the drive edge.

The four planted faults were caught in that run: the disconnected bias
start-up branch (startup row), the bias resistor at half its length (supply
row, with the model's parameters moving as records/model_fault.txt shows),
the range_fsm register clocked on the wrong edge (logic_bench row), and a
Cf/Cref interleave slip in the layout script (LVS). Items not met are listed
in signoff/pending, which CI prints:

- The coupling from P1E and P1EB to N and OUT, and from P1 and P1B to OUT,
  is over the 0.3 fF aimed at in the extracted core (records/coupling.txt).
  The inner auto-zero legs are NMOS alone, so P1E and P1EB leave 0.23 fF
  unpaired on N, which adds about 0.1 mV to the offset, and the offset row
  holds.
- Magic's extraction overstates the junction areas of nets with several
  devices (a tool: row).
- The autoranging Cf bank and its two comparators, which the specification
  leaves to later work, are not built. range_fsm, which will drive them, is.

Magic's rules count the metal4 over metal3 under each MIM top plate as
coupling between the plates, although the top plate shields it. The sign-off
simulates the project's own extraction (build/core_extracted.spice, made by
`make build/core_as_built.spice`), in which layout/as_built.py takes that
count off Cos, Cc and the reset Miller bank, so that no row gains from it.
Cref and Cf keep their 245 fF each, and the whole-circuit decks set the die
and the ideal gain from Cref and Cf as built (design notes, "MIM units
extracted five percent large").

## Getting started

You need these tools, all of which are on the project's machines:

| Tool | Version used | What for |
|---|---|---|
| ngspice | 45 | every simulation |
| xschem | 3.4.7 | netlists from the schematics |
| Magic | 8.3.629 | the drawn core, its DRC and extraction |
| Netgen | 1.5.321 | LVS |
| KLayout | 0.30.8 | the kit's DRC deck, and the layout picture (Python module) |
| Icarus Verilog | 13.0 | the range_fsm testbench and reset test |
| Yosys, OpenROAD and OpenROAD-flow-scripts | Yosys 0.69, OpenROAD 26Q2 | range_fsm from RTL to a routed block, with the flow under FLOW_HOME |
| GNU make, Python 3.11 | | build, measurement scripts and the model, with numpy, scipy, matplotlib (the plots of `make plots` and the model records) and pytest, which .ci/run installs |
| signoff | 1.6c | the project's sign-off tool, installed at /opt/signoff |

The SKY130 kit (sky130A) must lie under PDK_ROOT, /opt/pdk by default.

To run the whole circuit at the typical corner and print the nine-point
transfer table (dC, VOUT, the least-squares line and the INL), type

    make transfer

It builds the netlists, draws and extracts the core, and runs the transfer
bench on the extracted core through `signoff sim`, which takes about seven
minutes. To run the unit tests of the
measurement scripts and the model (a few seconds), type

    make test

`make model` fits the model at tt and holds it against the whole circuit
(about three minutes), `make logic` runs the range_fsm testbench and reset
test (a second), and `make flow` takes range_fsm through the OpenROAD flow
(about a minute and a half).

CI (`.ci/run`, about 15 minutes on eight cores) checks that every tool it uses is installed, installs the Python
packages, builds the netlists, draws and extracts the core, runs `make test`,
runs `signoff run` whole on every configuration in signoff/ and prints
signoff/pending. A configuration is signed off only when the last line of
`signoff run` reads SIGNOFF PASS. SIGNOFF OPEN means that everything that
failed is on the pending list, which is not a sign-off.

## Blocks

| Block | File | Content |
|---|---|---|
| bias | cells/bias.sch | Beta multiplier with a start-up branch, res_high_po resistor, 40 uA reference |
| ota | cells/ota.sch | Two-stage Miller OTA, pfet_01v8_lvt input pair of W = 200, L = 1, nfet_01v8_lvt mirror, 30 pF MIM Cc with a res_high_po nulling resistor, and for the reset phase a 30 pF Miller bank and a 65 pF LVT gate load on OUT, each switched in with P1 |
| tgate, tgate_lvt | cells/tgate.sch, cells/tgate_lvt.sch | Transmission gates with half-size dummies, the LVT one is S_FB |
| core | cells/core.sch (generated by cells/gen_core.py), layout/core.tcl and layout/ota.tcl | OTA, S_X, S_AZ, S_P, S_FB, Cos (25 x 1 pF), Cf and Cref (20 x 0.25 pF each), 30 dummy units. The inner S_AZ legs have their wells on VCM, the NMOS in an isolated p-well |
| phasegen | cells/phasegen.sch | Non-overlapping phase generator from CLK, cross-coupled NOR with delay chains |
| driver | cells/driver.sch | Inverter supplied from VREFP with an LVT pull-up, so its output swings 0 to VREFP |
| readout | spice/readout.spice | Top level, pins VDD VSS VCM VREFP CLK EXC SENSE OUT |
| range_fsm | rtl/range_fsm.sv, flow/ | Autoranging state machine for the later Cf bank, synthesisable SystemVerilog, placed and routed by the stock OpenROAD flow for sky130hd |
| model | model/readout_model.py | Python model of the transfer with finite gain, injected charge, leakage, kT/C and amplifier noise, fitted by benches/model.py |

Every leaf cell is an xschem schematic with the reason for each size beside
the device. The top level is hand-written SPICE and carries estimated wire
loads between the blocks.

## Phases

CLK high is reset (phase 1) and CLK low is integrate (phase 2). In reset
the OTA is a unity-gain follower, Cos stores its offset, and SENSE and P sit
at VCM. When CLK falls, P1E opens S_AZ first, and P1 opens S_X and S_P six
or more SENSE time constants later (93 ns at tt, records/blocks.txt), so that the noise frozen on
Cos and on SENSE is independent. P1 also releases the reset Miller bank and
the reset load. After a non-overlap gap P2 closes S_FB, and 20 ns or more
later DRV falls, which takes EXC to 0 and REFD to VREFP. The loop then holds
SENSE at VCM and moves VP (Cx - Cref) onto Cf. When CLK rises, DRV returns
only after P1 and P1E have closed S_X and S_AZ (8 ns or more, phase_order
row). A hold is phase 2 with CLK held low.

## Layout

The core is drawn by layout/core.tcl and layout/ota.tcl from the kit's
device generators and built by `make layout`. The OTA (top) has its input
pair as a cross-coupled quad with end dummies inside a guard ring, an
interdigitated mirror with its own ring, Cc as a 6 x 5 array and the reset
Miller bank as a second 6 x 5 array above it, and the reset load (five rows
of LVT gate in an n-well of their own) with its four switches to the left.
Below it, Cos is a 5 x 5 array, and Cf and Cref are interleaved in one 8 x 5
array with a common centroid inside a ring of 30 dummy units. The switches
stand in one column, with each phase beside its bar between VSS shields, and
the inner S_AZ legs have a deep n-well under their NMOS and an n-well of
their own on VCM for their PMOS. The core is 327.5 um by 663.3 um
(0.217 mm2). That is more than the 0.1 mm2 estimated for it, because the
reset Miller bank adds 30 pF of MIM, and the arrays, the switch column and
the OTA stand apart with room between them and have not been compacted. The
picture is drawn from build/core.gds by `make layout-png`
(records/layout_png.txt).

![Drawn core](doc/figures/core_layout.png)

## Curves

The three plots are from the transfer, settling and noise run folders of the
CI sign-off run named in the results, on the extracted core (the noise also
on the schematic core), drawn by `make
plots` (records/plots.txt). The datasheet adds the model's curves.

![Transfer at tt: VOUT against Cx - Cref, and the INL from the least-squares line](doc/figures/transfer.png)

![Settling at tt: VOUT in the integrate phase for +2 pF and -2 pF into 35 pF](doc/figures/settling.png)

![Noise per sample at the three corners, an estimate on the schematic and the extracted core, against the 1 fF limit](doc/figures/noise.png)

## Records

Figures that CI does not make come from make targets that write a record
under records/, naming the command, the date and the commit, failures too.
The block, crossing, case, noise-budget, noise-check, amplifier-skew and
offset-split records run on the schematic netlists, the corner, droop,
power-up and model records on the extracted core, and the coupling and MIM unit records on the layout.

| Target | Record | What it holds |
|---|---|---|
| make blocks | records/blocks.txt | OTA gain, bandwidth, D1 and tail, S_FB resistance, driver edges, phase timing and the P1E lead against R_SX C_SENSE, at the three corners |
| make crossings | records/crossings.txt | the shortest bench of each block, startup, stability and noise at four crossings of the specification's ranges |
| make cases | records/cases.txt | the transfer with a nominal 5 pF die at both cap corners |
| make noise-budget | records/noise_budget.txt | the noise bench's table by contributor at the three corners |
| make noise-check | records/noise_check.txt | a transient run of the whole readout with seeded channel noise at the input pair and mirror, against the noise bench's estimate for the same sources |
| make droop-record | records/droop.txt, records/droop_scaling.txt, records/droop_mismatch.txt | with settled references, the droop at tt, ff_hot and the four process skews at 85 C, the junction currents on N with the n+ and p+ leakage on N doubled and halved, and the droop on twelve mismatch samples at ff_hot and at the worst skew |
| make power-up | records/power_up.txt | each sample after power-up with the clock running from the start, against the settled one, and the samples to discard |
| make ota-skew | records/ota_skew.txt | the amplifier's offset as a follower, with D1 and O1, at the three corners and the four process skews at 85 C |
| make offset-split | records/offset_split.txt | the nominal offset with each switch group made charge-free in turn |
| make coupling | records/coupling.txt | the coupling from each phase net to N, SENSE and OUT in the extracted core |
| make mim-unit | records/mim_unit.txt | one MIM unit of each size extracted alone, whose count between the plates layout/as_built.py takes off Cos and the Miller arrays |
| make corners | records/corners.txt | droop and supply current at the three corners, where the rows judge one |
| make model-records | records/model_linearity.txt, records/model_cps.txt, records/model_drift.txt, records/model_fault.txt | the model's 1000-point linearity, its gain error against the stray on SENSE beside transistor runs at 0 and 20 pF, its drift over -20 C to 85 C from parameters simulated at each temperature, and its parameters with the bias fault |
| make plots | records/plots.txt | where the transfer, settling and noise plots came from |

At the four crossings every block works, and the startup, stability and
noise benches hold their rows: the noise is 0.98 fF at most, at fast devices
with high passives and 85 C, where the larger sense capacitance raises the
kT/C of SENSE, and the worse loop keeps 79.5 deg. DRV returns 8.8 ns or more
after S_X and S_AZ have closed. The OTA's least gain over 0.15 V to 1.15 V
is 57.5 dB at ff_hot (records/blocks.txt) and 60.9 dB at fast and hot with
1.62 V, at the 0.15 V end, where the second stage nears the edge of
saturation. That is under the 70 dB of its budget, and the INL row that the
budget serves is met with a wide margin.

## Run time

The whole CI run (`.ci/run` on a clean clone of commit 2416cbd with an
empty HOME, including the package installation, the netlist build, the
layout and its extraction, the unit tests and `signoff run` of the three
configurations with every corner, 30 mismatch samples per corner, the model,
the logic bench, the OpenROAD flow and the four planted faults) took
12 min 36 s of wall time and 78 min of CPU time (4695 s of user and system
time, from `/usr/bin/time -v`) on this 8-core machine on 2026-12-25, while
record targets ran beside it at low priority. All three configurations
ended in SIGNOFF PASS. On two cores the same CPU time comes to about
40 minutes.

The settled references cost little CPU time. Each whole-circuit run holds
reset for 105 us, which ngspice takes in steps of up to 0.5 us, and then
clocks four periods: an offset run takes about 35 s of CPU time on one
thread, against about 60 s for the five periods from power-up that the
benches ran before. The 90 runs of the offset row are about half of the
CI run's CPU time. The droop_skew row of signoff/skew.toml adds about 70 s,
and the model bench runs its eleven simulations three at a time in about
three minutes.

## Documents

- doc/port_note.rst: the three changes from the published design and why.
- doc/design_review.rst: the review findings and the run that covers each.
- doc/design_notes.rst: design failures met so far, with cause and fix.
- doc/range_fsm.rst: the behaviour of the autoranging state machine.
- doc/datasheet.rst: the datasheet, with the figures of the sign-off run and the records.
