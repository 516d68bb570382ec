# Rishold datasheet

Rishold is the receive-baseband offset canceller for the I channel of a mobile UHF RFID reader, in SKY130 with 1.8 V devices. It is a fully differential capacitive-feedback amplifier with a gain of 10 (Cin 50 pF, Cf 5 pF, Rf 11.9 Mohm a side, each Cin and Cf built from 2.5 pF units). At CW-on a reset closes a 40 kohm path across each feedback branch, so the self-jammer's DC step of up to 300 mV and the amplifier's offset are stored on the input capacitors. When the reset opens, the settled high-pass corner (1.7 to 3.9 kHz over corners) passes the FM0 backscatter at 40 to 640 kbps and blocks the step. A production tester reaches the channel through an analog test mode.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | in | Passive-mixer output, 200 ohm a side, 0.9 V common mode, FM0 on a differential step of up to 300 mV |
| outp, outn | out | Differential output at vdd/2 common mode, for a 2 pF filter load a side |
| iref | in | 10 uA reference current, sunk into an NMOS diode |
| test | in | 1 selects the test input. Static: set before cw_on is strobed |
| test_inp, test_inn | in | Test-in pads, 1 Mohm and 100 pF each on the tester side. Driven by the tester at 0.9 V common mode, as the mixer output, before test is set. |
| test_outp, test_outn | out | Test-out pads, 1 Mohm and 100 pF each on the tester side |
| clk | in | 16 MHz |
| rst_n | in | Sequencer reset, active low, asserted at once and released through two flops. Held low until the supply is in range, and asserted again after any dip of the supply below 0.9 V |
| cw_on | in | CW-on strobe, asynchronous to clk |
| reset_cycles[6:0] | in | Reset length in clock periods, minus one. Static: set before cw_on is strobed |

## Operation

- After rst_n is released the channel stays in reset for 256 clock periods and until the first strobe has been counted out, so it powers up in unity feedback.
- Each rising edge of cw_on is synchronised by two flops and closes the reset three clock edges after the strobe. Reset opens reset_cycles + 1 periods later. A new edge during the count restarts it.
- With reset_cycles = 63 (4 us) the residual 15 us after CW-on is the stored offset's tenth, 0.1 to 0.3 mV input-referred on the locked samples. The model puts the shortest safe setting at reset_cycles = 9 at tt and 18 at ss_hot for a CW-on from a settled channel (see the curves below). A CW-on soon after a CW-off, with the outputs still saturated, needs a longer reset: reset_cycles 9 fails 1 mV in that case at tt.
- A strobe one clock period wide is captured, because it always spans one rising edge. The sequencer's bench checks this case and every phase of the strobe against the clock.
- test passes a two-flop synchroniser, cleared with the sequencer's other synchronisers, so a change of test reaches test_out_en on the third rising clock edge after it (125 to 187.5 ns at 16 MHz). test_out_en is the synchronised test and not reset, registered. It falls on the edge that closes the reset and rises one period after the reset opens, so the test pads and the extra Miller capacitance (cboost) are never connected during a reset. test and reset_cycles are static pins, set before cw_on is strobed and held while the count runs: the tester selects the mode first and then strobes cw_on. The tester must hold the test-in pads at 0.9 V common mode before it sets test. Pads left at 0 V when test is set pull the summing nodes down to ground, and the channel then fails to recover through the test-mode CW-on reset.
- rst_n must stay low until the supply is in range, and must be asserted again after any dip of the supply below 0.9 V while the channel runs. Every dip swept that stayed at 0.9 V or above (1 to 30 us) left the channel back within 20 mV of its common mode 20 us later by itself, and so did dips to 0.7 V of up to 3 us; deeper or longer ones did not at some corner (supply dips, below). If the power-up hold ends while the supply is still low, or after such a dip, the summing nodes are left near 0.3 to 0.5 V and the input pair starved: the start-up device then holds the outputs 20 to 70 mV under vcm, or after some dips swings them rail to rail with the CMFB, and a CW-on reset is too short to bring the summing nodes back. An rst_n pulse once the supply is up recovers the channel through the next 16 us hold (rearm row).
- The residual row holds for a jammer that has completed its step at least 0.85 us before the reset opens (about 3.3 us after CW-on at reset_cycles 63). A step that is still moving when the reset opens is stored only in part (see the arrival table below).
- The output common mode is vdd/2 (0.81 to 0.99 V). It is a ratio of the supply, which keeps the tail sinks in saturation at 1.62 V; a 0.9 V level made from the bench current and a poly resistor would spread about 14%.

