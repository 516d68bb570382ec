# Design failures

Each entry is a failure met while building the channel, with its cause and the fix.

## Sequencer

- **Stuck outputs when $ROOT was not expanded.** Run by hand, ngspice lowercases the d_cosim `sim_args` path and leaves `$ROOT` as it is. Icarus then fails to open the vvp, yet ngspice exits 0 with both outputs at 0, and only the failed measures show it. signoff substitutes `$ROOT` and links the vvp into the run folder, so every deck measures a release time, which fails when the logic did not run.
- **Unknown outputs with rst_n high at t = 0.** The flops stay X, the dac bridge drives vdd/2 and the kit buffer resolves it arbitrarily. The decks start rst_n low, so the channel's operating point is solved with reset low and reset rises about 2 ns into the transient.
- **Duplicate device name.** The test pin's series resistor and the bridge-side resistor were both `Rtest`, and ngspice stopped. They are now `Rtest` and `Rtest_dac`.

## Reset switch and driver

- **Gate resistance read in gigaohms.** A source placed on a subcircuit's inner node (`x2.inner`) did nothing, silently. The gate resistance is now taken from the drop from `sum` to `x1.inner` with the path current.
- **Summing node at 1.79 V in the injection run.** `uic` with an `.ic` on the summing node alone left the other plate of Cin at 0 V. The run now starts from its operating point.
- **L = 0.15 um gate too weak at ss_cold.** The gm/ID tables, taken at VDS = 0.9 V, favour the short device, but with no drain voltage its threshold is higher than at L = 0.35 um. The gate sizes come from triode sweeps at 0.8 to 1.0 V.

## Network and muxes

- **Wire loads counted twice.** The blocks first carried loads on nets that the core and the top level already load. They now keep only their own inner estimates, and the driver was resized with the core's phase loads.

## Amplifier and bias

- **Fixed start-up trip near 0.4 V did not leave the dead state.** The outputs and summing nodes stalled near 0.5 V with the pair still starved, 260 to 475 mV below vcm, and at ff_hot the loop stayed stuck after the pads connected. The start-up device now trips when the CMFB currents show the output common mode 35 to 50 mV below vcm.
- **Output common mode 20 mV off.** The mirrors' drain voltages did not match and the start-up node sat half on. The reference diode now has its cascode gate on vcm, so it works at the tails' drain voltage, and the ratioed devices are repeated units.
- **nf gave a fatal model error.** `nf` picked another bin with a bad u0 and wrong current ratios, so the OTA's ratioed devices use `m` on identical units.
- **CM loop could not be broken at the outputs.** The CMFB closes inside the OTA, so the stability deck drives the vcm line and reads the CM phase only at its crossover, where it agrees with a true break within about 2 degrees.
- **Reversed loop sign read as a good margin.** A wrong sign gave 216 degrees. The stability measurement now fails when the differential loop gain does not start near 0 degrees or the margin at the crossing is outside 0 to 180 degrees, and the deck fails when an operating point puts the output common mode more than 50 mV from vcm.

## Whole channel

