# Rishold

Rishold is the receive-baseband offset canceller for the I channel of a mobile UHF RFID reader, in SKY130 with 1.8 V devices. It is a fully differential capacitive-feedback amplifier with a gain of 10. At CW-on a reset closes a resistive path across each feedback branch, which stores the self-jammer's DC step of up to 300 mV and the amplifier's offset on the input capacitors. When the reset opens, a settled high-pass corner near 3 kHz remains, so the FM0 backscatter at 40 to 640 kbps passes and the step does not. A production tester reaches the channel through an analog test mode.

Every analog block is at transistor level and the sequencer is SystemVerilog. The core (the OTA with both reset switches and their dummies) is drawn and extracted, and every channel bench simulates its extraction. The other blocks are simulated as schematics with estimated wire loads. A Python model of settling, injection, offset and noise, fitted to block runs at each corner, carries the records too long for CI, and the sequencer has its own Icarus bench and goes through the kit's OpenROAD flow. The datasheet is doc/datasheet.md.

## Block diagram

```
                 test                                         test_out_en
                   |                                               |
 inp, inn ----[test_mux in]---[Cin 50p]---+---[   ota   ]---+------+---- outp, outn --> filter 2 pF
 test_inp/n --/                           |   Cf 5p         |       \--[test_mux out]-- test_outp/n
                                          |   Rf 10.6M      |
                                          +--[reset_switch]-+   R_rst 40k + LVT gate, half-size dummies
                                          |    (drawn core)  |
 cw_on, clk, rst_n, test, reset_cycles --[rishold_seq]--reset--[switch_driver]--ph, phb, dph, dphb
                                               \--test_out_en (also cboost in the ota)
 iref 10u --[bias]-- nbias, ncas, pbias            vdd --[divider in bias]-- vcm = vdd/2
```

## Results

The figures below are from `signoff run signoff/rishold.toml` in `.ci/run` on a clean clone of commit c7d917f with an empty HOME (its spec/table.md and spec/values.csv; the runs of 766e770 and 73f9adb before it gave the same figures), with the core extracted (C only) and the other blocks as schematics. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C), ff_hot (1.98 V, 85 C) and sf_cold (sf, 1.62 V, -40 C, res and cap high), with three fixed mismatch samples a corner for the residual and the model and 30 at tt for the offset. CI took 1385 s of wall time on 8 cores: 918 s for the rows of signoff/rishold.toml, whose longest runs are the model bench's (about 3 minutes a sample), and 435 s for its four planted faults. The same CI on 73f9adb took 1760 s. Every row of signoff/rishold.toml was met, and `signoff run signoff/core.toml` in the same run gave SIGNOFF PASS (DRC, LVS, extraction and the core's gain-bandwidth row). doc/datasheet.md has every row with its source (extracted, model, RTL or flow), the model's figures and records, and the curves.