## Characteristics

Every figure below is from `.ci/run` on a clean clone of commit 5b3875d with an empty HOME, which ran `signoff run` on every configuration in signoff/ (the run of bd131ab gave the same figures to the digits shown). The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, res and cap high), ss_hot (1.62 V, 85 C, res and cap high), ff_hot (1.98 V, 85 C, res and cap low), sf_cold (sf, 1.62 V, -40 C, res and cap high) and fs_hot (fs, 1.62 V, 85 C, res and cap high). Rows on mismatch samples use the locked fixed seeds. The Source column says what was simulated:

- **extracted**: the whole channel in ngspice with its five analog leaves (core, hp_network, test_mux, switch_driver and bias) drawn and extracted (C only), the routes between them estimated from the floorplan, and the kit's buffers from their SPICE netlist.
- **model**: the Python model, with parameters fitted to block runs of the same corner and sample.
- **RTL** and **flow**: the sequencer in Icarus, and through the kit's OpenROAD flow.

The channel's leaves take 0.19 mm2 and its floorplan's bounding box 388.8 by 743.0 um, about 0.29 mm2 (README, floorplan).

| Row | Limit | Typical (tt) | Worst | Where | Source |
|---|---|---|---|---|---|
| Residual, input-referred, 15 us after CW-on | at most 1 mV | 0.109, 0.087, 0.169 mV | 0.172 mV | ss_hot sample 3 | extracted |
| Residual at sf_cold (project row) | at most 1 mV | | 0.171 mV | sf_cold sample 3 | extracted |
| Settled low-frequency corner | at most 5 kHz | 2.57 kHz | 3.87 kHz | ff_hot | extracted |
| Upper -3 dB corner | at least 1.5 MHz | 2.55 MHz | 1.87 MHz | ss_hot | extracted |
| Output offset after reset, abs(mean) + 3 sigma | within 10 mV | 3.39 mV | | tt, 30 samples | extracted |
| Output common mode from vcm after reset, signed, abs(mean) + 3 sigma (project row) | within 20 mV | 8.73 mV | 10.2 mV | ss_cold, 30 samples (9.63 mV at ff_hot) | extracted |
| Input-referred noise at 100 kHz (.noise estimate that ignores the switching) | at most 30 nV/rtHz | 16.3 | 19.3 | ss_hot | extracted |
| Test mode, DC error to the test-out pad (outputs at vdd/2) | at most 0.5 mV | 0.027 mV | 0.066 mV | ss_cold | extracted |
| Test mode, DC error with each output at 0.9 V (project row) | at most 0.5 mV | 0.027 mV | 0.307 mV | ss_cold | extracted |
| Supply current | at most 0.5 mA | 0.208 mA | | tt only | extracted |
| FM0 half-bits wrong, 640 kbps, from 15 us after CW-on | 0 | 0 | 0 | every corner | extracted |
| Phase margin in reset | at least 50 deg | 70.4 | 62.5 | ff_hot | extracted |
| Phase margin settled | at least 50 deg | 85.1 | 80.8 | ff_hot | extracted |
| Common-mode loop phase margin | at least 50 deg | 64.1 | 60.0 | ff_hot | extracted |
| Phase margin in test mode | at least 45 deg | 59.0 | 54.1 | ff_hot | extracted |
| Start-up, output common-mode error 20 us after the ramp | at most 20 mV | 0.43 mV | 4.98 mV | fs_hot | extracted |
| Start-up on three samples (project row) | at most 20 mV | 3.46 mV | 6.81 mV | fs_hot sample 3 | extracted |
| Start-up device's gate when idle (project row) | at most 0.3 V | 0.078 V | 0.098 V | fs_hot sample 3 | extracted |
| Dead start from 0 V at full supply (project row) | at most 20 mV | 0.54 mV | 7.80 mV | fs_hot | extracted |
| Re-arm after an early release in a 100 us ramp (project row) | at most 20 mV | | 1.61 mV | ff_hot | extracted |
| HD3, 100 kHz at 400 mVpp out (stretch) | at most -50 dBc | -70.5 dBc | -65.1 dBc | ff_hot | extracted |
| Model agreement on the 15 us residual | at most 1 | 0.204, 0.096, 0.184 | 0.744 | ff_hot sample 3 | model against extracted |
| FM0 eye at 40 kbps, 20 us after CW-on, share of settled (stretch) | at least 80% | 100.2% | 99.9% | sf_cold | model |
| Sequencer bench failures | 0 | 0 | | 4610 checks in 16 scenarios | RTL |
| Sequencer outputs unknown after reset | 0 | 0 | | | RTL |
| Sequencer setup slack, slow and fast, 5% derate | at least 0 ns | | 9.38 ns | slow | flow |
| Sequencer hold slack, slow and fast, 5% derate | at least 0 ns | | 0.147 ns | fast | flow |
| Sequencer routing violations after detailed route | 0 | | 0 | | flow |

