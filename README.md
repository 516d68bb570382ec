# Rishold

Rishold is the receive-baseband offset canceller for the I channel of a mobile UHF RFID reader, in SKY130 with 1.8 V devices. It is a fully differential capacitive-feedback amplifier with a gain of 10. At CW-on a reset closes a resistive path across each feedback branch, which stores the self-jammer's DC step of up to 300 mV and the amplifier's offset on the input capacitors. When the reset opens, a settled high-pass corner of 1.7 to 3.9 kHz remains, so the FM0 backscatter at 40 to 640 kbps passes and the step does not. A production tester reaches the channel through an analog test mode.

Every analog block is at transistor level and the sequencer is SystemVerilog. All five analog leaves (the core, that is the OTA with both reset switches and their dummies, hp_network, test_mux, switch_driver and bias) are drawn, each signs off on its own, and every channel bench simulates their extraction. Only the kit's three buffers between the sequencer and the analog blocks are simulated from their SPICE netlist. The channel's routes between the leaves are estimated from a floorplan of the drawn leaves (below), 389 by 743 um. A Python model of settling, injection, offset and noise, fitted to block runs at each corner, carries the records too long for CI, and the sequencer has its own Icarus bench and goes through the kit's OpenROAD flow. The datasheet is doc/datasheet.md.

## Block diagram

```
                 test                                         test_out_en
                   |                                               |
 inp, inn ----[test_mux in]---[Cin 50p]---+---[   ota   ]---+------+---- outp, outn --> filter 2 pF
 test_inp/n --/                           |   Cf 5p         |       \--[test_mux out]-- test_outp/n
                                          |   Rf 11.9M      |
                                          +--[reset_switch]-+   R_rst 40k + LVT gate, half-size dummies
                                          |    (drawn core)  |
 cw_on, clk, rst_n, test, reset_cycles --[rishold_seq]--reset--[switch_driver]--ph, phb, dph, dphb
                                               \--test_out_en (also cboost in the ota)
 iref 10u --[bias]-- nbias, ncas    load reference in the ota -- pbias    vdd --[divider in bias]-- vcm = vdd/2
```

## Results

The figures below are from `signoff run signoff/rishold.toml` in `.ci/run` on a clean clone of commit 5b3875d with an empty HOME (its spec/table.md and spec/values.csv), with all five analog leaves extracted (C only). The clean-clone run of bd131ab gave the same figures to the digits shown, except the stability margins, which moved by under 0.01 degrees with the stability deck's gmin. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C), ff_hot (1.98 V, 85 C), sf_cold (sf, 1.62 V, -40 C, res and cap high) and fs_hot (fs, 1.62 V, 85 C, res and cap high, the worst crossing of the output common mode), with three fixed mismatch samples a corner for the residual, the model and the start-up rows, and 30 at tt (offset, cm_offset) and at ss_cold and ff_hot (cm_offset). On an 8-core machine `.ci/run` took 3700 s of CPU time and 573 s of wall time there (3939 s and 609 s for bd131ab, 1434 s and 220 s for 66212db with only the core drawn). Every row of signoff/rishold.toml was met, and the same run gave SIGNOFF PASS on signoff/core.toml, hp_network.toml, test_mux.toml, switch_driver.toml and bias.toml (DRC, LVS, extraction and each leaf's own row). doc/datasheet.md has every row with its source (extracted, model, RTL or flow), the model's figures and records, and the curves.