| Row | Limit | Typical (tt) | Worst | Where |
|---|---|---|---|---|
| residual (input-referred, 15 us after CW-on) | at most 1 mV | 0.031, 0.020, 0.045 mV | 0.051 mV | ff_hot sample 3 |
| residual_sf_cold (project row) | at most 1 mV | | 0.036 mV | sf_cold sample 3 |
| lf_corner | at most 5 kHz | 3.01 kHz | 4.55 kHz | ff_hot |
| hf_corner | at least 1.5 MHz | 2.50 MHz | 1.84 MHz | ss_hot |
| offset, abs(mean) + 3 sigma | within 10 mV | 5.42 mV | | tt, 30 samples |
| noise at 100 kHz (.noise estimate, ignores switching) | at most 30 nV/rtHz | 17.1 | 20.3 | ss_hot |
| test_dc_error (outputs at vdd/2) | at most 0.5 mV | 0.027 mV | 0.065 mV | ss_cold |
| test_dc_error_09v (project row, each output in turn at 0.9 V) | at most 0.5 mV | 0.027 mV | 0.300 mV | ss_cold |
| supply_current | at most 0.5 mA | 0.209 mA | | tt only |
| function_tt, function (FM0 half-bits wrong) | 0 | 0 | 0 | every corner |
| pm_reset | at least 50 deg | 71.6 | 63.9 | ff_hot |
| pm_settled | at least 50 deg | 86.9 | 82.8 | ff_hot |
| pm_cm | at least 50 deg | 59.4 | 57.9 | ff_hot |
| pm_test | at least 45 deg | 61.3 | 56.3 | ff_hot |
| startup (cm error 20 us after the ramp) | at most 20 mV | 0.62 mV | 2.53 mV | ff_hot |
| startup_samples (project row, three samples) | at most 20 mV | 2.8, 9.8, 9.8 mV | 11.2 mV | ss_cold sample 3 |
| kick_off (project row, start-up gate idle, three samples) | at most 0.3 V | 0.086, 0.116, 0.096 V | 0.129 V | ff_hot sample 2 |
| dead_start (project row, from 0 V at full supply) | at most 20 mV | 0.51 mV | 2.51 mV | ff_hot |
| core_gbw (signoff/core.toml, core alone, 7 pF a side) | at least 17 MHz | 26.7 MHz | 21.3 MHz | ss_hot |
| hd3 (stretch) | at most -50 dBc | -68.4 dBc | -63.1 dBc | ff_hot |
| model_agreement (model against extracted, at reset_cycles 63 and 7) | at most 1 | 0.39, 0.14, 0.19 | 0.63 | ff_hot sample 2 |
| eye_model (stretch, model) | at least 80% | 100.2% | 99.8% | sf_cold |
| sequencer_bench, sequencer_reset (RTL) | 0 | 0, 0 | | 2460 checks |
| sequencer_setup, sequencer_hold (flow, slow and fast, 5% derate) | at least 0 ns | | 9.38, 0.131 ns | |
| sequencer_route (flow) | 0 | | 0 | |

Every transistor figure in the table is extracted in this sense: the channel with its core extracted, or for core_gbw the extracted core alone. The model rows compare the model with the same extracted channel. The step response at tt, from `make step`, is in doc/step_tt.png, and the drawn core in doc/core_layout.png. The noise figure adds Rf's thermal noise by hand, because the kit's poly resistors make no noise in ngspice's .noise, and the deck prints both parts. ngspice also drops res_xhigh_po's temperature coefficients, so every deck sets them again on Rf's body sources (benches/rf_temperature.spice).

### Corner crossings

`make crossed JOBS=8` ran step (two mismatch samples), function, powerup (two samples), deadstart, testmode, ac and stability once at fifteen crossings of the specification's ranges, with the core extracted: sf and fs at 1.62 and 1.98 V and at -40 and 85 C (res and cap high at 1.62 V, low at 1.98 V), ff at 1.62 V and 85 C, ss at 1.98 V at both temperatures, ss at 1.62 V with res and cap low, and ff at 1.98 V with res and cap high. Every one of the 225 row figures was met. The step, testmode and ac runs are from commit dcdf1fc, the others from the same target on commit b2c6a52, whose benches and circuits for them are unchanged. Its table is build/crossed/table.md; the worst figures were:

| Row | Limit | Worst over the crossings | Where |
|---|---|---|---|
| residual | at most 1 mV | 0.036 mV | fs, 1.98 V, 85 C |
| function | 0 | 0 | every crossing |
| startup, startup_samples | at most 20 mV | 4.6, 11.6 mV | fs 1.98 V 85 C, ss 1.62 V -40 C res low |
| kick_off | at most 0.3 V | 0.139 V | ss, 1.98 V, -40 C |
| dead_start | at most 20 mV | 4.6 mV | fs, 1.98 V, 85 C |
| test_dc_error, test_dc_error_09v | at most 0.5 mV | 0.065, 0.249 mV | ss 1.62 V -40 C res low, sf 1.62 V -40 C |
| lf_corner | at most 5 kHz | 4.55 kHz | sf, 1.98 V, 85 C |
| hf_corner | at least 1.5 MHz | 1.89 MHz | sf, 1.62 V, 85 C |
| pm_reset, pm_settled | at least 50 deg | 63.6, 83.0 deg | fs, 1.98 V, 85 C |
| pm_cm | at least 50 deg | 55.2 deg | fs, 1.98 V, -40 C |
| pm_test | at least 45 deg | 56.2 deg | fs, 1.98 V, 85 C |