- **False operating point in 3 of 30 offset samples.** With signoff's start-up file (ngbehavior hsa), the kit's res_xhigh_po let the first operating point settle with Rf's inner nodes at hundreds to thousands of volts, and the outputs 2 V apart. .nodeset did not avoid it. The transient decks now hold the loop's nodes at vdd/2 with .ic while the first point is solved. The offset's abs(mean) + 3 sigma went from 2092 mV to 8.3 mV.
- **HD3 window reached back to the tone's start.** The measurement took the last four periods, which began at the tone's first edge, while the deck's own swing check starts a period later. It now takes the last three, from 16 us, and HD3 moved from -66.9 to -68.4 dBc at tt.
- **Offset and residual read about twice too high.** Devices drawn as m repeated units got one mismatch draw at the sigma of a single unit, because the kit scales the draw by its own mult parameter, which m does not set. By a hand estimate from the kit's mismatch coefficients the first-stage loads (m = 8) dominated. The output offset's abs(mean) + 3 sigma read 8.9 mV, with one residual sample at 0.90 mV. Every m-copied device now carries mult = m, so its draw has the sigma of its whole gate area, as the drawn units will average. The offset became 4.7 mV and the worst residual 0.47 mV.
- **Poly resistors silent in .noise.** res_xhigh_po and res_high_po contribute nothing to ngspice's noise. The noise deck measures Rf and Cin on a second hp_network outside the channel and adds Rf's 4kT/R, referred to the input through Cin.
- **meas does not work on a noise plot, and vectors stay in their plot.** The noise deck reads the single-point spectrum directly and carries values between plots as variables.
- **d_cosim does not survive a second transient.** After `reset` or a second `tran` the co-simulator reports 0 inputs and outputs, so the dead-start case is its own deck and not a second run of the powerup deck.
- **Dead start not recovered at ss.** From outputs and summing nodes at 0 V at full supply, the summing nodes' common mode reached only 0.59 to 0.62 V in the 4 us power-up reset, because it charges through R_rst (Cin + Cf) with a time constant near 3 us once the outputs are up. The starved pair then let the start-up device and the CMFB trade the output common mode in a slow relaxation oscillation (outputs swinging between 0.64 and 0.89 V at ss_cold), and the 20 us figure read 30 to 43 mV. Releasing the first reset at 8.7 us still left 17 to 23 mV, at 12.7 us 1 to 6 mV. The sequencer now holds reset for 256 periods (16 us) after rst_n whatever the strobe does, and the figure is 0.2 to 2.5 mV at the five corners.
- **Common-mode loop turned over at low frequency.** Below about 100 kHz a second common-mode path through the summing nodes lifts the reference-to-output gain above one, so T = H/(1 - H) starts at -180 degrees. The measurement reads the common-mode margin only at the crossing and does not check its start.

## Corners

- **Channel never reset at sf, 1.62 V, -40 C.** The switch driver's cross-coupled keeper solved its operating point in the wrong state, and the always-on pass gate from the reset line into it held the kit buffer's output at 0.55 V. ph stayed low and the step railed the outputs. The keeper is gone, so no driven input fights a latch, and sf_cold is a corner of the project's configuration with its own residual row.
- **Rf had no temperature coefficient.** The kit's res_xhigh_po body is a behavioural source, on which ngspice drops the model card's tc1 and tc2. Scaling the segments' length by a `.param` of `temper` failed, because ngspice does not evaluate `temper` in a subcircuit's instance parameters, and `alterparam` with `reset` cannot be used because d_cosim does not survive a reset. Every deck now sets tc1, tc2 and dtemp on the 24 body sources with `alter` before its first analysis (benches/rf_temperature.spice). lf_corner at ff_hot moved from 3.96 to 4.56 kHz.
- **Test-out error at 0.9 V.** With an output driven to 0.9 V at ss_cold the test-out gate's NMOS is near off (0.72 V of gate drive with 0.9 V of source-to-bulk bias) and the 40 um PMOS carried the level alone, about 1 kohm, so the pad read 0.87 mV low against 0.5 mV. The PMOS is now 240 um, and the error is 0.28 mV there.
- **False operating point in the ac deck at a crossing.** At fs, 1.98 V, 85 C the ac deck's first point put the outputs at 2.8 V, with Rf's inner nodes far off, and the pass band never crossed -3 dB. The decks with no transient (ac, noise, headroom) now give Newton a starting guess of vdd/2 on the loop's nodes (benches/op_start.spice), and the crossing reads 4.54 kHz and 2.63 MHz.
- **A threshold of 0.9 V on the release measures.** The decks found reset's release at 0.9 V, 56% of the supply at 1.62 V. They now use vdd/2.
- **Output common mode low on mismatch samples.** With the powerup bench on three samples at tt the output common mode sat 15 to 22 mV below vcm and kick reached 0.38 V, while the nominal run read 0.7 mV. By a hand estimate from the kit's mismatch coefficients, the CMFB's 35 uS turns each 1% between the loads' current and half the tail's into about 6 mV, and the small PMOS reference branch (10 uA on 32 um2) was the largest single contributor. That branch now runs at 40 uA on four times the area, and the three samples read 6 to 15 mV on the schematic and 2.8 to 9.8 mV with the core extracted.

## Common-mode control

