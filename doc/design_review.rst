Design review
=============

The plan was reviewed before any design work, by reviewers who saw only the requirements and
the plan, and again later by reading the plan and the specification. A second review, after the
first cut, read its netlists and decks and ran them at other corners (R11 to R16). Each finding
below gives the failing case, its severity, what was done about it, and the bench and figure
that cover it. Unless another command is named, figures of R1 to R10 and S1 are from the first
cut's schematic (``signoff run signoff/rishold.toml`` over tt, ss_cold, ss_hot and ff_hot), and
figures of R11 onwards, and the closing notes of R8 to R10, are from ``signoff run
signoff/rishold.toml`` on commit b2c6a52, with the core extracted, over those corners and
sf_cold.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 26 8

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by, with figure
     - Status
   * - R1
     - Test mode, then a strobe. In reset the output carries the pad's 100 pF and cboost is in,
       so the reset loop crosses inside the feedback doublet with almost no margin.
     - Serious
     - The sequencer registers test_out_en = test and not reset, so it falls on the edge that
       asserts reset and rises one period after release. The test-out gates and cboost follow
       it, so every reset runs in the normal loop.
     - stability: pm_test_deg 58.1 to 68.3 (at least 45), the worse of released test mode and
       reset with the test input selected. pm_test_reset_deg, reset with the pads on, which the
       sequencer never allows, reads 4.2 to 29.3 and shows the original fault. testmode:
       dc_error_mv 0.038 to 0.088 through a reset and release. seq_demo (signoff sim at tt):
       test_out_en rises 62.4 ns after release and falls 0.07 ns after reset rises.
     - Closed
   * - R2
     - A CMOS gate alone spreads more than ten times over corners, so the reset path
       resistance leaves either the stability window or the reset time.
     - Serious
     - R_rst is two 20 kohm segments of res_high_po in series with an LVT transmission gate,
       NMOS 4/0.35 and PMOS 6/0.35 um, with half-size dummies on the summing node.
     - stability: path 36.5 to 48.0 kohm, gate 0.67 to 2.40 kohm, pm_reset_deg 66.2 (ff_hot)
       to 93.4. step: reset_gate_kohm 0.63 to 2.28, residual_in_mv at most 0.47 (ss_hot
       sample 1).
     - Closed
   * - R3
     - With pfet_01v8 in the second stage and vcm from an absolute resistor, the input pair
       drops into triode at the ss corners.
     - Moderate
     - pfet_01v8_lvt second stage and vcm = vdd/2 from a matched divider. The tables put the
       pfet_01v8_lvt threshold near 0.41 V at L = 0.5 um.
     - ac: headroom_mv (smallest vds minus vdsat of the OTA, settled, nominal) 84.6 at ss_cold
       to 160 at ff_hot. step: headroom_reset_mv and headroom_settled_mv fall to 65.3 on
       mismatch sample 1 at ss_cold. stability prints the same for reset and settled.
     - Closed
   * - R4
     - vcm from 10 uA through res_high_po moves 157 mV over corners.
     - Moderate
     - vcm = vdd/2 from two 300 kohm res_high_po, about 3 uA.
     - powerup: vcm_v 0.810, 0.900 and 0.990 V at 1.62, 1.8 and 1.98 V, vocm_v beside it,
       cm_error_mv 2.7 to 9.4.
     - Closed
   * - R5
     - The test-out gate has no overdrive at ss_cold, 1.62 V, and its drop into the tester's
       1 Mohm exceeds 0.5 mV. The input mux has the same dead zone.
     - Serious
     - LVT transmission gates sized at ss_cold with 0.8 V of source-to-bulk bias: output
       NMOS 100/0.35 and PMOS 40/0.35 um, input NMOS 30/0.35 and PMOS 60/0.35 um. No well is
       tied to a signal node.
     - testmode: output_gate_ohm 37 to 108, input_gate_ohm 73 to 343, dc_error_mv 0.038 to
       0.088 (at most 0.5). Forward bias was checked in block runs of the muxes in normal and
       test mode, with the outputs at both rails and the pads near vcm, and none was seen. Those
       runs are not part of the project.
     - Closed. During a supply ramp with the inputs already at 0.9 V, the input gates' PMOS
       junctions conduct 150 to 370 uA from the 200 ohm source until vdd passes 0.14 to 0.43 V.
       This is left as a property of the PMOS gate, because an NMOS-only gate cannot meet the
       resistance at ss_cold.
   * - R6
     - With 150 to 200 uS of CM transconductance the CMFB crosses near p2 and keeps 30 to 41
       degrees, less in test mode.
     - Serious
     - The CMFB senses the outputs through 300 kohm with 0.1 pF across each and steers 4 of
       the 20 uA of each first-stage load, about 35 uS.
     - stability: pm_cm_deg 62.9 (ff_hot) to 69.3, worst of reset, settled, test reset and
       test settled. The common-mode loop closes inside the OTA, so the deck drives the vcm line
       and takes T = H/(1 - H) at the crossover. Against a true break at the CMFB input, in a
       block run outside the project, it read 0.7 to 2.1 degrees high.
     - Closed
   * - R7
     - With no mismatch the residual reads microvolts and cannot fail, and the agreement
       passes a model with no settling term.
     - Moderate
     - The residual row runs three fixed mismatch samples at every corner.
     - step: residual_in_mv 0.067 to 0.47 over 12 runs (nominal ss_cold gives about 2e-5). The
       model bench compares on the same netlist and seeds at reset_cycles 63 and 7; its
       agreement was 0.11 to 0.63 over the four corners' samples, and the planted fault
       model_settling_dropped turned it from pass to fail (``.ci/run`` on a clean clone of
       766e770, and 4.64 to 4.98 on 00dcae1). Since 2319b7c that fault is held by the model's
       own test of a step that the reset leaves unsettled, in seconds (R29).
     - Closed
   * - R8
     - Rf given in squares is 29% high in the kit's model.
     - Minor
     - Rf is 12 segments of 120 um of res_xhigh_po at w = 0.35 um, 10.6 Mohm at tt.
     - ac: lf_corner_khz 3.00 at tt, 3.96 at ff_hot, 2.33 at ss. noise: rf_mohm 10.6 at tt.
       ngspice dropped this resistor's temperature coefficient in the first cut (see R16).
     - Closed. With the coefficients set (R16), lf_corner_khz is 4.55 at ff_hot and 1.97 at
       ss_cold
   * - R9
     - At power-up every node starts at 0 V. With the pair's gates at 0 V the outputs stay at
       0 V and feed themselves back, so the channel can stay dead.
     - Serious
     - A start-up device pulls both second-stage gates down while the CMFB shows the output
       common mode 35 to 50 mV below vcm. The plan's fixed trip near 0.4 V was tried and left
       the loop stalled near 0.5 V, so the trip follows vcm.
     - powerup: cm_error_mv 2.7 to 9.4 from a 2 us ramp with every node at 0 V. deadstart
       (``make deadstart``, signoff sim at each corner), starting at full supply from the dead
       state: cm_error_dead_mv 12.6 at tt and 2.1 at ff_hot, but 29.5 at ss_cold and 37.3 at
       ss_hot.
     - Closed by R12. The dead start is a row (dead_start), 0.51 to 2.51 mV
   * - R10
     - The planted fault "nulling resistor left out" moves pm_settled by about 4 degrees,
       which no row catches.
     - Serious for sign-off
     - The second circuit fault is the cboost gate driven from the inverted enable, caught by
       hf_corner.
     - tests/faults/cboost_inverted.patch, on the OTA's schematic and the core's drawing alike,
       caught by ``signoff run`` (faults: hf_corner went from pass to fail).
     - Closed
   * - S1
     - Signed errors held to an upper limit only: an output of -60 mV at 15 us reads -6 mV and
       passes, a latched OTA reads -810 mV of common-mode error and passes, a pad 2 mV below
       the output passes.
     - Serious
     - residual_in_mv, dc_error_mv and cm_error_mv are magnitudes, taken before the worst side
       or sample is chosen. The model's agreement will be a magnitude as well.
     - tests/test_measure.py: -60 mV gives 6 mV, a latched output gives 810 mV, a pad 2 mV
       above or below gives 2 mV, the worse side is taken in either order.
     - Closed for the built benches. The model is not built yet
   * - R11
     - sf, 1.62 V, -40 C, res and cap high. The switch driver's cross-coupled keeper solves its
       operating point in the wrong state, and the always-on pass gate from the reset line into
       it holds the kit buffer's output at 0.55 V. ph stays low, the step rails the outputs and
       no release is seen.
     - Serious
     - The keeper is removed, so no driven input fights a latch. sf_cold is a fifth corner of
       the project's configuration, and residual_sf_cold holds the residual there on three
       samples.
     - step at sf_cold: release2_us found, residual_sf_cold 0.019 to 0.035 mV. function
       bit_errors 0 at every corner. Before the fix (schematic, ``signoff sim`` step at
       sf_cold) release2 was never found.
     - Closed
   * - R12
     - Dead start at full supply: cm_error_dead_mv 29.5 at ss_cold and 37.3 at ss_hot, 25 to 91
       at crossings, because the summing nodes' common mode is 0.6 V when the 4 us first reset
       ends. The starved pair let the start-up device and the CMFB oscillate slowly.
     - Serious
     - The sequencer holds reset for 256 periods (16 us) after rst_n whatever the strobe does.
       Releasing the first reset at 8.7 us still left 17 to 23 mV, at 12.7 us 1 to 6 mV
       (``signoff sim`` runs of the dead-start deck at ss_cold, ss_hot and sf_cold). The
       benches' CW-on strobe moved from 6 to 18 us with it.
     - dead_start row (at most 20 mV, every corner): 0.51 to 2.51 mV. ``make crossed``: at
       most 4.6 mV over fifteen crossings (fs, 1.98 V, 85 C).
     - Closed
   * - R13
     - The step and ac decks saved device quantities inside the core and the dead-start deck
       set .ic on the OTA's inner nodes. With the core extracted these runs would be voided,
       and the cboost fault's run would crash.
     - Serious
     - The core's OTA outputs and reset-switch ends are separate pins, stage1p, stage1n and
       kick are core-level nets labelled in the drawing, and the benches probe only those. The
       stability deck places the core with the Tian probes between its OTA outputs and the
       channel. Headroom and the reset gate's resistance come from the headroom bench, run
       with --schematic (``make headroom``).
     - ``signoff run``: every row of the channel is simulated with the extracted core (SIGNOFF
       OPEN, only the unbuilt parts open). pm_reset_deg 63.9, pm_settled_deg 82.8, pm_cm_deg
       57.9, pm_test_deg 56.3 at ff_hot, extracted.
     - Closed
   * - R14
     - ac, noise and stability hold reset with sources, so crossed-corner runs of them alone
       cannot show R11 or R12.
     - Moderate
     - ``make crossed`` runs step (two samples), function, powerup, deadstart, testmode, ac and
       stability at fifteen crossings and writes a table.
     - ``make crossed JOBS=8``: all 225 row figures met at the fifteen crossings, with the core
       extracted. The README gives the worst of each row and the command. The same target
       found a false operating point in the ac deck at fs, 1.98 V, 85 C, mended with a
       starting guess (doc/failures.md).
     - Closed
   * - R15
     - vcm is vdd/2, 0.81 to 0.99 V, while the test-mode row is specified at 0.9 V. At 0.9 V on
       a 1.62 V supply at ss_cold the test-out gate's NMOS is near off, and the 40 um PMOS alone
       gave about 1 kohm: the pad read 0.87 mV low (schematic, ``signoff sim`` testmode at
       ss_cold).
     - Moderate
     - vdd/2 stays, because a 0.9 V level made from the bench current and a poly resistor would
       spread about 14%. The departure ranges from -90 mV at 1.62 V to +90 mV at 1.98 V. The
       testmode bench also drives each output in turn to 0.9 V with a step on the test input,
       and the test-out PMOS is 240 um.
     - test_dc_error_09v row (at most 0.5 mV): 0.027 to 0.300 mV, worst at ss_cold.
       test_dc_error at vdd/2: 0.022 to 0.065 mV.
     - Closed
   * - R16
     - ngspice drops res_xhigh_po's temperature coefficients in the loaded models, so Rf did
       not move with temperature and lf_corner at ff_hot read 3.96 kHz where about 4.6 kHz was
       expected.
     - Minor
     - Every deck sets the card's tc1 = -1.47e-3 - 5e-7 rs, tc2 = 2.7e-6 and the 25 C
       reference on Rf's 24 body sources with ``alter`` before its first analysis
       (benches/rf_temperature.spice). A length scaled by ``temper`` cannot be used, since
       ngspice does not evaluate it in subcircuit parameters, and a reset stops d_cosim.
       res_high_po is left alone.
     - lf_corner_khz 4.55 at ff_hot (at most 5), 1.97 at ss_cold. noise: rf_mohm 7.85 at
       ff_hot.
     - Closed
   * - S2
     - The start-up device's trip margin: XMKP copies 2 uA against XMKN's 2.8 uA, so a skew or
       mismatch near 40% would turn kick on in normal operation.
     - Moderate
     - Both currents are ratios of the same bench current, so process skew cancels. Mismatch
       does not: on three samples at tt the output common mode sat 15 to 22 mV low and kick
       reached 0.38 V (schematic). By a hand estimate from the kit's mismatch coefficients,
       the CMFB's 35 uS turns each 1% between the loads' and the tail's currents into about
       6 mV, so the PMOS reference branch now runs at 40 uA on four times the area. kick is
       printed by the step and powerup decks, and the powerup bench runs three samples in
       rows startup_samples and kick_off.
     - kick_off (at most 0.3 V): 0.086 to 0.116 V. startup_samples (at most 20 mV): 2.8 to
       9.8 mV, both at tt in that run. At the five corners (``.ci/run`` on a clean clone of
       07f07b8): 0.065 to 0.129 V and 2.8 to 11.2 mV. ``make crossed``: at
       most 0.139 V and 11.6 mV over fifteen crossings, fs and sf among them, on two samples.
       step: kick_settled_v 0.065 to 0.129 V on every sample; kick_max_v reaches 0.97 V only
       while the step rails the outputs, before the reset path closes.
     - Closed. On 100 samples at tt (``make montecarlo CORNER=tt``, seed 2), kick_settled_v
       stayed at or below 0.266 V
   * - S3
     - The decks found reset's release at 0.9 V, 56% of the supply at 1.62 V.
     - Minor
     - Every measure on a logic edge uses vdd/2 (.csparam half_vdd).
     - release times in step, function, offset, testmode, powerup and seq_demo.
     - Closed
   * - S4
     - rst_n was released asynchronously into every flop, so a release near a clock edge could
       leave the flops in different states.
     - Moderate
     - rst_n passes a two-flop synchroniser and asserts at once. The sequencer's Icarus bench
       found a second fault on the way: the first count after power-up held reset one period
       too long, because waiting cleared on the edge on which the count ended.
     - seq_bench (failures 0, unknown_outputs 0 over 2460 checks in 15 scenarios, rst_n
       mid-count among them); the planted fault seq_count_off_by_one.
     - Closed
   * - S5
     - The model's release takes the summing node's charge. With the plan's 1 pF for Cx the
       model overshot the transistors at reset_cycles = 7 by 20% at tt.
     - Moderate
     - The model's settling parameters are fitted to a block run of the channel whose reset
       is ten periods, so that its release shows the charge. The fitted Cx is 3 to 10 pF; it is
       an effective value of the fit, not a drawn capacitance.
     - model_agreement (at most 1): 0.39 at tt, 0.16 at ss_cold, 0.14 at ss_hot and 0.63 at
       ff_hot, worst samples (``.ci/run`` on a clean clone of 766e770); the planted fault
       model_settling_dropped.
     - Closed
   * - S6
     - The planted fault "Rf drawn from res_high_po" must move the model's settled corner as well
       as fail lf_corner. The benches set res_xhigh_po's temperature coefficients on its body
       sources, which a res_high_po body does not have, so the patched deck would stop on the
       alter.
     - Minor
     - tests/faults/rf_high_po.patch also drops those lines, as a designer changing the
       resistor would, and ngspice applies res_high_po's own coefficients.
     - lf_corner under the fault: 17.1 to 26.9 kHz over the five corners (faults check of the
       same run). The model bench under the same patch at tt (``signoff sim`` on a patched copy
       of 766e770): Rf 1.44 Mohm and a settled corner of 22.1 kHz, against 10.56 Mohm and
       3.02 kHz.
     - Closed