Each leaf's own configuration holds it at the five corners of signoff/core.toml (tt, ss_cold, ss_hot, ff_hot, sf_cold), on its extraction alone:

| Leaf | Row | Limit | Worst | Where |
|---|---|---|---|---|
| core | Gain times frequency at 1 MHz, open loop, 7 pF a side | at least 17 MHz | 21.5 MHz | ss_hot |
| hp_network | Gain, Cin over Cf less the other side's coupling, at 1 MHz | 9.9 to 10.1 | 10.018 | ff_hot |
| hp_network | Feedback factor, Cf over the summing node's whole capacitance | at least 0.0901 | 0.0903 | ff_hot |
| hp_network | Coupling from one side's input to the other side's summing node | -0.01 to 10 fF | 0.012 fF | every corner |
| test_mux | Capacitance on each output from the off test-out gates, pads on the tester's load | at most 500 fF | 201 fF | ss_hot |
| switch_driver | Skew of a dummy phase against its main phase at release | at most 25 ps | 21.8 ps | sf_cold |
| bias | Settling of vcm and nbias to 1 mV after a 0.18 V supply step | at most 2 us | 1.19 us | ss_hot |

Every configuration ended with SIGNOFF PASS. Each leaf's DRC is clean and its LVS matches. signoff marks the channel's rows "met on the schematic", because seq_buffers, the kit's own cells, has no layout in the project; the five analog leaves are extracted in every run.

### Jammer arrival

The residual row holds for a step at the strobe. `make arrival` (commit d67f3f9, every leaf extracted; tt and ss_hot, three samples) swept the step's start and its ramp time against the reset, which opened 4.149 us after CW-on:

| Step complete before the reset opens | tt, worst sample | ss_hot, worst sample |
|---|---|---|
| 4.05 us (step at CW-on) | 0.169 mV | 0.172 mV |
| 1.65 us | 0.168 mV | 0.214 mV |
| 1.45 us | 0.173 mV | 0.313 mV |
| 1.25 us | 0.204 mV | 0.547 mV |
| 1.15 us (3 us ramp from CW-on) | 0.172 mV | 0.183 mV |
| 1.05 us | 0.323 mV | 0.835 mV |
| 0.85 us | 0.507 mV | 0.199 mV |
| 0.65 us | 0.976 mV | 9.36 mV, missed |
| 0.45 us | 16.7 mV, missed | 55.9 mV, missed |
| 0.25 us | 99.4 mV, missed | 144 mV, missed |
| ramp still running 0.85 us after the opening (5 us ramp) | 54.8 mV, missed | 59.4 mV, missed |