- **Output common mode off by up to 25 mV on mismatch.** With 35 uS of CM transconductance every 0.1 uA between the tail, the loads and their reference moves the output common mode by about 3 mV, and the mirrors were small (the tail 72 um2 at gm/ID 14, the CMFB diode 13.5 um2 of pfet_01v8_lvt, whose threshold sigma is 10.9 mV um). Per-device sensitivities times the kit's sigma summed to 9.3 mV at ss_cold. Every mirror device in the balance now comes from a large unit, and the load reference sits in the core beside the tail and the loads.
- **Larger loads at the edge of saturation.** The 9/6 um loads at gm/ID 6 had 0.46 V of VSD at ff_hot against their diode's 0.67 V, and the nominal error rose from 2.5 to 7.5 mV there. A resistor in each reference diode's drain (5.2 kohm at 40 uA, 20 kohm at 10 uA) now gives the diode the loads' VSD.
- **CM phase margin down to 53 degrees.** The CMFB diode and mirrors at 3/4 um put a pole near 16 MHz on their gate node, and pm_cm fell from 57.9 to 53.1 degrees at ff_hot with the core extracted. The sense capacitors went from 0.1 to 0.4 pF, so that the divider stays flat against the CMFB pair's gate through the crossover, and pm_cm is 60.4 degrees.
- **False operating points again.** With the new OTA and the 12 Mohm Rf the ac deck's first point failed from its guess at sf_cold and at ss_cold, and gmin or source stepping walked to res_xhigh_po's branch where the body's resistance turns negative (summing nodes at 2.7 V, Rf's inner nodes at -4 kV), so lf_corner could not be read. Which corner failed moved with every change of the guess or options. benches/op_start.spice and the stability deck now check that the outputs sit at vcm and the summing nodes at the outputs, and try source stepping and then a 100 us transient operating point before they fail the run.
- **No released operating point at one crossing.** At fs, 1.98 V, 85 C the stability deck's released point failed every fallback (gmin stepping, a transient operating point, source stepping) or left the outputs off vcm, so `make crossed` measured no margins there. A first check that held the summing nodes within 20 mV of the outputs also sent correct points down the fallbacks, because junction leakage through Rf moves them some tens of millivolts at 85 C; the check now allows 200 mV. The crossing was a listed miss until c8add1e, whose resized reference resistors changed the released point enough that the first Newton solve finds it; the fallbacks are unchanged.
- **Start-up clamp made the dead state stable.** An NMOS that held kick low whenever the reset was open stopped the oscillation after an early release, but in released operation nothing then left the dead state, and the decks with no transient found it (ac at ff_hot, ss_cold and sf_cold). The clamp was taken out.
- **A dead channel read as a residual.** A channel whose outputs sat at 0 V showed no differential output, and the residual row read it as met (a run on a half-edited netlist gave 0.004 mV). The step measurement now fails the run when the output common mode is more than 0.1 V from vcm.

## Common mode at the crossings