| Row | Limit | Typical (tt) | Worst | Where |
|---|---|---|---|---|
| residual (input-referred, 15 us after CW-on) | at most 1 mV | 0.109, 0.087, 0.169 mV | 0.172 mV | ss_hot sample 3 |
| residual_sf_cold (project row) | at most 1 mV | | 0.171 mV | sf_cold sample 3 |
| lf_corner | at most 5 kHz | 2.57 kHz | 3.87 kHz | ff_hot |
| hf_corner | at least 1.5 MHz | 2.55 MHz | 1.87 MHz | ss_hot |
| offset, abs(mean) + 3 sigma | within 10 mV | 3.39 mV | | tt, 30 samples |
| cm_offset, signed output common-mode error, abs(mean) + 3 sigma (project row) | within 20 mV | 8.73 mV | 10.2 mV | ss_cold, 30 samples (9.63 mV at ff_hot) |
| noise at 100 kHz (.noise estimate, ignores switching) | at most 30 nV/rtHz | 16.3 | 19.3 | ss_hot |
| test_dc_error (outputs at vdd/2) | at most 0.5 mV | 0.027 mV | 0.066 mV | ss_cold |
| test_dc_error_09v (project row, each output in turn at 0.9 V) | at most 0.5 mV | 0.027 mV | 0.307 mV | ss_cold |
| supply_current | at most 0.5 mA | 0.208 mA | | tt only |
| function_tt, function (FM0 half-bits wrong) | 0 | 0 | 0 | every corner |
| pm_reset | at least 50 deg | 70.4 | 62.5 | ff_hot |
| pm_settled | at least 50 deg | 85.1 | 80.8 | ff_hot |
| pm_cm | at least 50 deg | 64.1 | 60.0 | ff_hot |
| pm_test | at least 45 deg | 59.0 | 54.1 | ff_hot |
| startup (cm error 20 us after the ramp) | at most 20 mV | 0.43 mV | 4.98 mV | fs_hot |
| startup_samples (project row, three samples) | at most 20 mV | 0.67, 3.46, 2.52 mV | 6.81 mV | fs_hot sample 3 |
| kick_off (project row, start-up gate idle, three samples) | at most 0.3 V | 0.077, 0.072, 0.078 V | 0.098 V | fs_hot sample 3 |
| dead_start (project row, from 0 V at full supply) | at most 20 mV | 0.54 mV | 7.80 mV | fs_hot |
| rearm (project row, early release in a 100 us ramp, then rst_n) | at most 20 mV | | 1.61 mV | ff_hot |
| hd3 (stretch) | at most -50 dBc | -70.5 dBc | -65.1 dBc | ff_hot |
| model_agreement (model against extracted, at reset_cycles 63 and 7) | at most 1 | 0.204, 0.096, 0.184 | 0.744 | ff_hot sample 3 |
| eye_model (stretch, model) | at least 80% | 100.2% | 99.9% | sf_cold |
| sequencer_bench, sequencer_reset (RTL) | 0 | 0, 0 | | 4610 checks |
| sequencer_setup, sequencer_hold (flow, slow and fast, 5% derate) | at least 0 ns | | 9.38, 0.147 ns | |
| sequencer_route (flow) | 0 | | 0 | |

Each leaf's own configuration holds it to a figure that its drawing moves (a C-only extraction changes a DC figure only through w and l, which LVS already holds), at the five corners of signoff/core.toml:

| Configuration | Row | Limit | Schematic | Extracted, worst | Where |
|---|---|---|---|---|---|
| core | core_gbw, gain times frequency at 1 MHz, 7 pF a side | at least 17 MHz | | 21.5 MHz | ss_hot |
| hp_network | hp_gain, Cin over Cf less the other side's coupling | 9.9 to 10.1 | 10.012 to 10.015 | 10.018 | ff_hot |
| hp_network | hp_feedback_factor, Cf over the summing node's whole capacitance | at least 0.0901 | 0.0908 | 0.0903 | ff_hot |
| hp_network | hp_coupling, one side's input to the other's summing node | -0.01 to 10 fF | 0 | 0.012 fF | every corner |
| test_mux | test_out_off_cap, capacitance on each output from the off test-out gates | at most 500 fF | 101 to 121 fF | 201 fF | ss_hot |
| switch_driver | phase_skew, dummy phase against main phase at release | at most 25 ps | | 21.8 ps | sf_cold |
| bias | bias_settling, vcm and nbias within 1 mV after a 0.18 V supply step | at most 2 us | 0.80 to 1.13 us | 1.19 us | ss_hot |