The residual therefore holds for a jammer whose step is complete at least 0.85 us before the reset opens, that is within about 3.3 us of CW-on at reset_cycles 63. With only the core drawn (168e4cc) the same sweep needed 1.15 us.

### Corner crossings

`make crossed` (commit 5845815, every leaf extracted) ran step, function, powerup, deadstart, testmode, ac and stability once at fifteen crossings of the specification's ranges of process, supply, temperature and passives, step and powerup on two mismatch samples. All 225 row figures were met. The worst: residual 0.112 mV, lf_corner 3.88 kHz, hf_corner 1.91 MHz, pm_cm 58.9 degrees, pm_test 54.3 degrees, startup 5.56 mV, startup_samples 9.00 mV, kick_off 0.097 V and dead_start 7.80 mV, each at an fs or sf crossing (README, corner crossings).

### Mismatch

`make montecarlo` (commit bd131ab, every leaf extracted, 100 samples, seed 2) met every row on every sample. abs(mean) + 3 sigma: residual 0.292 to 0.298 mV over the five corners (worst sample 0.316 mV), offset 3.49 mV at tt, cm_offset 8.53 mV at tt, 10.1 mV at ss_cold and 8.46 mV at ff_hot (README, mismatch).

### Supply dips

`make dips` (commit d67f3f9, every leaf extracted) dipped the supply, with 0.5 us edges, while the channel was released, at ss_cold, ff_hot, fs_hot and sf_cold. Recovered means within 20 mV of its common mode, with kick at most 0.3 V, 20 us after the supply came back:

| Dip level | 1 us | 3 us | 10 us | 30 us |
|---|---|---|---|---|
| 0 V | not at ss_cold, ff_hot, fs_hot | not at any | not at any | not at any |
| 0.3 V | not at fs_hot | not at ff_hot, fs_hot | not at ss_cold, ff_hot, fs_hot | not at ss_cold, ff_hot, fs_hot |
| 0.5 V | not at fs_hot | not at fs_hot | not at ff_hot, fs_hot | not at ff_hot, fs_hot |
| 0.7 V | recovered | recovered | not at fs_hot | not at fs_hot |
| 0.9 V | recovered | recovered | recovered | recovered |
| 1.2 V | recovered | recovered | recovered | recovered |

Hence the rst_n condition above. Where a dip was not recovered from, the outputs were held 22 to 66 mV under vcm, except at 8 of the 96 points (the same 8 as on 168e4cc with only the core drawn), where the start-up device and the CMFB swung them by more than 0.1 V (design review, R33; signoff/pending).

## Model

The model (model/rishold_model.py) describes the channel as a differential half-circuit. The OTA is a Miller integrator with a slew limit, an output swing and one output pole. The summing node sees the input through Cin, the output through Cf and, in reset, the reset path. Cin's input plate is driven through a series resistance (the 200 ohm source and the input mux's gate), so while the summing node still moves at release the input plate lags it and owes it charge. The residual is the sum of three terms: the step's settling, the offset held through reset, and the injection at release decaying with Rf Cf. The settled pass band and the noise (the OTA's input noise, the source, and Rf's 4kT/R through Cin) follow from the same parameters.