- **Reference diode in triode at fs, 1.62 V, 85 C.** XRP1 was written as one 5.2 um segment (6.14 kohm at tt in the kit's model, where 5.2 kohm was meant) and drawn as two 2.6 um segments, each with its two heads (7.10 kohm). At 85 C with res high and a fast PMOS its 0.29 V drop left XMP1 below its vdsat while the loads, at the second stage's 0.41 V of VSG, sat 52 mV above theirs, so the loads carried more than their reference, XMDB followed into triode, and the output common mode sat 35.8 mV low with kick half on (`make crossed` at that crossing). The resistors are now written as drawn, two segments each, and sized with their heads.
- **No length fits every corner.** The drop that matches a diode to its loads is 0.21 to 0.23 V at the fast hot corners and 0.14 V at ss_cold, and the loads sit within 57 mV of their vdsat at fs and 85 C, where a few tens of millivolts between the diode's VSD and theirs move the output common mode by millivolts. Over six lengths of XRP1 and XRDA/B (schematic op at eleven corners and crossings) the error at fs, 1.62 V, 85 C and at fs, 1.98 V, 85 C moved in opposite directions by about 11 mV together, so the lengths centre it: -5.1 and +5.5 mV.
- **One segment shorted its own resistor.** layout/core.py takes a chain's two ends from the bottom heads of its first and last segments, which is right only for an even count. A one-segment XRP1 joined pshift to pbias, and LVS failed on those nets. The resistors stay two segments each.
- **Start-up device swinging the outputs after a dropout.** After a supply dip to 0 V the reset switches' PMOS wells pull the summing nodes to about 0.5 V, the pair is starved, and kick with the CMFB swung the outputs rail to rail. A capacitor on kick turns it into an integrator: 2 to 5 pF held the outputs 50 to 70 mV under vcm at five corners (schematic), 1 pF still swung at ff_hot, 20 pF left the outputs at 0 V at ss_hot within the run, and no value held sf_cold. XMSP/N at L 4 swung without the capacitor, and at L 8 with 3 pF they could no longer pull the second stage up at ss_cold and ff_hot. XCK, 2.8 pF of NMOS gate above its threshold, stays; `make dips` still finds 6 of 72 points that swing at ss_cold, ff_hot and fs_hot (24 before) and 2 of 24 at sf_cold.
- **The integrator widened the core.** XCK's three 12/10 um units at the end of the first sink row made that row the widest, 183.0 um against 165.8 um. They sit at the end of the reset switches' NMOS row instead, which costs 8.6 um of height.
- **The cboost fault stopped applying.** Its patch on layout/core.py named the switch row's old lines, so `patch` failed and signoff reported the fault as an error, not a catch. The patch was made again against the new row.
- **A never-allowed state voided the margins.** With iref at 8 uA at ff_hot, state 5 of the stability deck (reset with the pads on, which the sequencer never allows) was no negative-feedback loop at its crossing, and benches/measure.py failed the whole run, so pm_reset, pm_settled, pm_cm and pm_test had no value. State 5 is now measured apart: where it has no margin, or no operating point, a note says so and the allowed states stand.
- **Loop variables lost between operating points.** The headroom bench's first trip sweep kept its counter in a vector, which each `op` leaves behind in the previous plot, so every step failed. The counter and the current are shell variables.

## CI time

- **Three ngspice processes in one signoff slot.** The model bench started its two step decks beside the block runs, so a slot used three cores. The decks now run one after another.
- **The clock sets the step count.** The transient decks spent 16 us in the power-up hold, where each 62.5 ns clock period still takes about 14 time points. The decks that start at their operating point run a build with a 64-period hold, and CW-on moved from 18 to 6 us. The extracted core after the repair has 214 devices, and a time point costs about 50% more than before, which took most of what the hold gave back. On 707c434 the step deck at tt still took 9779 time points over 21 us, three quarters of them for the clock: a pulse source puts four breakpoints in every period, and after each one ngspice cuts the step to a tenth of the interval and grows it back by doubling. The clock now runs in the digital domain (below).
- **The model's planted fault runs on two slots.** signoff plants its faults side by side and gives each a share of the cores, two of eight for four faults. The others end within minutes, and the settling fault then runs the model bench's twelve samples two at a time, each with its block runs, its fit and two step decks one after another, for about 20 minutes. With the step decks beside the block runs, as before, the same phase took 7 minutes, but the spec phase then put three processes in a slot. The fault is now caught by the model's own test of a step that the reset leaves unsettled, in seconds.
- **A smooth clock reached the sequencer late and reversed Icarus.** These trials ran the step deck at tt on sample 1 of 707c434's netlist with the clock changed. A squared sine with no breakpoints took it to 2557 time points, but the adc_bridge saw each edge at the first time point past vdd/2, up to one 10 ns step late (the first release came 5.5 ns late), and ngspice twice asked Icarus for an earlier time near the reset's closing at 6.14 us ("time reversal in Icarus Shim VPI"), which voids a run. A 0.2 pF load on the clock pin, to make the steps resolve the edges, took 31471 time points.
- **A ring of a NOR stalled at the operating point.** An event-driven ring clock of one d_nor with a stop input did not settle in the operating point's event iteration ("Too many iteration passes in event-driven circuits"). A d_nand whose enable is low at the operating point holds its output high there, and its enable rises at 11.5 ns.
- **A 1 ns output delay cut back accepted steps.** With the clock off the analog time points, the step that carries a clock edge can end up to 10 ns past it. d_cosim then shortens that step back to an output that comes 1 ns after the edge, and when the shortened step failed to converge ngspice asked Icarus for a time before the one it had run to (twice at 6.1365 us in the step deck at tt). The sequencer's outputs now leave 12 ns after the clock edge, longer than any step, so they go out without cutting a step back.
- **Noise plot named by number.** The noise deck selected its spectrum as `noise1`, and the operating-point check that runs first moved the numbering, so the run stopped. The deck now reads the current plot after the analysis.

- **Model decks lost the sequencer under a folder with capitals.** model/decks.py wrote the project's absolute path in place of $ROOT, and ngspice lowers the case of a deck's text outside its .include lines, so in a clone whose folder name had a capital letter d_cosim looked for the lower-cased path and found nothing. The timing block failed and the sample runs hung. The decks now copy each such file beside the deck under a lower-case name, as signoff does for its own decks.

## Layout

- **Open-loop crossing taken for the gain-bandwidth product.** The core's row first read the OTA's open-loop unity-gain frequency with 7 pF a side, 14 MHz at tt, because the output pole near 10 MHz lies below the gain-bandwidth product there. The closed loops cross near 2.5 MHz, where that pole costs little, so the row reads the gain times the frequency at 1 MHz, 26.7 MHz at tt, and the deck prints the crossing beside it.
- **MIM units over the generator's limit.** Magic's MIM procedure draws at most 30 um a side, so each 38.6 um cboost unit became two units of 27.29 um in the schematic and the drawing.
- **Stale devices from an earlier build.** The device generator deleted the old GDS files but kept Magic's .mag files, so `load` opened the old cell and drew the new device over it, and about 1000 DRC errors appeared in a reused build folder. The .mag files go too.

## Sequencer

- **One period too many on the first strobe after power-up.** The count ended and cleared `waiting` on the same edge, and `reset_next` read `waiting` before that edge, so the first reset after rst_n that outlasted the power-up count held reset for reset_cycles + 2 periods. The channel benches never showed it, because their first count ends inside the power-up reset. The sequencer's Icarus bench found it (scenario first_strobe_after_power_up, reset fell on edge 414 where 413 was due). `waiting` now yields to the count.
- **rst_n released into every flop at once.** rst_n's release reached every flop asynchronously. It now passes a two-flop synchroniser, asserts at once and keeps reset asserted through it.

## Model

- **Loop block without the test mux.** The first settling block was the core, bias, hp_network and switch driver alone. With the same reset window it left 53 mV where the channel left 61 mV, because the test mux's output gates load the outputs. The block is now the channel's own netlist with a bench source in place of the sequencer, which also makes each sample draw its mismatch as the step bench does.
- **Release charge taken from the plan's summing-node capacitance.** The output after release follows v_out + (Cin + Cf + Cx) / Cf v_sum, and the block runs put the effective Cx near 7 pF at tt, not the 1 pF of the plan. A block window of 1 us leaves too little on the summing node to see it, so the model overshot the short reset by 20%. The block's reset is now ten periods, whose release leaves millivolts on the summing node, and the fit weights the release.
- **False minima and an unstable integration.** From a generic starting point the least-squares fit stopped at 50 to 120 mV rms with a 40 MHz output pole, and the fixed-step integration then diverged in the coarse steps after release. The fit now runs twice (the trajectory, then the tail and the release), starts near the values that it finds at tt, bounds the output pole at 100 MHz and sizes every step to the loop's fastest pole.
- **Injection kick of the wrong sign.** The model put a release's charge on the summing node with the wrong sign, so a positive injection moved the output negative. A test with a known kick caught it.
- **Timestep too small in the sequencer block.** The first timing deck stopped at 2 us with `tran 0.1n` and the switch driver unloaded. The deck now loads the phases with the core's gate and wire capacitance and runs at 1 ns.
- **$ROOT inside an included file.** ngspice expands no variables, and the command bench's decks first included benches/sequence.spice as it is, so d_cosim found no model file. The bench now copies included bench files into its deck with $ROOT replaced.
- **CI over its 30 minutes.** The first clean-clone run with the model took 2094 s. signoff runs the settling fault's twelve model runs two at a time, and each run ran its two step decks one after the other. The step decks now start first and run beside the block runs and the fit, and the next clean-clone run took 1760 s.

## Drawing the other leaves

- **Rf's temperature by instance path.** The decks set Rf's tc1, tc2 and dtemp with `alter @b.xdut.xhp.xrf...`, which an extracted hp_network renumbers, so every channel run would have been voided. benches/rf_temperature.spice now defines the kit's sheet-resistance parameter of res_xhigh_po again, scaled for the run's temperature, so the coefficients reach every res_xhigh_po whatever its name. Four things had to be found first. A later `.param` of the same name is ignored when the kit's definition has a random term, unless the new one has one too. A definition that names itself stops ngspice. A parameter that names `temper` stays an expression, and the kit's subcircuit call then cannot be parsed, so the temperature comes from the control block (`alterparam rf_dt`, then `reset`). The corner's sheet resistance was first read from res_high_po's, whose random term took a draw from every device's mismatch after it and moved every sampled figure; it now comes from the p-well's, which has none. The older entry below that ruled out `reset` for d_cosim is true of a reset after a transient: a reset before the first analysis left the step bench's release times and residuals as they were. lf_corner at ff_hot read 4.0445 kHz before and after on the schematic.
- **Device probes on a renumbered mux.** The testmode deck read the mux gates' conductance with `@m.xdut.xmux...`, which failed on the extracted mux and left the row unmeasured. The output gate's resistance now comes from its drop and the pad's 1 Mohm (30.0 ohm at tt against 30.1 ohm on the schematic). The input gates carry no DC, so that deck no longer prints theirs.
- **A layout-only Rf fault built nothing to simulate.** Rf drawn from res_high_po failed LVS against the schematic's res_xhigh_po, and signoff extract then wrote no netlist, so the channel's lf_corner could not move. The planted fault now changes the drawing and the schematic together, as a designer's wrong device choice would, and lf_corner catches it (14.2 to 23.0 kHz).
- **The dummy phases out of step.** The first three drawings of the switch driver left the dummy phases 83, 60 and then 40.7 ps from their main phases at sf_cold against the row's 25 ps, and a sweep of XPT, XNDPHB and XNPH on the extraction reached 27.8 ps. With the floorplan's wire (equal on a main phase and its dummy) the third drawing read 47.4 ps. A main phase and its dummy are driven by opposite device types, so sf and ss_hot pull the skew in opposite directions. A coordinate search of the input inverter and the dummy stages on the extraction (each step a new drawing, extraction and five corners) found XN1 0.62, XP1 3.12, XPDPH 4.69 and XPDPHB 3.5 um, 3.7 to 21.8 ps, with the skew at assertion down from 42 to 105 ps to 23.5 to 87 ps.
- **False released point in core_gbw.** With the divider in twenty segments, the core's gain-bandwidth deck found an operating point at ss_hot only through ngspice's own transient fallback, 72 mV under vcm with a gain of nine, and the row read 0.023 MHz. The deck now checks the output common mode against vcm and tries source stepping and then a 100 us transient operating point, which finds the point (21.5 MHz).
- **False released point in the stability deck.** At ss_hot Newton put the released summing nodes on res_xhigh_po's false branch (2.5 V), and a 100 us transient operating point cannot charge them through Rf's 0.6 ms, so the deck stopped with the outputs 68 mV low. Nodesets on Rf's inner nodes did not help; a gmin of 0.1 nS finds the point. A 5 ms transient operating point also did, in 3 minutes a state. Then `make crossed` found the deck voided at ff, 1.98 V, 85 C with res high, where the first operating point of state 5 overflowed Rf's body expression during gmin stepping (an ngspice error, although the point was then found), so the deck now runs every state at 0.1 nS.
- **A point found and lost again.** At ss, 1.62 V, -40 C with res low the ac deck's first point put the summing nodes at 2.7 V; source stepping then found a point that passed the branch check, and the deck's own next operating point, with the same options, was back on the false branch, with the channel's gain at 3e-8. benches/op_start.spice now tries the 0.1 nS gmin before source stepping, and the crossing reads 2.91 kHz and 2.54 MHz.
- **Headroom trip sweep off its branch.** With the drawn leaves' schematics (the segmented divider, the resized switch driver) the headroom bench's trip sweep left its branch at tt at 0.95 uA a side, 1.73 V from vcm, and stopped; with either of the old netlists it did not. The released point and each sweep step now try the 0.1 nS gmin before they fail, and `make headroom` gives 743411b's figures at the six corners.
- **Model fit in a local minimum.** With every leaf extracted the model's short-reset residual at ff_hot sample 3 read 0.381 mV against the transistors' 0.487 mV, an agreement of 1.08. Started from Cx = 1 pF in place of 5 pF the same fit ended at a lower cost and 0.444 mV. The fit now starts from 1, 3 and 5 pF and keeps the lowest cost; over the twelve sampled runs of that CI run (refitted from their saved block runs) the worst agreement went from 1.08 to 0.44.
- **Extracted MIM units read 4% high.** Magic's extraction adds the met4 plate's overlap and fringe over the met3 plate to each MIM device, about 108 fF on a 2.5 pF unit, so the extracted Cin is 52.0 pF against 49.9 pF. The ratio holds, but Rf Cf rises with it and lf_corner at ff_hot fell from 4.04 to 3.87 kHz. The core's Miller and cboost units carry the same addition. It is left as extracted.