The schematic figures of the leaf rows are those that their designers ran with `signoff sim --schematic` while drawing; the switch driver's are not given, because its sizes changed on the extraction. Every figure in the first table is extracted in this sense: the channel with its five analog leaves extracted and the kit's buffers from their SPICE. signoff marks those rows "met on the schematic", because seq_buffers, the kit's own cells, has no layout in the project. The model rows compare the model with the same extracted channel. The residual is the stored offset's tenth on every sample, so it moves with the draw and not with the corner; the drawing changed every draw, and the residual's worst fell from 0.218 to 0.172 mV and cm_offset's from 13.8 to 10.2 mV against 6a16f94's run, within the 100-sample spread of the mismatch section below. The extracted MIM units read about 4% above their schematic values (Magic adds the top plate's overlap over the bottom plate), which moved lf_corner at ff_hot from 4.04 to 3.87 kHz. The step response at tt (scripts/plot_step.py, as `make step` draws it, on the same run's three tt samples) is in doc/step_tt.png, and the drawn leaves in doc/CELL_layout.png. The noise figure adds Rf's thermal noise by hand, because the kit's poly resistors make no noise in ngspice's .noise, and the deck prints both parts. ngspice also drops res_xhigh_po's temperature coefficients, so every deck includes benches/rf_temperature.spice, which defines the kit's sheet-resistance parameter of res_xhigh_po again for the run's temperature and reaches every Rf segment whatever its name in the extraction.

### Jammer arrival

`make arrival JOBS=8` on commit d67f3f9, with all five analog leaves extracted, ran the step bench at tt and ss_hot on three samples with the step's start swept from 1.2 us before CW-on to 3.8 us after it (100 ns edges) and with ramps of 1, 3 and 5 us from CW-on. The reset opened 4.149 us after CW-on. Every sample met 1 mV for a step complete 0.85 us or more before the reset opened (0.65 us at tt, where the worst sample read 0.98 mV). The misses: at ss_hot a step complete 0.65 us before the opening left 9.2 to 9.4 mV and 0.25 us before it 143 mV; at tt 0.45 us before it 16.3 to 16.7 mV. The residual does not fall steadily with the margin: at ss_hot a step complete 1.05 us before the opening left up to 0.84 mV, and 0.85 us before it 0.20 mV. A 5 us ramp from CW-on left 54.6 to 59.4 mV at both corners. Its table is build/arrival/table.md. On 168e4cc, with only the core drawn, the same sweep needed 1.15 us.

### Corner crossings

`make crossed JOBS=4` on commit 5845815 ran step, function, powerup, deadstart, testmode, ac and stability once at fifteen crossings of the specification's ranges, with all five analog leaves extracted: sf and fs at 1.62 and 1.98 V and at -40 and 85 C (res and cap high at 1.62 V, low at 1.98 V), ff at 1.62 V and 85 C, ss at 1.98 V at both temperatures, ss at 1.62 V with res and cap low, and ff at 1.98 V with res and cap high. step and powerup ran on two mismatch samples (signoff's samples 1 and 2), the others without mismatch. Every one of the 225 row figures was met. Its table is build/crossed/table.md.

| Row | Limit | Worst over the crossings | Where |
|---|---|---|---|
| residual, residual_sf_cold | at most 1 mV | 0.112 mV | sf, 1.62 V, -40 C, sample 1 |
| function (FM0 half-bits wrong) | 0 | 0 | every crossing |
| lf_corner | at most 5 kHz | 3.88 kHz | sf, 1.98 V, 85 C |
| hf_corner | at least 1.5 MHz | 1.91 MHz | fs, 1.62 V, 85 C |
| pm_reset, pm_settled | at least 50 deg | 62.4, 81.3 deg | fs, 1.98 V, 85 C |
| pm_cm | at least 50 deg | 58.9 deg | fs, 1.98 V, -40 C |
| pm_test | at least 45 deg | 54.3 deg | fs, 1.98 V, 85 C |
| startup | at most 20 mV | 5.56 mV | fs, 1.98 V, 85 C |
| startup_samples | at most 20 mV | 9.00 mV | fs, 1.98 V, 85 C, sample 2 |
| kick_off | at most 0.3 V | 0.097 V | fs, 1.62 V, 85 C, sample 1 |
| dead_start | at most 20 mV | 7.80 mV | fs, 1.62 V, 85 C |
| test_dc_error, test_dc_error_09v | at most 0.5 mV | 0.066, 0.249 mV | ss 1.62 V -40 C res low, sf 1.62 V -40 C |

The first run of the same sweep, on bd131ab, gave no figure at two crossings: at ss, 1.62 V, -40 C with res low the ac deck lost its operating point to res_xhigh_po's false branch (the channel's gain read 3e-8), and at ff, 1.98 V, 85 C with res high the stability deck's gmin stepping overflowed Rf's body, an ngspice error. Both decks now try, or run at, a gmin of 0.1 nS (Design failures, drawing the other leaves), and both crossings read as above. On 707c434, with only the core drawn, the same crossings missed startup, startup_samples, dead_start and kick_off at fs, 1.62 V, 85 C (design review, R30 and R34); that crossing is the project corner fs_hot of signoff/rishold.toml.

### Mismatch

