Design review
=============

The architecture was reviewed by reading and hand calculation before any
circuit was drawn, and a second reading added the range_fsm case (R-1).
The first whole circuit was then reviewed as a design review would read it
(S-1 to S-7), and the work after it (noise attempt, drawn core, model,
faults) by reading and hand calculation (S-8 to S-13), the drawn core,
the model and the datasheet in the same way (S-14 to S-18), the noise fix
and the leakage on N (S-24 to S-30), and two statements of the documents
(S-31). Each finding is kept below with the run that covers it. "Met"
means that the named run holds the limit at every corner it names. Figures are given in the README's results table
(from the CI sign-off run) and in the records under records/, and are not
repeated here.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Run that checks it, and status
   * - DR-1
     - Noise at ff_hot. A 5 pF Cos freezes kT/(Cos + Cin) of 34 uV on the
       inverting input when S_AZ opens, and the amplifier's noise in the
       integrate phase was left out, giving 1.3 fF.
     - serious
     - Cos and Cc of 25 pF each. The noise bench sums three held
       configurations: V(N) - V(SENSE) with every reset switch on, V(SENSE)
       with S_AZ open and S_X on, and OUT in integrate.
     - noise row at every corner. Open after three attempts (S-2), on
       signoff/pending.
   * - DR-2
     - Output range. The MIM moves about 12 % with the cap corner and the die
       does not, so a fixed die pushes OUT to 0.18 V or 1.14 V, where 60 dB
       of gain gives about 1.2 mV of INL.
     - serious
     - Every bench sets the die from the corner's MIM parameters as Cref + dC.
       OTA gain of 70 dB or more and S_FB conduction over 0.15 V to 1.15 V.
     - transfer bench (function, inl) at every corner: met. The OTA's least
       gain over 0.15 V to 1.15 V and the S_FB resistance are in
       records/blocks.txt; at ff_hot the gain falls just under the 70 dB of
       the budget, and the INL row that the budget serves is met with a wide
       margin. ``make cases`` runs a nominal die at both cap corners
       (records/cases.txt).
   * - DR-3
     - Regular PMOS thresholds of 0.8 V to 1.1 V leave S_FB dead from 0.83 V
       to 1.2 V at ss_cold, and a regular driver pull-up with 0.9 V across
       it stays below threshold.
     - serious
     - S_FB is an LVT transmission gate and the driver pull-ups are
       pfet_01v8_lvt. The PMOS halves of S_X, S_AZ and S_P only balance
       charge.
     - settling and transfer at ss_cold: met. S_FB resistance over the
       output range and the EXC edges at ss_cold in records/blocks.txt.
   * - DR-4
     - Droop. With a 5 pF Cos, charge into N reaches OUT at 1.2 mV/fC, and
       S_AZ at negative full scale leaks in subthreshold with its gate only
       0.19 V below its terminal.
     - serious
     - Separate leakage budgets for SENSE and N, Cos of 25 pF, and S_AZ as a
       T-switch whose middle node is held at VCM while it is open, so the
       device on N sees no voltage across it. The droop bench holds both
       signs.
     - droop row at ff_hot, both signs, on the extracted core, with gmin at
       1 fS so that only junction and channel leakage act: met, with the p+
       leakage balance on N (design notes, "Droop hidden by the simulator's
       gmin"). records/corners.txt holds the droop at all three corners.
   * - DR-5
     - Reset-loop stability. In reset OUT also drives Cos + Cin through S_AZ,
       about 60 pF, and R_AZ (Cos + Cin) adds a pole. An OTA sized for 35 pF
       gives 52 degrees at ff_hot.
     - serious
     - Phase margin budgeted at the full load with Cc at its low corner.
       S_AZ is four transmission gates in parallel on each side of the
       T-switch to keep its pole well above the crossover.
     - stability row, reset and integrate loops with their real loads, at
       every corner: met.
   * - DR-6
     - Start-up figure. A multiplier stuck at zero is within 2 % of its own
       final value at once and passes, and a good one that settles before
       VDD reaches 90 % prints a negative time.
     - serious
     - The reference is a forced-start run at the same corner. The figure is
       0 when already settled. When the current never reaches half of the
       reference, or never settles, the figure is the whole run after VDD
       reaches 90 % (60 us or more), a lower bound that fails the row.
     - startup row at every corner and both ramps: met. The planted fault
       that disconnects the start-up branch is caught.
   * - DR-7
     - Small-signal decks of the integrate configuration. SENSE and N have
       no DC path, so gmin and the amplifier rails set the operating point,
       and the noise and loop gain read wrong.
     - serious
     - A DC path from SENSE to VCM and from N to OUT in those decks only,
       analyses from 1 kHz, and no figure when OUT at the operating point is
       more than 20 mV from VCM. A 1 Tohm path could not hold the
       junction leakage at ff_hot (about 5 pA on N), so the paths are 1 Gohm
       with gmin lowered to 1 fS. Their pole lies below 10 Hz and their noise
       adds under 1 uV.
     - stability and noise benches print the operating-point error and
       refuse a figure beyond 20 mV.
   * - DR-8
     - Rows stated on the extracted layout (offset, settling, droop) could
       pass on the schematic alone.
     - serious
     - The drawn core gets its layout key and its own configuration of kind
       analog. Until then the pending list says that these rows are judged
       on the schematic.
     - signoff/core.toml (DRC, LVS, extraction and a settling row on the
       core alone) and the layout key of the core in signoff/readout.toml,
       so offset, settling and droop run on the extracted core.
   * - DR-9
     - Settling feedback factor. With Cx = Cref + 2 pF, cap high and the
       Cos to Cin divider, beta is 0.17, not 0.19.
     - minor
     - Unity-gain frequency of 3.2 MHz or more at ss_cold.
     - settling row at ss_cold, on the extracted core: met.
   * - DR-10
     - Offset budget. The Cref mismatch of 0.47 fF is one sigma, so 0.25 mV
       at three sigma.
     - minor
     - The budget states three sigma.
     - offset row, 30 mismatch samples at every corner, on the extracted
       core: met.
   * - R-1
     - range_fsm had ports but no behaviour. "Under" could be read as the
       output below its lower limit or as a signal too small, and with the
       second reading a clipped output at -4 pF on 5 pF stays clipped.
     - serious
     - over and under are defined on abs(VOUT - VCM) with under below a
       tenth of over, with a transition table, reset state, cf_sel
       encoding, update edge and the sample that range describes.
     - rtl/range_fsm.sv follows the range_fsm description. The logic bench
       (logic_bench and logic_reset rows) checks every row of the table and
       the worked case, and the wrong-edge fault
       (tests/faults/range_fsm_wrong_edge.patch) is caught by logic_bench in
       the CI sign-off run. Met.
   * - S-1
     - The noise bench added the noise frozen on Cos and on SENSE as
       independent while S_X opened about 3 ns after S_AZ, within one SENSE
       time constant, so the two samples were correlated.
     - serious
     - P1E leads P1 by six or more SENSE time constants at every corner and
       crossing (delay inverters of L = 12). The noise bench states the
       assumption.
     - phasegen_timing in ``make blocks`` and ``make crossings`` prints the
       gap, R_SX C_SENSE and their ratio (records/blocks.txt,
       records/crossings.txt). Met.
   * - S-2
     - Noise missed 1.0 fF at every corner on the honest estimate, mostly
       from the first-stage mirror, the bias cell and noise above the
       crossover.
     - serious
     - Attempt 3, sized from a budget by contributor at ff_hot: LVT mirror of
       lower gm, bias devices of 4 to 16 times the area at 40 uA, 30 pF Miller
       capacitor, a shorter nulling resistor. The budget and the attempts are
       in the design notes.
     - noise row at every corner, and ``make noise-budget``
       (records/noise_budget.txt). Open after three attempts: met at ss_cold,
       missed at tt and ff_hot, on signoff/pending with its figures.
   * - S-3
     - The offset mean at ff_hot was most of the 2 mV limit before any
       layout parasitic.
     - serious
     - ``make offset-split`` reruns the nominal offset with each switch group
       made charge-free in turn. S_AZ carries nearly all of the mean. The
       N-side dummies of its inner legs were not resized.
     - offset row at every corner, 30 samples, on the extracted core: met,
       but at ff_hot above the 1.2 mV aimed at for layout margin. The split
       is in records/offset_split.txt.
   * - S-4
     - The crossings of the specification's ranges had not been run.
     - serious
     - ``make crossings`` runs each block's shortest bench at four
       crossings. The one failure it found (the P1E lead short of five time
       constants) was mended.
     - records/crossings.txt.
   * - S-5
     - The README put the command to run at its end, with no install line,
       tool versions or run time, and the run printed two figures only.
     - minor
     - Getting started follows the results table, with the tools, where
       signoff comes from, and run times. ``make transfer`` prints the
       nine-point table.
     - README read from a clean clone.
   * - S-6
     - Files opened with summaries, size comments strung facts together, the
       noise figures appeared in four places, and the documents referred to
       the architecture document instead of stating the design.
     - minor
     - Title-only heads, short size comments, each figure given once,
       documents written to the reader.
     - reading.
   * - S-7
     - Block figures predated the bias bypass, and the design notes quoted
       trials that named no run.
     - minor
     - Every figure that CI does not make comes from a make target that
       writes a record under records/ with its command, date and commit.
     - records/.
   * - S-8
     - The stability bench cut the loop at the single OTA line of the
       hierarchical core, which the flat extracted core does not have.
     - serious
     - The bench flattens the core and moves the output terminals of every
       amplifier output device (transistors on OUT whose gate is no phase
       line, and the Miller units) to the probe, and fails when their finger
       count differs from the schematic's.
     - stability row at every corner, and tests/test_loopcut.py.
   * - S-9
     - Phase-line coupling onto N and SENSE in the drawn core moves the
       offset by 0.25 to 0.46 mV per unpaired fF.
     - serious
     - Each phase runs beside its bar with a shield between the pair and the
       sensitive nets. ``make coupling`` prints the coupling from each phase
       net to N, SENSE and OUT in the extraction.
     - offset row on the extracted core: met. ``make coupling``
       (records/coupling.txt): open, because P1E and P1EB each couple more
       than 0.3 fF to N and OUT through the contacts of the S_AZ devices
       themselves, although the two nearly cancel. On signoff/pending.
   * - S-10
     - The noise levers need headroom under the tail that the regular NMOS
       mirror did not leave at ff_hot.
     - serious
     - LVT mirror. The OTA block bench prints D1, the tail and the room
       between them.
     - ota_gain in records/blocks.txt and records/crossings.txt.
   * - S-11
     - The suggested model-moving fault is caught only by the 90-run offset
       row, and a schematic fault inside the drawn core only by LVS.
     - serious
     - Plant the model-moving fault in an undrawn block, where a short row
       sees it.
     - tests/faults/bias_half_resistor.patch (R1 at half its length) fails
       the supply row at tt in the CI sign-off run, and records/model_fault.txt
       (``make model-records``) shows the model's A0, Cin and amplifier noise
       moving with it. Met.
   * - S-12
     - With Cos in series with the amplifier input, the finite-gain error is
       about twice the simpler form.
     - minor
     - Derive the error for this circuit in the model, and check the Cps
       record against transistor runs at 0 and 20 pF.
     - The error is derived in model/readout_model.py, with hand cases in
       tests/test_model.py. A0 and Cin come from the held integrate
       configuration on the extracted core (model bench, model_agreement
       row), and records/model_cps.txt sets the model's gain error beside
       transistor runs at 0 and 20 pF (transfer_cps bench). Met.
   * - S-13
     - A lead set at ff_hot is fewer than five SENSE time constants at
       ss_cold, because the time constant grows faster than the delays.
     - minor
     - The P1E lead is set from the slowest corner and crossing, and the
       phasegen bench prints the ratio at each.
     - records/blocks.txt and records/crossings.txt. Met.
   * - S-14
     - The noise bench referred the samples frozen across Cos and on SENSE
       to the input with the sense capacitance alone, and took the integrate
       term at another dC than the model. The charge balance gives about a
       fifth more, and a current across a channel is weighted differently
       from a voltage in series with a gate.
     - serious
     - benches/noise.py takes the frozen charge on the N and SENSE islands as
       the output of .noise, from every capacitance on each island and the
       pair's gate capacitances at the operating point, refers it through the
       charge balance of integrate, takes every term with the die at Cref +
       2 pF, credits no correlated double sampling, and prints the table by
       contributor. A transient run with seeded channel noise at M1 to M4
       checks it (``make noise-check``).
     - noise row at tt, ss_cold and ff_hot in the CI sign-off run, and
       records/noise_check.txt, where the estimate for the same sources and
       the transient agree within 15 %. Met.
   * - S-15
     - After the reweighting the noise missed 1.0 fF at every corner. The N
       charge carried most of it: the 5.8 pF gate of the pair rode on N, and
       the unity-gain reset loop integrated the amplifier's noise on 30 pF.
     - serious
     - Input pair W = 200, L = 1. A reset Miller bank of 30 pF and a reset
       load of about 65 pF, both switched in with P1, so they are in while
       S_AZ opens and out in integrate. Sized from the budget in the design
       notes ("Noise above its budget", attempt 4).
     - noise row at every corner (CI sign-off run), the crossings in
       records/crossings.txt, and records/noise_budget.txt. Settling,
       stability, offset and supply are held by their rows. Met.
   * - S-16
     - Droop was met by a balance between the n+ and p+ leakage on N, which
       no corner varies, and the extraction gives one terminal of a node the
       node's whole diffusion area.
     - serious
     - The inner S_AZ legs have their wells on VCM (the NMOS in an isolated
       p-well), so their junctions on N see only the amplifier's offset, and
       the balance device is gone. ``make droop-record`` splits the droop
       into leakage and reference recovery and scales the n+ and p+ leakage
       on N by 2 and 0.5.
     - droop row at ff_hot (CI sign-off run, met) and records/droop.txt.
       The leakage no longer rests on the n+ to p+ ratio but follows the
       amplifier's offset on N, which the shorter input pair raised to
       -9.1 mV at ff_hot, so it was not small until S-25 and S-26 (below)
       made N's junctions smaller and the offset that biases them smaller.
       The area bookkeeping is Magic's ext2spice as signoff extract runs it,
       and stands as a tool: row (junction-area) in signoff/pending.
   * - S-17
     - Cos and Cc kept Magic's metal4-over-metal3 count under their top
       plates, so the extracted noise and phase margin were slightly
       optimistic, and the noise row ran on the extracted core.
     - minor
     - The sign-off simulates the project's own extraction, with each unit's
       count taken off Cos, Cc and the reset Miller bank (layout/as_built.py).
       The noise row runs on the schematic core, as the specification states,
       and prints the extracted core's figure beside it.
     - noise and stability rows in the CI sign-off run. Met.
   * - S-18
     - DRV returned about 6.6 ns before the later of P1 and P1E had risen at
       ff_hot, so each reset began with the drive step on a floating node.
     - serious
     - DRV rises only once a NAND of P1 and P1E and a short delay report both
       switches closed.
     - phase_order row (phasegen bench, at least 5 ns) at tt, ss_cold and
       ff_hot in the CI sign-off run, and the crossings in
       records/crossings.txt. Met.
   * - S-24
     - The droop row was met by the references' recovery from power-up. The
       fixture held VCM at 0.6 V while VDD was 0, the hold started at 45 us
       while VCM still rose by up to 99 uV, and OUT follows VCM with a gain of
       about 5 in integrate. The offset bench sampled in the same window.
     - serious
     - VCM and VREFP ramp with VDD in benches/fixture.spice. Every clocked
       bench holds CLK in reset until 105 us and samples from the end of the
       fourth integrate (139.99 us), and prints how far VCM and VREFP moved
       over its last period. The droop hold is measured from 55 us after the
       clock stops, once the 1 uA that the clocked core draws from VREFP has
       stopped and the references have settled again, and prints their
       motion during the hold.
     - droop row at tt, ss_cold and ff_hot (records/corners.txt, under
       0.02 mV at tt) and at ff_hot in the CI sign-off run; the offset,
       transfer, settling and supply rows in the CI sign-off run, each with
       vcm_move_uv and vrefp_move_uv. Met.
   * - S-25
     - The junctions on N sat at the amplifier's whole input offset, whose
       systematic part did not track over process, so the hold drooped
       2.5 mV at fast nfet and slow pfet, 85 C and 1.98 V.
     - serious
     - The mirror is W = 40 L = 4 and the second stage W = 360 L = 1, which
       brings VGS5 within 0.11 V of VGS3 at every corner and skew and keeps
       the second stage near weak inversion for the 0.15 V output
       (records/ota_skew.txt). The inner S_AZ legs are NMOS alone at half
       width (cells/nswitch.sch), so N carries 5.8 um2 of n+ and no p+ as
       drawn. The worst skew is a row of signoff/skew.toml.
     - droop_skew row (signoff/skew.toml, CI), droop at the four skews and
       with the n+ leakage on N doubled and halved (records/droop.txt and
       records/droop_scaling.txt). Met.
   * - S-26
     - The random offset moves N - VCM as well, and no bench varied it.
     - serious
     - A droop record on twelve fixed-seed mismatch samples at ff_hot and at
       fast nfet and slow pfet, 85 C and 1.98 V, with settled references.
     - records/droop_mismatch.txt, row droop_mismatch (abs(mean) + 3
       sigma). Met.
   * - S-27
     - The reset load's four S_CL gates put its corner at about 13.5 MHz at
       ss_cold, not the 40 MHz that the schematic stated.
     - minor
     - The comment in cells/ota.sch states 180 ohm and 13.5 MHz at ss_cold.
       The noise benches simulate the real switches, so no figure moves.
     - records/noise_budget.txt and the noise row. Met.
   * - S-28
     - The phase generator bench loaded P1 and P1B with 150 fF, lighter than
       the core's seven transmission gates and their wiring.
     - minor
     - benches/phasegen_timing.spice loads P1, P1B, P1E and P1EB with the
       core's own switch gates, one kit device a gate, and each net's wiring
       capacitance from the extracted core.
     - phase_order row at tt, ss_cold and ff_hot (CI sign-off run),
       records/blocks.txt and records/crossings.txt. Met.
   * - S-29
     - The datasheet's power-up rules were too loose: four discarded samples
       left VCM tens of microvolts low, and a diode drop above VDD allowed
       the fixture's own start.
     - minor
     - The datasheet requires VCM and VREFP to follow VDD and VCM to stay
       within VDD + 0.3 V, and gives the samples to discard from a run with
       the clock running from power-up.
     - records/power_up.txt. Met.
   * - S-30
     - The noise check at dC = +2 pF had 45 samples, so a 15 % gap was
       within one sigma.
     - minor
     - The +2 pF case of the noise check takes 200 samples (8 seeds of 25
       kept periods), with the sources started just before the clock, once
       the references have settled.
     - records/noise_check.txt: the transient and the estimate agree within
       15 % in both cases. The record ran on the phase generator before its
       latch hold capacitors, which no noise source touches. Met.
   * - S-31
     - OUT was said valid from CLK falling, not EXC falling, and every model
       parameter to come from block runs.
     - minor
     - Datasheet, README and design notes corrected.
     - settling row, timed from EXC (CI). q_inj and leakage from
       whole-circuit runs: signoff/pending.