The model bench (model/bench.py) takes its parameters from four block runs at the run's corner and sample: the input and feedback network (Cin, Cf, Rf), the OTA with the core's switches (gain-bandwidth, input noise, reset path), the sequencer with the kit buffers (reset's edges against the clock), and the channel itself with a bench source in place of the sequencer (this sample's offset and injection, and a 625 ns reset in which the loop's parameters are fitted). On a mismatch sample it then runs the step bench on the same netlist at reset_cycles 63 and 7 for the transistors' figure. The decks run one after another.

| Corner | Residual at 7, model / extracted (mV) | Residual at 63, model / extracted (mV) | Agreement, worst sample |
|---|---|---|---|
| tt | 5.70 / 5.94, 5.61 / 5.72, 5.83 / 6.06 | 0.108 / 0.109, 0.089 / 0.087, 0.169 / 0.169 | 0.204 |
| ss_cold | 27.8 / 27.9, 29.2 / 28.4, 28.0 / 27.2 | 0.105 / 0.110, 0.086 / 0.089, 0.174 / 0.171 | 0.148 |
| ss_hot | 32.6 / 31.9, 31.1 / 31.8, 31.4 / 31.2 | 0.104 / 0.110, 0.083 / 0.089, 0.178 / 0.172 | 0.122 |
| ff_hot | 5.08 / 5.00, 5.12 / 5.07, 0.414 / 0.487 | 0.109 / 0.109, 0.084 / 0.085, 0.167 / 0.167 | 0.744 |

At ff_hot the short reset leaves sample 3 near a zero crossing of its settling, 0.49 mV where the other samples leave 5 mV, so the 20% band there is 97 uV wide and the model's 0.41 mV uses three quarters of it.

The model's other figures from the same run (nominal, no mismatch):

| Corner | Settled corner (kHz) | Upper corner (MHz) | Noise at 100 kHz (nV/rtHz) | Fitted summing-node capacitance (pF) | Fitted input resistance (ohm) |
|---|---|---|---|---|---|
| tt | 2.58 | 2.59 | 17.1 | 3.8 | 238 |
| ss_cold | 1.69 | 2.29 | 14.4 | 7.7 | 157 |
| ss_hot | 2.34 | 1.72 | 21.2 | 7.5 | 132 |
| ff_hot | 3.89 | 2.74 | 18.8 | 0.14 | 245 |
| sf_cold | 1.69 | 2.34 | 14.2 | 7.0 | 140 |
| fs_hot | 2.34 | 2.30 | 19.9 | 4.2 | 186 |

The model's settled corner lies within 1% of the ac bench's at every corner. Its upper corner and noise are estimates from a one-pole OTA and are not held to a limit. The fitted summing-node capacitance and input resistance are effective values that make the release follow the block run, not drawn parts. At reset_cycles 7 the model reads within 2.2% at tt and 9 to 11% high at ff_hot. The residual there depends steeply on when the reset closes, because the outputs are still slewing after the step: the clean clone of 707c434, whose sequencer's outputs came 11 ns earlier, read 3.95 to 4.28 mV on the transistors at tt, and the same tree with the step moved 11 ns earlier read 3.36 to 3.69 mV (`signoff sim` with `--at reset_cycles=7 --at step_delay=-11n`), which the 3.36 to 3.68 mV of the clean-clone run of 2319b7c matched; the present samples draw other offsets and read 2.90 to 3.31 mV. The input-plate term was added because ff_hot sample 1 missed the agreement row at reset_cycles 7 (1.13) without it, while a refit from the other samples' parameters returned the same minimum.

Long records on the model, which `make model-records` makes, are from its run on commit bd131ab (the model bench at tt and ss_hot on the nominal netlist, every leaf extracted):

- **Residual against reset length (300 mV step):** at tt, 84.7 mV at reset_cycles 3, 29.2 mV at 5, 5.68 mV at 7, 0.282 mV at 11, and under 1 uV from 23 on. At ss_hot, 128 mV at 3, 31.3 mV at 7, 1.33 mV at 11, 2.58 mV at 15 (the loop undershoots), and 0.083 mV at 23. Every setting from 9 (tt) or 18 (ss_hot) met 1 mV from a settled channel.
- **Steps of each sign and size at reset_cycles 63:** every step from -300 to +300 mV left the same residual as no step. At reset_cycles 7 the residual at tt was 0.095 mV for 50 mV, 0.19 mV for 100 mV, 0.045 mV for 200 mV (near a zero crossing of the settling) and 5.68 mV for 300 mV, and at ss_hot 0.91, 1.82, 4.6 and 31.3 mV, the same within 1% for either sign.
- **FM0 eye:** the 40 kbps eye 20 us after CW-on was 99.9 to 100.2% of the settled eye at the six corners (eye_model row of the clean-clone run of 5b3875d above).

## Curves

| Curve | File | Command |
|---|---|---|
| Step response at the corners, extracted | doc/step_corners.png | `python3 scripts/plot_step.py build/signoff/rishold/spec/step doc/step_corners.png` after `make check` |
| Step response at tt, extracted | doc/step_tt.png | `make step` |
| Pass band at the corners, extracted, with the model dashed | doc/passband.png | `python3 scripts/plot_passband.py build/signoff/rishold/spec/ac doc/passband.png --models build/signoff/rishold/spec/model` after `make check` |
| Residual against reset length, model | doc/residual_vs_reset.png | `make model-records` (writes build/residual_vs_reset.png) |
| FM0 eye at 40 kbps, model | doc/fm0_eye.png | `make model-records` (writes build/fm0_eye.png) |
| Leaf layouts | doc/core_layout.png, hp_network_layout.png, test_mux_layout.png, switch_driver_layout.png, bias_layout.png | `make plot` |
| Channel floorplan | doc/floorplan.png | `make floorplan` |

The step plots (the tt plot from the three tt samples) and the pass band plot in doc/ were drawn from the run folders of the clean-clone run of bd131ab named above, the reset-length and eye plots by `make model-records` on bd131ab, and the leaves' layouts and the floorplan by `make plot` and `make floorplan` on bd131ab.

![Step response](step_corners.png)
![Pass band](passband.png)
![Residual against reset length](residual_vs_reset.png)
![FM0 eye](fm0_eye.png)
![Core layout](core_layout.png)
![hp_network layout](hp_network_layout.png)
![test_mux layout](test_mux_layout.png)
![switch_driver layout](switch_driver_layout.png)
![bias layout](bias_layout.png)
![Floorplan](floorplan.png)

## Planted faults

Each is a patch under tests/faults/ that `signoff run` applies to a copy of the project. In the clean-clone run of 5b3875d every one turned its row, test or LVS from pass to fail.

| Fault | Row that catches it |
|---|---|
| cboost gate driven from the inverted enable (OTA schematic and core drawing) | hf_corner, 0.26 to 0.34 MHz at the six corners |
| Dummy drain joined to the output (core drawing, signoff/core.toml) | LVS |
| Rf drawn from res_high_po, in the drawing and the schematic (hp_network's script, built with `make layout`) | lf_corner, 14.2 to 23.0 kHz at the six corners |
| Both output NMOS gates of the test mux on enb in place of en (test_mux drawing, signoff/test_mux.toml) | LVS |
| Reset count loaded with reset_cycles + 1 | sequencer_bench |
| Settling term dropped from the model | the model's test of a step that the reset leaves unsettled (tests/test_model.py). Held to model_agreement in the clean-clone run of 00dcae1, it read 4.64 to 4.98 on all 12 samples |

## Notes

- The noise figure is a .noise estimate at the settled operating point. It ignores the switching, because ngspice has no periodic noise analysis. The kit's poly resistors make no noise in ngspice, so Rf's 4kT/R is added by hand, as the noise deck prints.
- ngspice drops res_xhigh_po's temperature coefficients, and every deck carries them by defining the kit's sheet-resistance parameter of res_xhigh_po again for the run's temperature (benches/rf_temperature.spice), which reaches every Rf segment of the extracted hp_network.
- The residual rows run on three fixed mismatch samples a corner. On 100 samples (`make montecarlo`, commit bd131ab) abs(mean) + 3 sigma was 0.292 to 0.298 mV at the five corners of the residual rows (Mismatch, above).
- The decks that start at their operating point (step, offset, function, testmode, hd3) run the sequencer with a 64-period power-up hold, which the first strobe's count outlasts; the power-up, dead-start and re-arm rows run the product's 256 periods.
- In the benches the sequencer's clock is an event-driven 16 MHz ring in ngspice's digital domain, and the sequencer's outputs leave 12 ns after the clock edge, more than the transient's largest step, so that Icarus is never asked to go back in time. Before 2319b7c they left 1 ns after it, so the reset now closes and opens 11 ns later in every bench, which moved no row's figure at reset_cycles 63 by more than 1% (the clean-clone runs of 707c434 and 2319b7c).