`make montecarlo CORES=4` on commit bd131ab, with all five analog leaves extracted, ran offset and step on 100 mismatch samples (seed 2) at each corner of their rows. Every sample met every row. Its table is build/montecarlo/summary.md. The decks that it runs (offset and step) are the same on 5845815 and 534876d.

| Row | Corner | Mean | Sigma | abs(mean) + 3 sigma | Worst sample |
|---|---|---|---|---|---|
| residual | tt, ss_cold, ss_hot, ff_hot | 0.093 to 0.094 mV | 0.066 to 0.068 mV | 0.292 to 0.298 mV | 0.316 mV (ss_hot) |
| residual_sf_cold | sf_cold | 0.093 mV | 0.068 mV | 0.296 mV | 0.314 mV |
| offset | tt | -0.054 mV | 1.15 mV | 3.49 mV | 3.12 mV |
| cm_offset | tt | -0.89 mV | 2.55 mV | 8.53 mV | -7.25 mV |
| cm_offset | ss_cold | -1.36 mV | 2.90 mV | 10.1 mV | -8.56 mV |
| cm_offset | ff_hot | 1.18 mV | 2.43 mV | 8.46 mV | 8.67 mV |

The step runs of the same sweep printed kick_settled_v at most 0.094 V (ss_hot), and the headroom bench puts kick's 0.3 V at an output common mode 40.6 to 51.3 mV under vcm (below). On 168e4cc, with only the core drawn, the same sweep gave 0.304 to 0.307 mV for the residual, 3.61 mV for the offset and 9.79 to 11.5 mV for cm_offset.

### Supply dips

`make dips JOBS=8` on commit d67f3f9, with all five analog leaves extracted, dipped the supply and the reference's supply while the channel was released (after the CW-on reset), with 0.5 us edges, to 0, 0.3, 0.5, 0.7, 0.9 and 1.2 V for 1, 3, 10 and 30 us, at ss_cold, ff_hot, fs_hot and sf_cold, with rst_n held high. A point recovered when, 20 us after the supply was back, the output common mode lay within 20 mV of vcm with kick at most 0.3 V. Its table is build/dips/table.md.

| Corner | Not recovered by itself (every point at or below the level, for that length or longer) |
|---|---|
| ss_cold | 0 V for 1 us; 0.3 V for 10 us |
| ff_hot | 0 V for 1 us; 0.3 V for 3 us; 0.5 V for 10 us |
| fs_hot | 0.5 V for 1 us; 0.7 V for 10 us |
| sf_cold | 0 V for 3 us (0 V for 1 us recovered) |

Every dip that stayed at 0.9 V or above recovered at the four corners, and so did 0.7 V for up to 3 us. Where a dip was not recovered from, the 2.8 pF integrator on kick held the outputs 22 to 66 mV under vcm at most points, but at 8 of the 96 points kick and the CMFB still swung them by more than 0.1 V (rail to rail at most): 0 V for 3 us at ss_cold and ff_hot, 0.3 V for 30 us at ss_cold, 0.3 V for 3 and 10 us and 0.5 V for 30 us at ff_hot, and 0 V for 10 and 30 us at sf_cold. The same sweep on 168e4cc, with only the core drawn, swung at the same 8 points; it differed only at ff_hot, where 0.5 V for 3 us was then not recovered and is now (19.5 mV). On c8add1e, before the integrator, 24 of the 72 points at ss_cold, ff_hot and fs_hot swung. A scratch run of that netlist at ss_cold (0 V for 10 us, schematic, not kept) was still 36 mV low, no longer swinging, 1.5 ms after the supply came back, as Rf brought the summing nodes back.

Known limitations:

- The output common mode is vdd/2 (0.81 to 0.99 V), not the 0.9 V that the specification names. It is a ratio of the supply, which keeps the tail sinks in saturation at 1.62 V (the tail node sits 0.19 V above ground at ss_cold), and a 0.9 V level made from the bench current and a poly resistor would spread about 14% (design review, R15). The test-mode error is therefore also held with each output driven to 0.9 V.
- rst_n must stay low until the supply is in range and be asserted again after any dip of the supply below 0.9 V (`make dips`, above). After a power-up hold that ends with the supply still low, or after such a dip, the summing nodes are left low and the pair starved; the start-up device then holds the outputs under vcm, or at some dips swings them rail to rail with the CMFB, until rst_n is pulsed (design review, R19, R24 and R33). The rearm row shows the recovery.
- The residual holds for a jammer whose step is complete at least 0.85 us before the reset opens (`make arrival`, above). A jammer still ramping when the reset opens is stored only in part.
- Device quantities are not available in the extracted core, so the OTA's headroom comes from `make headroom`, the headroom bench on the schematic without mismatch. On commit 743411b, and again on 534876d with the other leaves' schematics as drawn, its smallest vds minus vdsat was 26.4 mV at fs_hot (the load reference XMP1, whose VSD of 0.380 V sits 32 mV under its loads'; the loads themselves 58.7 mV), 88.2 mV at ss_cold and 121 mV at ff_hot, in reset and settled alike, and the reset gate read 0.65 (ff_hot) to 2.37 kohm (ss_cold). kick reached 0.3 V with 0.95 to 1.4 uA into each first-stage output, where the output common mode sat 40.6 to 51.3 mV under vcm. Headroom at fs_hot and at the ss corners stays thin.
- With every leaf extracted a channel bench's time point costs 2.5 to 3 times what it did with only the core drawn, so `.ci/run` took 3328 to 4187 s of CPU time on one 8-core machine over four clean-clone runs of the same circuit (bd131ab, 5b3875d, d0019e7 and 4b5b866; 9 to 11 minutes of wall time). On two cores of a machine 2.5 times slower that is about 70 to 87 minutes of CI's 120.
- Magic's extraction adds the MIM top plate's overlap over its bottom plate to every MIM device, so the extracted Cin, Cf and Miller capacitors read about 4% above the kit's model of the drawn units. The ratios hold; the settled corner reads that much lower.
- model_agreement is closest to its limit at ff_hot sample 3 (0.744), where the 0.5 us reset leaves that sample near a zero crossing of its settling and the 20% band is only 97 uV wide.
- Every open item is listed in signoff/pending, which CI prints.

Design failures met on the way are in doc/failures.md and the review findings with their coverage are in doc/design_review.rst.

## Setting up and running

The project needs the `signoff` command, which judges every row of the specification. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that fails is on the pending list. The machine must also have ngspice 45 with its d_cosim and Icarus VPI, Icarus Verilog, Magic and netgen (for the leaves' layouts and their checks), the sky130A kit under PDK_ROOT, OpenROAD with yosys and OpenROAD-flow-scripts in FLOW_HOME (for the sequencer's flow), GNU make and Python 3. The Python packages (numpy, scipy, matplotlib, pytest and gdstk) are installed from PyPI by make itself when an import fails.

On a fresh machine, from the repository's root:

```
make step
```

`make step` installs the Python packages, builds the gm/ID tables and the sequencer, runs the whole-channel step bench at the typical corner on its three mismatch samples, prints the residual of each and writes build/step_tt.png.

```
make check
```

`make check` runs what CI runs: the layout of the five leaves, the project's own tests, and `signoff run` on every configuration in signoff/ (bias, core, hp_network, rishold, switch_driver and test_mux). `.ci/run` calls it.

`make layout` draws the five analog leaves, each with its own script (layout/core.py, hp_network.py, test_mux.py, switch_driver.py and bias.py) into build/gds/, placing devices that the kit's Magic procedures draw; the scripts share the few drawing helpers in layout/draw.py, and `make layout-CELL` draws one. `signoff run signoff/CELL.toml` checks a leaf's DRC, LVS and extraction and its own row at the five corners. `make plot` redraws doc/CELL_layout.png with KLayout, and `make floorplan` places the leaves, prints each channel net's route estimate and redraws doc/floorplan.png (scripts/floorplan.py).

Five targets run outside CI. `make crossed` runs the benches that can fail at corner crossings (step, function, powerup, deadstart, testmode, ac, stability) once at each of fifteen crossings inside the specification's ranges, through one configuration per crossing that scripts/crossed.py writes into build/crossed/, and writes build/crossed/table.md with signoff's judgement of each row; CROSSINGS and BENCHES (names with commas between them) narrow it, JOBS (default 6) sets the runs at once and MINUTES each bench's time-out. `make montecarlo` runs offset and step on 100 mismatch samples at seed 2 (SAMPLES, SEED, CORNER and CORES change that) and writes build/montecarlo/summary.md, with the sample count, mean, sigma, abs(mean) + 3 sigma and worst sample of each row and corner. `make arrival` sweeps the jammer's arrival against the reset on the step bench at tt and ss_hot on three samples (STEP_DELAYS, RAMP_EDGES, CORNERS, SAMPLES and JOBS change that) and writes build/arrival/table.md, with every point met or missed and the latest completion before the reset opens at which every sample meets 1 mV. `make dips` runs the dip bench at ss_cold, ff_hot, fs_hot and sf_cold with the supply dipped while the channel is released, to 0, 0.3, 0.5, 0.7, 0.9 and 1.2 V for 1, 3, 10 and 30 us (DIP_CORNERS, DIP_LEVELS, DIP_LENGTHS and JOBS change that), and writes build/dips/table.md with whether each point recovered by itself and the deepest level of each length that did not. `make model-records` runs the model bench at tt and ss_hot and, from the parameters that it fits, sweeps the residual over reset_cycles 3 to 127 and over steps of either sign up to 300 mV and draws the FM0 eye; the datasheet records its results. `make seq-bench` and `make seq-flow` run the sequencer's bench and flow outside signoff.

Other targets: `make gmid` writes the gm/ID tables to build/gmid (one CSV a device, with flicker.csv for the flicker corners), and `python3 gmid/lookup.py DEVICE L GM_ID` reads a point from them. `make headroom` runs the headroom bench on the schematic at the six corners. While designing, `signoff sim signoff/rishold.toml BENCH --corner tt` runs one bench at one corner.

## Blocks

| Block | File | Contents |
|---|---|---|
| bias | spice/bias.spice, layout/bias.py | NMOS reference diode with its cascode on vcm (two of the OTA's NMOS units), the cascode gates, and vcm = vdd/2 from two 300 kohm res_high_po, each drawn and written as ten 30 um segments |
| ota | spice/ota.spice | Two-stage fully differential OTA: nfet_01v8_lvt pair at 40 uA, pfet_01v8_lvt second stage at 50 uA a side, 1.8 pF Miller capacitors with 2.1 kohm nulling resistors, CMFB steering 4 of 20 uA of each load, the loads' 40 uA reference (its drain resistor, like the CMFB diodes', written as the two segments that are drawn), cboost (eight 1.49 pF units a side), start-up device with a 2.8 pF integrator on its gate. Every mirror device that sets the first stage's balance is built from a large unit: NMOS 12/5 um, PMOS 9/6 um and CMFB PMOS 3/4 um |
| reset_switch | spice/reset_switch.spice | 40 kohm of res_high_po in series with an LVT transmission gate, half-size dummies on the summing node |
| core | spice/core.spice, layout/core.py | ota and two reset_switch, the drawn leaf. Its OTA outputs and the switches' far ends are separate pins, joined at the channel level |
| switch_driver | spice/switch_driver.spice, layout/switch_driver.py | Phases ph, phb and the dummy phases from reset, an inverter and an always-on pass gate with no latch between them |
| hp_network | spice/hp_network.spice, layout/hp_network.py | Cin as twenty 2.5 pF MIM units a side, Cf two units, Rf as 12 segments of 135 um of res_xhigh_po at 0.35 um |
| test_mux | spice/test_mux.spice, layout/test_mux.py | LVT transmission gates for the test input and output, the output PMOS sized to carry 0.9 V at ss_cold |
| seq_buffers | spice/seq_buffers.spice | sky130_fd_sc_hd__buf_2 cells between the sequencer and the analog blocks, simulated from the kit's SPICE |
| rishold | spice/rishold.spice | The channel, which the benches include |
| sequencer | rtl/rishold_seq.sv | rst_n and test synchronisers, power-up reset, reset timing from the strobe, and test_out_en |
| model | model/rishold_model.py, model/fit.py | The channel's behavioural model and its fits to block runs |

The core is 165.8 by 463.0 um. Its input pair and CMFB pair are common-centroid over two rows, with the load reference's cascode (XMN1C) between the pair and its end dummies. The forty NMOS mirror units sit in four point-symmetric rows with end dummies, the tail and the load reference (XMT and XMN1) in a checkerboard in the middle columns. The PMOS loads are three point-symmetric rows, the reference diode (XMP1) around both loads. The reset gates of both sides and their dummies are interleaved in one row, with the start-up integrator's three units at its end, and the Miller, cboost and sense capacitors form a MIM block above the transistors. layout/core.py places devices that the kit's Magic procedures draw and wires them on met2 channels and a met3 bus. stage1p, stage1n and kick are labelled in its top cell, so that the benches can probe them in the extraction.

The other leaves follow the same manner:

- hp_network (198.7 by 498.9 um) holds both sides' Cin and Cf in one array of 2.5 pF units, four columns by eleven rows, in which every group (Cin and Cf of each side) has its centroid at the array's centre, inside a ring of 34 dummy units shorted to vss. Cf is two units a side for that reason, and all units are one size, so that their edge capacitance stays in the ratio. The summing nodes run on met4 in their own channels, each over a met3 sheet on vss, and a column of units lies between them and the input and output channels. Rf's segments of both sides lie interleaved above the array, with a dummy at each end, and its inner nodes are labelled so that the decks' start-up guess reaches them in the extraction.
- test_mux (90.7 by 70.5 um) mirrors each path's gates between the sides about one axis, with the output gates' fingers on shared diffusion and the gate drivers in the middle of their rows.
- switch_driver (19.3 by 27.7 um) gives each phase 35.0 um of wire from its stage to its port, with each main phase's port beside its dummy's, so that both reach the core's switch row together.
- bias (57.9 by 87.5 um) puts the reference diode's two units in common centroid between dummies, and the divider's twenty segments interleaved A B A B between two dummy segments.

### Floorplan

scripts/floorplan.py places the drawn leaves as below (doc/floorplan.png) and estimates each channel net's route as the half perimeter of its labelled ports at 0.1 fF/um, met3 over substrate with its edges. spice/rishold.spice and spice/seq_buffers.spice carry those loads (3 to 51 fF a net, copied by hand from `make floorplan`). The core sits with its summing-node ports level with hp_network's, the switch driver in the gap between them beside the core's switch rows, and bias and test_mux under the core.

| Leaf | Width (um) | Height (um) | Area in its sign-off (um2) |
|---|---|---|---|
| hp_network | 198.7 | 498.9 | 99118 |
| core | 165.8 | 463.0 | 76767 |
| bias | 57.9 | 87.5 | 5070 |
| test_mux | 90.7 | 70.5 | 6393 |
| switch_driver | 19.3 | 27.7 | 536 |
| channel, bounding box | 388.8 | 743.0 | 288900 |

The channel's box is about 0.29 mm2, of which the leaves fill 0.19 mm2; the space above hp_network and beside the small leaves holds the routes.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | in | Passive-mixer output, 200 ohm a side, 0.9 V common mode, FM0 on a differential step of up to 300 mV |
| outp, outn | out | Differential output at vdd/2 common mode, 2 pF filter load a side |
| iref | in | 10 uA from the bench into an NMOS diode |
| test | in | 1 selects the test input |
| test_inp, test_inn | in | Test-in pads, each loaded by 1 Mohm and 100 pF. Driven by the tester at 0.9 V common mode, as the mixer output, before test is set. |
| test_outp, test_outn | out | Test-out pads, each loaded by 1 Mohm and 100 pF |
| clk | in | 16 MHz, sequencer only |
| rst_n | in | Sequencer reset, active low |
| cw_on | in | CW-on strobe, asynchronous, at least two clock periods high |
| reset_cycles[6:0] | in | Reset length in clock periods, minus one (63 in the benches, 4 us) |

## Operation

rst_n asserts at once and is released through a two-flop synchroniser. After its release the sequencer holds reset for 256 clock periods (16 us) whatever the strobe does, and then until the first strobe has been counted out, so the channel powers up in unity feedback and the summing nodes' common mode has time to follow the outputs through the reset path. rst_n must be held low until the supply is in range and asserted again after any dip of the supply below 0.9 V, because a hold that ends while the supply is still low, or such a dip, leaves the summing nodes low, and only the next power-up hold brings them back. Each rising edge of cw_on, after a two-flop synchroniser, starts a count of reset_cycles + 1 clock periods and asserts reset, and a new edge restarts the count. test passes a two-flop synchroniser too, and test_out_en is its synchronised value and not reset, registered, so the test-out gates and cboost are connected only while the channel is released. test and reset_cycles are static pins, so the tester selects the mode first and then strobes cw_on. The tester must hold the test-in pads at 0.9 V common mode before it sets test. Pads left at 0 V when test is set pull the summing nodes down to ground, and the channel then fails to recover through the test-mode CW-on reset.

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| step | whole channel, first reset to 4.6 us, 300 mV step on the second strobe at 6 us, run to 21 us | residual_in_mv, with vocm_v, kick_max_v and kick_settled_v |
| function | step, then 640 kbps FM0 of 5 mVpp from 10.5 us | bit_errors over the half-bits from 21 us |
| ac | released, .ac | lf_corner_khz, hf_corner_mhz, with vocm_v |
| noise | released, .noise at 100 kHz | vn_in_nv, with the transistors' part and Rf's |
| offset | first reset and release with no step | vout_os_mv, vocm_error_mv (signed output common-mode error) |
| testmode | test mode through a reset and release, then each output in turn at 0.9 V | dc_error_mv, dc_error_09v_mv, with the output gate's resistance from its drop |
| powerup | 2 us supply ramp from every node at 0 V, then idle | idd_ma, cm_error_mv, kick_idle_v |
| deadstart | full supply with the outputs and summing nodes at 0 V | cm_error_dead_mv |
| rearm | 100 us supply ramp with rst_n released at 0.2 us, then rst_n pulsed low at 101 us | cm_error_rearm_mv, with the output common mode's swing and kick before the pulse |
| stability | Tian probes between the core's OTA outputs and the channel, in five loop states; state 5 (reset with the pads, never allowed) prints a note where it has no margin | pm_reset_deg, pm_settled_deg, pm_cm_deg, pm_test_deg |
| hd3 | 100 kHz tone, 400 mVpp at the output | hd3_dbc |
| headroom | reset and released operating points, schematic only (`make headroom`) | headroom_reset_mv, headroom_settled_mv, reset_gate_kohm, the reference diodes' VSD against their loads', and trip_ua and trip_cm_error_mv, the first-stage current error and output common mode at which kick reaches 0.3 V |
| dip | released, the supply dipped to dip_level for dip_length, then 20 us (`make dips`, no row) | cm_error_dip_mv, swing_dip_mv, kick_late_v |
| seq_demo | sequencer and kit buffers alone, no row | power-up reset, release and enable times |
| model | command bench (model/bench.py): block runs, the model's fit, and the step bench at reset_cycles 63 and 7 on the same netlist | agreement, eye_pct, the model's corners and noise, the fitted parameters |
| seq_bench | Icarus bench of the sequencer against a reference model (scripts/seq_bench.py) | failures, unknown_outputs |
| seq_flow | the kit's OpenROAD flow on the sequencer, timed at its slow and fast corners (flow/seq_flow.py) | setup_slack_ns, hold_slack_ns, route_violations |
| core_gbw | the core alone, open loop with 7 pF a side (signoff/core.toml) | gbw_mhz |
| hp_network | hp_network alone, every port held, each driven in turn at 1 MHz (signoff/hp_network.toml) | gain, feedback_factor, coupling_ff, from the summing nodes' currents |
| test_mux | test_mux alone in normal mode, the outputs driven in antiphase at 10 MHz, pads on the tester's load (signoff/test_mux.toml) | cout_ff, the worse output's capacitance from the off gates and their wiring |
| switch_driver | switch_driver from the kit buffer, each phase loaded by the reset switches' gates and the channel's route (signoff/switch_driver.toml) | skew_ps, the worse of dph against ph and dphb against phb at release |
| bias | bias with the core's gates and routes on its outputs, the supply stepped by 0.18 V in 100 ns (signoff/bias.toml) | settle_us, until vcm and nbias stay within 1 mV |

The transient decks run the sequencer in Icarus through d_cosim and drive the channel through the kit buffers. The 16 MHz clock reaches nothing but the sequencer, so it is an event-driven ring in ngspice's digital domain with its rising edges at 11.5 ns + k 62.5 ns, and it sets no analog breakpoints. d_cosim runs Icarus only over accepted time steps, and the sequencer's outputs leave 12 ns after the clock edge, more than the largest time step of 10 ns, so that no output cuts back a step that Icarus has already run past. powerup, deadstart and rearm run the product's build (build/rtl/rishold_seq.vvp). The decks that start the channel at its operating point with `.ic` (step, offset, function, testmode, hd3 and the model's timing block) run a build with a 64-period power-up hold (build/rtl/rishold_seq_short_hold.vvp), which the first strobe's 64-period count outlasts anyway, so that no simulated time goes to a hold that no figure needs. The .ac, .noise and stability decks hold the sequencer's outputs at each state with sources, because those analyses have no clock. benches/measure.py computes the figures from the vectors that the decks write, and tests/ holds its tests and those of the gm/ID extraction.