Before the repairs, the same crossings showed the switch driver's latch holding the channel out of reset at sf, 1.62 V, -40 C, and dead-start errors of 25 to 91 mV. In this run the ac deck first found a false operating point at fs, 1.98 V, 85 C (outputs at 2.8 V), and the decks with no transient now start Newton from vdd/2 on the loop's nodes.

### Mismatch

`make montecarlo CORNER=tt CORES=8` ran the offset and step benches on 100 mismatch samples with seed 2 (samples other than the locked rows' three and thirty) at tt, and `signoff sim signoff/rishold.toml step --samples 100 --seed 2 --corner ff_hot`, summarised by scripts/montecarlo.py, ran the residual at ff_hot, its worst corner in the sign-off run. Both were on commit dcdf1fc with the core extracted.

| Row | Corner | Mean | Sigma | abs(mean) + 3 sigma | Worst sample | Limit |
|---|---|---|---|---|---|---|
| residual | tt | 0.105 mV | 0.077 mV | 0.336 mV | 0.329 mV | at most 1 mV |
| residual | ff_hot | 0.104 mV | 0.076 mV | 0.332 mV | 0.325 mV | at most 1 mV |
| offset | tt | 0.18 mV | 1.30 mV | 4.07 mV | -3.30 mV | within 10 mV |

On the same 100 samples at tt, kick_settled_v (the start-up device's gate once the step has been taken) stayed at or below 0.266 V, and the output common mode at 33 us ranged from 0.884 to 0.920 V. The other corners' residuals were not run on 100 samples.

Known limitations:

- The output common mode is vdd/2 (0.81 to 0.99 V), not the 0.9 V that the specification names, because it keeps the input pair in saturation at 1.62 V. The test-mode error is therefore also held with each output driven to 0.9 V.
- The CMFB's 35 uS of transconductance, kept low for the common-mode loop's margin, turns each 1% of current mismatch between the first-stage loads and the tail into about 6 mV of output common-mode error, by a hand estimate. Three samples at each of the five corners stay at or under 11.2 mV against 20 mV, but no larger statistics of the power-up bench are run.
- Device quantities are not available in the extracted core, so the OTA's headroom comes from `make headroom`, the headroom bench on the schematic without mismatch. On commit dcdf1fc its smallest vds minus vdsat was 84.6 mV at ss_cold and 160 mV at ff_hot, in reset and settled alike, and the reset gate read 0.65 (ff_hot) to 2.39 kohm (ss_cold). Headroom at the ss corners stays thin.
- Every open item is listed in signoff/pending, which CI prints.

Design failures met on the way are in doc/failures.md and the review findings with their coverage are in doc/design_review.rst.

## Setting up and running

The project needs the `signoff` command, which judges every row of the specification. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that fails is on the pending list. The machine must also have ngspice 45 with its d_cosim and Icarus VPI, Icarus Verilog, Magic and netgen (for the core's layout and its checks), the sky130A kit under PDK_ROOT, OpenROAD with yosys and OpenROAD-flow-scripts in FLOW_HOME (for the sequencer's flow), GNU make and Python 3 with numpy, scipy, matplotlib, pytest and gdstk.

On a fresh machine, from the repository's root:

```
python3 -m pip install numpy scipy matplotlib pytest gdstk
make step
```

`make step` builds the gm/ID tables and the sequencer, runs the whole-channel step bench at the typical corner on its three mismatch samples, prints the residual of each and writes build/step_tt.png.

```
make check
```

`make check` runs what CI runs: the layout of the core, the project's own tests, and `signoff run` on every configuration in signoff/. `.ci/run` installs the Python packages and calls it.

`make layout` draws the core (the OTA and both reset switches) with layout/core.py into build/gds/core.gds, placing devices that the kit's Magic procedures draw; `signoff run signoff/core.toml` checks its DRC, LVS and extraction and its gain-bandwidth row at the five corners, and `make plot` redraws doc/core_layout.png with KLayout.

Two targets run outside CI. `make crossed` runs the benches that can fail at corner crossings (step, function, powerup, deadstart, testmode, ac, stability) once at each of fifteen crossings inside the specification's ranges, through one configuration per crossing that scripts/crossed.py writes into build/crossed/, and writes build/crossed/table.md with signoff's judgement of each row; CROSSINGS and BENCHES (names with commas between them) narrow it, JOBS (default 6) sets the runs at once and MINUTES each bench's time-out. `make montecarlo` runs offset and step on 100 mismatch samples at seed 2 (SAMPLES, SEED, CORNER and CORES change that) and writes build/montecarlo/summary.md, with the sample count, mean, sigma, abs(mean) + 3 sigma and worst sample of each row and corner; at 100 samples it takes about 30 minutes of the whole machine.

`make model-records` runs the model bench at tt and ss_hot and, from the parameters that it fits, sweeps the residual over reset_cycles 3 to 127 and over steps of either sign up to 300 mV and draws the FM0 eye; the datasheet records its results. `make seq-bench` and `make seq-flow` run the sequencer's bench and flow outside signoff.

Other targets: `make gmid` writes the gm/ID tables to build/gmid (one CSV a device, with flicker.csv for the flicker corners), and `python3 gmid/lookup.py DEVICE L GM_ID` reads a point from them. While designing, `signoff sim signoff/rishold.toml BENCH --corner tt` runs one bench at one corner.

## Blocks

| Block | File | Contents |
|---|---|---|
| bias | spice/bias.spice | NMOS reference diode with its cascode on vcm, PMOS reference branch at 40 uA, cascode gates, and vcm = vdd/2 from two 300 kohm res_high_po |
| ota | spice/ota.spice | Two-stage fully differential OTA: nfet_01v8_lvt pair at 40 uA, pfet_01v8_lvt second stage at 50 uA a side, 1.8 pF Miller capacitors with 2.1 kohm nulling resistors, CMFB steering 4 of 20 uA of each load, cboost (eight 1.49 pF units a side), start-up device |
| reset_switch | spice/reset_switch.spice | 40 kohm of res_high_po in series with an LVT transmission gate, half-size dummies on the summing node |
| core | spice/core.spice, layout/core.py | ota and two reset_switch, the drawn leaf. Its OTA outputs and the switches' far ends are separate pins, joined at the channel level |
| switch_driver | spice/switch_driver.spice | Phases ph, phb and the dummy phases from reset, an inverter and an always-on pass gate with no latch between them |
| hp_network | spice/hp_network.spice | Cin as ten 5 pF MIM units a side, Cf one unit, Rf as 12 segments of 120 um of res_xhigh_po at 0.35 um |
| test_mux | spice/test_mux.spice | LVT transmission gates for the test input and output, the output PMOS sized to carry 0.9 V at ss_cold |
| seq_buffers | spice/seq_buffers.spice | sky130_fd_sc_hd__buf_2 cells between the sequencer and the analog blocks |
| rishold | spice/rishold.spice | The channel, which the benches include |
| sequencer | rtl/rishold_seq.sv | rst_n synchroniser, power-up reset, reset timing from the strobe, and test_out_en |
| model | model/rishold_model.py, model/fit.py | The channel's behavioural model and its fits to block runs |

The core is 161.8 by 369.7 um. Its input pair and CMFB pair are common-centroid over two rows, the first-stage loads are cross-coupled over two rows, the reset gates of both sides and their dummies are interleaved in one row, and the Miller, cboost and sense capacitors form a MIM block above the transistors. layout/core.py places devices that the kit's Magic procedures draw and wires them on met2 channels and a met3 bus. stage1p, stage1n and kick are labelled in its top cell, so that the benches can probe them in the extraction.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | in | Passive-mixer output, 200 ohm a side, 0.9 V common mode, FM0 on a differential step of up to 300 mV |
| outp, outn | out | Differential output at vdd/2 common mode, 2 pF filter load a side |
| iref | in | 10 uA from the bench into an NMOS diode |
| test | in | 1 selects the test input |
| test_inp, test_inn | in | Test-in pads, each loaded by 1 Mohm and 100 pF |
| test_outp, test_outn | out | Test-out pads, each loaded by 1 Mohm and 100 pF |
| clk | in | 16 MHz, sequencer only |
| rst_n | in | Sequencer reset, active low |
| cw_on | in | CW-on strobe, asynchronous, at least two clock periods high |
| reset_cycles[6:0] | in | Reset length in clock periods, minus one (63 in the benches, 4 us) |

## Operation

rst_n asserts at once and is released through a two-flop synchroniser. After its release the sequencer holds reset for 256 clock periods (16 us) whatever the strobe does, and then until the first strobe has been counted out, so the channel powers up in unity feedback and the summing nodes' common mode has time to follow the outputs through the reset path. Each rising edge of cw_on, after a two-flop synchroniser, starts a count of reset_cycles + 1 clock periods and asserts reset, and a new edge restarts the count. test_out_en is test and not reset, registered, so the test-out gates and cboost are connected only while the channel is released. The tester selects the mode first and then strobes cw_on.

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| step | whole channel, power-up reset to 16.2 us, 300 mV step on the second strobe at 18 us, run to 33 us | residual_in_mv, with vocm_v, kick_max_v and kick_settled_v |
| function | step, then 640 kbps FM0 of 5 mVpp from 22.5 us | bit_errors over the half-bits from 33 us |
| ac | released, .ac | lf_corner_khz, hf_corner_mhz, with vocm_v |
| noise | released, .noise at 100 kHz | vn_in_nv, with the transistors' part and Rf's |
| offset | power-up reset and release with no step | vout_os_mv |
| testmode | test mode through a reset and release, then each output in turn at 0.9 V | dc_error_mv, dc_error_09v_mv, with the gate resistances |
| powerup | 2 us supply ramp from every node at 0 V, then idle | idd_ma, cm_error_mv, kick_idle_v |
| deadstart | full supply with the outputs and summing nodes at 0 V | cm_error_dead_mv |
| stability | Tian probes between the core's OTA outputs and the channel, in five loop states | pm_reset_deg, pm_settled_deg, pm_cm_deg, pm_test_deg |
| hd3 | 100 kHz tone, 400 mVpp at the output | hd3_dbc |
| headroom | reset and released operating points, schematic only (`make headroom`) | headroom_reset_mv, headroom_settled_mv, reset_gate_kohm |
| seq_demo | sequencer and kit buffers alone, no row | power-up reset, release and enable times |
| model | command bench (model/bench.py): block runs, the model's fit, and the step bench at reset_cycles 63 and 7 on the same netlist | agreement, eye_pct, the model's corners and noise, the fitted parameters |
| seq_bench | Icarus bench of the sequencer against a reference model (scripts/seq_bench.py) | failures, unknown_outputs |
| seq_flow | the kit's OpenROAD flow on the sequencer, timed at its slow and fast corners (flow/seq_flow.py) | setup_slack_ns, hold_slack_ns, route_violations |
| core_gbw | the core alone, open loop with 7 pF a side (signoff/core.toml) | gbw_mhz |

The transient decks run the sequencer in Icarus through d_cosim, from build/rtl/rishold_seq.vvp, and drive the channel through the kit buffers. The .ac, .noise and stability decks hold the sequencer's outputs at each state with sources, because those analyses have no clock. benches/measure.py computes the figures from the vectors that the decks write, and tests/ holds its tests and those of the gm/ID extraction.