Review of the built specification
---------------------------------

With the whole specification met, the project's own decks were run under conditions that the
rows did not cover, with the core extracted, and the netlists, decks, RTL and layout script were
read again (R17 to R23). A later reading of the work orders for the common-mode repair and the
drawing added R24 to R28, of which R25 and R28 belong to the drawing of the other leaves and are
not answered here. Figures below are from ``.ci/run`` on a clean clone of commit 00dcae1 (``signoff run signoff/rishold.toml``, spec/table.md and spec/values.csv), with the core extracted unless another command is named.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 26 8

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by, with figure
     - Status
   * - R17
     - test_out_en was registered straight from the asynchronous test pin, so a test edge at a
       clock edge could leave it metastable and glitch cboost and the pads onto a released
       channel. reset_cycles was loaded on the strobe with no synchroniser.
     - Moderate
     - test passes a two-flop synchroniser cleared with the others, so a change reaches
       test_out_en on the third rising edge. reset_cycles and test are static pins, set before
       cw_on is strobed; the SDC declares reset_cycles with a false path and times test as an
       asynchronous input.
     - seq_bench: failures 0 and unknown_outputs 0 over 4610 checks in 16 scenarios, one of
       which toggles test at 65 phases of the clock, both edges, released and in reset, and
       checks the latency, the edge on which test_out_en moves, the count of its changes and
       that it is never high in reset. Five deliberately broken sequencers in a copy (the old
       register, one flop, the reset term removed, a zero-width glitch, an enable 5 ns after
       the edge) each failed it. seq_flow: setup 9.38 ns, hold 0.147 ns, no route violation.
     - Closed
   * - R18, R26, R27
     - The output common mode is the CMFB's correction of the current error between the tail,
       the loads and their reference over only 35 uS. powerup on 30 samples at ss_cold gave
       cm_error_mv 0.27 to 25.0 mV, three over 20 mV, and the row on three samples could not
       see it; a row on the error's magnitude reads about 2.6 sigma.
     - Serious
     - We computed each device's share from its sensitivity (the output common mode's change
       for 1 mV of its threshold, at the operating point, schematic) times the kit's threshold
       sigma for its area. The old total was 9.3 mV at ss_cold, with the tail, the PMOS
       reference diode, the CMFB diode and mirrors, the loads and the NMOS reference at 2.9 to
       3.7 mV each. The CM transconductance stays at 35 uS, because pm_cm sets it. Every mirror
       device in that balance now comes from a large unit (NMOS 12/5 um at gm/ID 14, held there
       by the tail's 0.19 V at ss_cold; PMOS 9/6 um at gm/ID 6; CMFB PMOS 3/4 um), which put
       the total at 3.5 mV by the same sum. The 40 uA load reference moved from bias into the
       OTA, so it is drawn beside the tail and the loads, with XMT and XMN1 in a checkerboard
       and XMP1 around XM3P/N. The longer loads then sat near the edge of saturation at
       ff_hot (0.46 V of VSD against the diode's 0.67 V) and the nominal error rose to 7.5 mV,
       so 5.2 and 20 kohm in the reference diodes' drains give them the loads' VSD (nominal
       error -2.0 to -0.4 mV over the corners). The larger CMFB mirror lowered pm_cm to 53.1
       degrees at ff_hot, extracted, and 0.4 pF sense capacitors in place of 0.1 pF took it to
       60.4.
     - cm_offset row (signed error, 30 samples, abs(mean) + 3 sigma within 20 mV): abs(mean) + 3
       sigma 7.50 mV at tt and 8.00 mV at ss_cold. Op runs of the schematic on 30 samples (scratch
       deck, not kept): abs(mean) + 3 sigma 33.3 mV before the repair at ss_cold, 9.7 mV after
       (8.6 at tt, 10.3 at ff_hot). startup_samples (three samples a corner, at most 20 mV): 0.90
       to 8.99 mV, worst at ss_hot sample 2. pm_cm (at least 50 degrees): 60.4 at ff_hot to 74.0
       at ss_cold; ``make crossed BENCHES=ac,stability``: at least 58.8 over fourteen crossings,
       not measured at fs, 1.98 V, 85 C (see R21).
     - Closed
   * - R19, R24
     - At ss_cold, with rst_n released at 0.2 us in a 100 us supply ramp, the power-up hold ends
       near 0.3 V of supply. The summing nodes stay near 0.4 V, the starved pair lets kick and
       the CMFB swing the outputs between 0 and 1.1 V, and a CW-on reset is too short to move
       the summing nodes' common mode.
     - Serious
     - The datasheet requires rst_n low until the supply is in range and again on a dropout,
       and the rearm bench shows that an rst_n pulse once the supply is up recovers the channel
       through the 16 us hold. The start-up device still oscillates with the CMFB after an early
       release (rail to rail at ss_cold and ff_hot in the rearm deck before the pulse, about
       2.2 MHz in a scratch deck that ramps the supply with the reset held open, schematic,
       not kept). Two ways to stop it were tried. A clamp that held kick low whenever the reset is
       open stopped it, but made the dead state stable in released operation, with the pair
       starved and nothing to start it until the next reset, and the decks with no transient
       then found that state (ac at ff_hot, ss_cold and sf_cold), so it was taken out.
       Capacitance on kick (0.2 and 0.6 pF, schematic, the ramp with the reset held open)
       made the swing slower and larger, and by hand the start-up integrator would need 5 to
       30 pF to sit well below the CM loop's crossover. A supply-good detector that re-arms the
       hold is later work.
     - rearm row (at ss_cold and ff_hot, at most 20 mV): 2.07 mV at ss_cold and 3.15 mV at
       ff_hot. Before the pulse the same runs print the output common mode swinging between
       0.005 and 1.07 V (ss_cold) and 0.09 and 1.80 V (ff_hot), kick reaching 1.44 and 1.73 V,
       and the summing nodes at 0.45 and 0.39 V.
     - Open for the oscillation, which stays outside the datasheet's rst_n condition. Closed
       for recovery
   * - R20
     - The residual row holds for a step at the strobe. At ss_hot a step 3.4 us after it left
       7.9 to 8.3 mV and a 5 us ramp from it 57.7 mV.
     - Moderate
     - ``make arrival`` sweeps the step's start and its ramp time against the reset and
       writes the table; the datasheet states the latest completion before the reset opens.
     - ``make arrival JOBS=8`` on commit 479933f at tt and ss_hot on three samples: every sample met 1 mV for a step complete 1.14 us or more before the reset opened (0.64 us at tt). A step complete 1.04 us before it left 1.03 mV at ss_hot on sample 1, 0.44 us before it 14 mV at tt and 52.7 mV at ss_hot, and a 5 us ramp from CW-on 54 to 59 mV
     - Closed
   * - R21
     - lf_corner 4.546 kHz at ff_hot and 4.55 at sf, 1.98 V, 85 C against 5.
     - Moderate
     - Rf is twelve 135 um segments (11.9 Mohm at tt) in place of 120 um.
     - lf_corner (at most 5 kHz): 1.75 kHz at ss_cold to 4.05 kHz at ff_hot. ``make crossed
       BENCHES=ac,stability`` on the tree of 8590190: lf_corner at most 4.05 kHz over the fifteen
       crossings (sf, 1.98 V, 85 C); at fs, 1.98 V, 85 C the stability deck found no released
       operating point, so its margins there were not measured. After the change: residual 0.115
       to 0.313 mV, each sample's stored offset over ten (the new netlist draws other offsets on
       the three samples, 1.2 to 3.1 mV at the output against 0.2 to 0.5 mV before), noise 13.1 to
       19.3 nV/rtHz (20.3 before), eye_model 99.9 to 100.2%, model_agreement 0.076 to 0.54.
     - Closed
   * - R22
     - CI took 1372 s on one machine and 3401 s on another of the same kind, with the model
       bench starting three ngspice processes in one signoff slot and the transient decks
       spending 16 us in the power-up hold.
     - Moderate
     - The model bench runs its decks one after another. The decks that start the channel at
       its operating point (step, offset, function, testmode, hd3 and the model's timing
       block) run a build of the sequencer with a 64-period hold, which the first strobe's
       64-period count outlasts anyway, and CW-on moved from 18 to 6 us; powerup, deadstart
       and rearm keep the product's 256 periods. The transient decks step at 10 ns at most
       (figures equal to four digits against 2 ns at tt) and use KLU.
     - ``.ci/run`` on a clean clone of 00dcae1 with an empty HOME: 2956 s, green, SIGNOFF PASS on both configurations. The rows took 1566 s (about 12300 core-seconds; the model bench 3285 over 17 runs, powerup 1884 over 20, offset 1735 over 60, step 1382, rearm 1138 over 2, the longest single run rearm at 574 s) and the faults 1317 s. The first run with every repair and the old row order took 1939 s for the rows alone (signoff run on 8590190 with the model half-edited).
     - Closed by R29: 255 s of wall time on a clean clone of 2319b7c
   * - R23
     - The README needed pip before its two commands, gave vdd/2's reason backwards, and
       doc/step_corners.png showed no step.
     - Minor
     - make installs the Python packages when an import fails (a stamp under build/); the
       README gives the reason of R15; the step plot's left panel spans the step's arrival to
       the reset's opening, with the input step on a second axis and the legend outside.
     - A fresh clone's ``make step`` and ``make check``.
     - Closed

Review of the common-mode repair
--------------------------------

The repair was run again on a clean clone of 707c434 and its netlists and decks were read (R29
to R34). The figures of R29 are from ``.ci/run`` on clean clones of 707c434 and 2319b7c with an
empty HOME, run one after the other on one 8-core machine in one session. R30 to R34 were answered
on commits c8add1e (the reference diodes' resistors, the fs_hot corner, the stability deck and the
dip bench), 168e4cc (the start-up integrator) and 743411b (the headroom bench's new figures). Their
row figures are from ``.ci/run`` on a clean clone of 6a16f94 (743411b with a fix to the model's decks)
with an empty HOME
(``signoff run signoff/rishold.toml``, spec/table.md and spec/values.csv), and the sweeps name
their own runs. "Schematic op" means a scratch operating-point deck on the schematic, not kept.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 26 8

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by, with figure
     - Status
   * - R29
     - CI could not land on a two-core machine. ``.ci/run`` on 707c434 used 5406 s of CPU time
       (1101 s of wall time on 8 cores). Machines of this kind may have two cores and run 2.5
       times slower, which would need about two hours against CI's 120 minutes. The step deck
       at tt spent 9779 time points on its 21 us, three quarters of them at the clock's four
       breakpoints a period, and the model settling fault reran the model bench's twelve
       samples (879 s of run time).
     - Serious
     - The clock reaches only the sequencer's RTL, so it is an event-driven ring in ngspice's
       digital domain (a d_nand with 31.25 ns delays, rising at 11.5 ns + k 62.5 ns as the
       converted pulse did) and sets no breakpoints. d_cosim runs Icarus only over accepted
       steps, and its outputs now leave 12 ns after the clock edge, more than the largest step
       of 10 ns, so that no output cuts back a step that Icarus has run past. The model's
       settling fault is caught by the model's own test of an unsettled reset. ``.ci/run``
       prints its CPU time beside its wall time.
     - ``.ci/run`` on 2319b7c: 1657 s of CPU time (31% of 707c434's) and 255 s of wall time,
       SIGNOFF PASS on both configurations. The step deck at tt takes 2580 time points. Every
       row's figures lie within 1% of 707c434's except model_agreement, 0.026 to 0.49 against
       0.076 to 0.54. Its residual at reset_cycles 7 follows the reset's closing while the
       outputs still slew after the step, and the closing now comes 11 ns later. On 707c434
       the step moved 11 ns earlier gave 3.36 to 3.69 mV at tt (``signoff sim`` with ``--at
       reset_cycles=7 --at step_delay=-11n``) against 3.36 to 3.68 mV on 2319b7c and 3.95 to
       4.28 mV on 707c434 as it was.
     - Closed
   * - R30
     - The reference diodes' drain resistors were written as 5.2 kohm (XRP1, w 0.35, l 5.2) and
       20 kohm, but the kit's res_high_po model adds a head at each end of every instance and
       layout/core.py drew each as two segments: XRP1 read 7.10 kohm at tt, 0.28 V at 40 uA
       where 0.2 V was meant. netgen merges series resistors, so LVS passed either way, and
       make headroom read the schematic.
     - Moderate
     - Each resistor is written as the two segments that are drawn, with their heads: XRP1A/B
       two 1.77 um segments (5.45 kohm at tt, 0.22 V at 40 uA), XRDA1/2 and XRDB1/2 two 7.5 um
       segments (16.9 kohm, 0.17 V at 10 uA). The matching drop is 0.21 to 0.23 V at the fast
       hot corners and 0.14 V at ss_cold, while res_high_po spans 0.91 to 1.17 of its typical
       value over res low and high and temperature, so the lengths centre the nominal error
       (schematic op: -5.1 mV at fs, 1.62 V, 85 C and +5.5 mV at fs, 1.98 V, 85 C, within 1.6
       mV at the five locked corners). The headroom bench prints each diode's VSD beside its
       loads' and their margins over vdsat.
     - ``make headroom`` on 743411b (schematic, six corners): XMP1's VSD against the loads'
       0.380 against 0.412 V at fs_hot (XMP1 26.4 mV above its vdsat, the OTA's least margin
       there; the loads 58.7 mV), 0.593 against 0.631 V at tt and 0.477 against 0.462 V at
       ff_hot; XMDB 0.417 against XM4P's 0.412 V at fs_hot. With the drawn 2 x 2.6 um the same
       op put XMP1 49 mV into triode at fs_hot and the output common mode 35.8 mV low.
       ``signoff run signoff/core.toml`` passes with the redrawn resistors (DRC, LVS).
     - Closed
   * - R34
     - ``make crossed`` on 707c434 missed four rows at fs, 1.62 V, 85 C with res and cap high
       (startup 35.7 mV, startup_samples 40.3 mV, dead_start 36.6 mV, kick_off 0.42 V) and two
       at ff, 1.98 V, 85 C with res and cap high (19.2 and 23.7 mV). The run repeated at the
       start of this work on 4acff4f gave the same figures.
     - Serious
     - The cause was R30: XMP1 sat in triode there, so the loads carried more current than
       their reference and the CMFB diode XMDB followed it into triode, which raised XMKP's
       copy towards the trip. With the resized resistors the balance holds at every crossing
       with kick at its idle level. fs, 1.62 V, 85 C with res and cap high is now the project
       corner fs_hot in signoff/rishold.toml, where startup, startup_samples, dead_start and
       kick_off run, and with them every row that names no corners.
     - ``make crossed`` on 168e4cc, all seven benches at the fifteen crossings (step and powerup on
       two samples): every row met. startup_samples at most 9.51 mV (fs, 1.62 V, 85 C, sample
       2), startup 5.56 mV (fs, 1.98 V, 85 C), dead_start 7.56 mV (fs, 1.62 V, 85 C), kick_off
       0.100 V. At fs_hot in CI: startup 4.99 mV, startup_samples 10.3 mV (sample 3), dead_start 7.56 mV,
       kick_off 0.102 V, and every row that names no corners met there.
     - Closed
   * - R31
     - cm_offset ran at tt and ss_cold only, while 30-sample runs gave 10.3 mV at ff_hot against
       9.7 mV at ss_cold.
     - Moderate
     - ff_hot joins the row.
     - cm_offset (signed error, 30 samples, abs(mean) + 3 sigma within 20 mV): 11.7 mV at tt,
       13.8 mV at ss_cold and 11.5 mV at ff_hot. ``make montecarlo`` on 168e4cc (100 samples,
       seed 2): 9.79, 11.5 and 10.9 mV, worst sample 11.2 mV at ff_hot. The start-up integrator
       changed the mismatch that the fixed samples draw, so the 30-sample figures moved from
       7.50 and 8.00 mV at tt and ss_cold on 707c434.
     - Closed
   * - R32
     - The 100-sample runs and the crossings of step, function, powerup, deadstart and testmode
       predated the repair; the start-up trip margin was shown on the old sizes; at fs, 1.98 V,
       85 C the stability deck found no released operating point; at ff_hot with iref 8 uA the
       never-allowed state 5 (reset with the pads) made the stability deck print nothing.
     - Moderate
     - ``make crossed`` and ``make montecarlo`` ran again on 168e4cc. The stability deck records
       a state 5 that has no operating point near vcm in stability_5.skipped and goes on, and
       benches/measure.py prints a note where state 5 has no margin, so that states 1 to 4
       stand; the deck's reference current is the parameter i_ref. The headroom bench injects
       equal currents into both first-stage outputs, standing for a current error between the
       loads and the tail, and prints the current and the output common mode at which kick
       reaches the kick_off row's 0.3 V.
     - Crossings: see R34; every figure is in the README. At fs, 1.98 V, 85 C the released point
       is now found on the first Newton solve (on 4acff4f that solve left the branch and the
       fallbacks failed, timestep too small), and pm_reset 61.9, pm_settled 81.5, pm_cm 61.3,
       pm_test 54.3 degrees. ``signoff sim ... stability --corner ff_hot --at i_ref=8u`` on
       c8add1e: pm_reset 57.7, pm_settled 79.6, pm_test 51.5, pm_cm 59.9 degrees, and the note
       that state 5 is not negative feedback at its crossing. Mismatch (``make montecarlo``, 100 samples): residual abs(mean) + 3 sigma 0.304 to
       0.307 mV over five corners, offset 3.61 mV, cm_offset as in R31, every sample met. Start-up trip
       (``make headroom`` on 743411b): kick reaches 0.3 V with 0.95 to 1.4 uA into each
       first-stage output, 5 to 7% of a load's 20 uA, where the output common mode sits 40.6 to
       51.3 mV under vcm (43.8 mV at fs_hot, whose nominal error is -5.1 mV), against at most 11.2 mV on the 100
       samples; kick_settled_v stayed at or below 0.094 V in the 500 step runs of that sweep.
     - Closed
   * - R33, R24
     - The datasheet asked for rst_n after a dropout with no level. While released, a dip to 0 V
       for 10 us at ss_cold and at ff_hot left the outputs' common mode swinging by about 1 to
       1.6 V until rst_n was pulsed.
     - Moderate
     - ``make dips`` runs the dip bench (benches/dip.sp: released after the CW-on reset, the
       supply and the reference's supply fall in 0.5 us, stay, and come back in 0.5 us, the
       reference current with 0.2 V of compliance; 20 us after the return the output common
       mode is judged against the startup row's 20 mV and kick against kick_off's 0.3 V) over
       six levels and four lengths at ss_cold, ff_hot, fs_hot and sf_cold, and
       scripts/dips.py writes the table. The datasheet asks for rst_n after any dip below
       0.9 V. For the oscillation, kick now has 2.8 pF of NMOS gate (XCK, 0.8 pF idle): with 1 to 20 pF of
       MIM, and with XMSP/N at L 4 and 8 with and without 3 pF, tried on the schematic (a 10 us
       dropout to 0 V at six corners), 2 to 5 pF held the outputs 50 to 70 mV under vcm instead
       of swinging them at five corners but not at sf_cold, 1 pF swung at ff_hot, 20 pF left
       the outputs at 0 V at ss_hot within the run, L 4 without the capacitor still swung (by 51
       to 724 mV), and L 8 with 3 pF held sf_cold but left the outputs dead at ss_cold and
       ff_hot. A supply-good detector that re-arms the power-up hold remains the later option.
     - ``make dips`` on 168e4cc: every dip that stayed at 0.9 V or above (1 to 30 us) recovered
       within 20 us at all four corners, and 0.7 V for up to 3 us; none to 0.5 V or below at
       fs_hot, none to 0.7 V for 10 us or more at fs_hot, and none to 0 V for 3 us or more at
       any of the four. Of the 72 points at ss_cold, ff_hot and fs_hot, 24 swung by more than
       0.1 V before the integrator (the same sweep on c8add1e) and 6 after it; at sf_cold 2 of
       24 swing. rearm row: 0.97 mV at ss_cold and 1.61 mV at ff_hot; before the pulse the same runs put
       the output common mode between 0.661 and 0.760 V (ss_cold) and 0.834 and 0.936 V (ff_hot),
       kick at most 1.10 V. In the rearm deck's early release, before the pulse, the
       output common mode stayed between 0.40 and 0.93 V at the six corners on three samples
       (schematic, with the integrator), against 0.005 to 1.07 V at ss_cold and 0.09 to 1.80 V
       at ff_hot without it.
     - Open for the swing at the points listed (signoff/pending); closed for the level


Review of the drawn channel
---------------------------

R25 and R28 came from a reading of the work order for drawing hp_network, test_mux,
switch_driver and bias. Their figures are from ``.ci/run`` on a clean clone of 5b3875d with an
empty HOME, which ran ``signoff run`` on all six configurations in signoff/ (SIGNOFF PASS on each),
unless another run is named; the runs of bd131ab, d0019e7 and 4b5b866 gave the same figures.
These runs took 3328 to 4187 s of CPU time and 521 to 676 s of wall time on one 8-core machine, against 1434 s and
220 s for 66212db with only the core drawn, so they no longer stay within R29's half of
707c434 (2703 s): every channel bench's time point costs 2.5 to 3 times more with the five leaves
extracted, at about the same count of points, and the model's fit now starts from three values
of Cx (Design failures, drawing the other leaves). On two cores of a machine 2.5 times slower
that is about 70 to 87 minutes against CI's 120.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 26 8

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by, with figure
     - Status
   * - R25
     - Every deck set Rf's temperature coefficients with ``alter @b.xdut.xhp.xrf...``, which an
       extracted hp_network renumbers, so every channel run would be voided; dropping the alters
       would leave Rf about 15% high at 85 C and lf_corner at ff_hot about 0.6 kHz low, a pass
       not earned. The Rf fault patched only the schematic.
     - Serious
     - benches/rf_temperature.spice defines the kit's sheet-resistance parameter of
       res_xhigh_po again, as the corner's value times 1 + tc1 (T - 25) + tc2 (T - 25)^2 with the
       model card's tc1 and tc2, and keeps the kit's process term, so that the later definition
       is the one ngspice takes. It names no instance and no copy of the kit's models. The corner's
       value comes from the p-well's sheet resistance of the same res corner file, which has no
       random term, and the run's temperature from the control block (``alterparam rf_dt``, then
       ``reset`` before the deck's first analysis), because a parameter that names temper stays
       an expression that the kit's subcircuit call cannot take. The stability and noise decks
       include the same file in place of their own alters. The Rf fault now patches
       layout/hp_network.py and the schematic together and is built with ``make layout``.
     - Before any drawing, ``signoff sim ... ac --corner ff_hot,ss_cold`` on the schematic read
       lf_corner 4.0445 and 1.7485 kHz with the alters (66212db) and with the new file (4c183ed),
       the figures of the CI run of 66212db; a one-resistor deck at res low and high and at -40,
       27 and 85 C read the same Rf to seven digits both ways, and the step bench at ff_hot gave
       the same release times and residuals to 0.05%. On the extracted channel lf_corner is
       3.87 kHz at ff_hot (the extracted MIM units read 4% high), and the re-planted fault read
       14.2 to 23.0 kHz at the six corners, caught by lf_corner.
     - Closed
   * - R28
     - A C-only extraction changes a DC figure only through w and l, which LVS already holds, so
       a leaf's row on a gate's resistance, vcm's DC value or Rf's value would read the same
       whatever was drawn.
     - Moderate
     - Each leaf's row is on a figure that its wiring moves, read with every port held or loaded
       as its neighbours load it: for hp_network the gain and the feedback factor from the
       summing nodes' currents at 1 MHz, and the coupling from one side's input to the other's
       summing node; for test_mux the capacitance that each output sees from the off test-out
       gates; for switch_driver the skew between a main phase and its dummy at release, with the
       reset switches' gates and the channel's route as load; for bias the settling of vcm and
       nbias after a 0.18 V supply step. Each limit was set from the channel's budget before the
       extracted figure was seen.
     - Schematic against extracted, worst corner: hp_gain 10.015 against 10.018 (9.9 to 10.1),
       hp_feedback_factor 0.0908 against 0.0903 (at least 0.0901), hp_coupling 0 against
       0.012 fF (at most 10 fF); test_out_off_cap 121 against 201 fF (at most 500 fF);
       bias_settling 1.13 against 1.19 us (at most 2 us); phase_skew 21.8 ps extracted (at most
       25 ps), which the first three drawings missed (83, 60 and 40.7 ps) and the driver's
       resizing on the extraction met.
     - Closed
   * - R35
     - Cases run on the extracted channel: the documents named neither the test-in pads' 0.9 V
       drive before test is set, nor that reset_cycles 9 holds only from a settled channel.
     - Moderate
     - README and datasheet state both.
     - Documents only.
     - Closed
