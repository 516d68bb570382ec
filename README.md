# Rishold

Rishold is the receive-baseband offset canceller for the I channel of a mobile UHF RFID reader, in SKY130 with 1.8 V devices. It is a fully differential capacitive-feedback amplifier with a gain of 10. At CW-on a reset closes a resistive path across each feedback branch, which stores the self-jammer's DC step of up to 300 mV and the amplifier's offset on the input capacitors. When the reset opens, a settled high-pass corner near 3 kHz remains, so the FM0 backscatter at 40 to 640 kbps passes and the step does not. A production tester reaches the channel through an analog test mode.

This is the first cut: every analog block at transistor level and the sequencer in SystemVerilog, simulated as schematics. Nothing is drawn yet, and the Python model is not built.

## Block diagram

```
                 test                                         test_out_en
                   |                                               |
 inp, inn ----[test_mux in]---[Cin 50p]---+---[   ota   ]---+------+---- outp, outn --> filter 2 pF
 test_inp/n --/                           |   Cf 5p         |       \--[test_mux out]-- test_outp/n
                                          |   Rf 10.6M      |
                                          +--[reset_switch]-+   R_rst 40k + LVT gate, half-size dummies
                                                  |
 cw_on, clk, rst_n, test, reset_cycles --[rishold_seq]--reset--[switch_driver]
                                               \--test_out_en (also cboost in the ota)
 iref 10u --[bias]-- nbias, ncas, pbias            vdd --[divider in bias]-- vcm = vdd/2
```

## Results

All figures are from the schematic, from `signoff run signoff/rishold.toml` (its spec/table.md and spec/values.csv), at the corners tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C) and ff_hot (1.98 V, 85 C), on three fixed mismatch samples a corner for the residual and 30 at tt for the offset. The last run ended with SIGNOFF OPEN: every transistor row is met, and the rows of the model and the sequencer's bench and flow are pending because those parts are not built.

| Row | Limit | Typical | Worst | Where |
|---|---|---|---|---|
| residual (input-referred, 15 us after CW-on) | at most 1 mV | 0.451, 0.070, 0.121 mV | 0.473 mV | ss_hot sample 1 |
| lf_corner | at most 5 kHz | 3.00 kHz | 3.96 kHz | ff_hot |
| hf_corner | at least 1.5 MHz | 2.58 MHz | 1.89 MHz | ss_hot |
| offset, abs(mean) + 3 sigma | within 10 mV | 4.72 mV | 4.72 mV | tt, 30 samples |
| noise at 100 kHz (.noise estimate, ignores switching) | at most 30 nV/rtHz | 17.1 | 20.3 | ss_hot |
| test_dc_error | at most 0.5 mV | 0.045 mV | 0.088 mV | ss_cold |
| supply_current | at most 0.5 mA | 0.179 mA | | tt only |
| function_tt, function (FM0 half-bits wrong) | 0 | 0 | 0 | every corner |
| pm_reset | at least 50 deg | 73.8 | 66.2 | ff_hot |
| pm_settled | at least 50 deg | 88.2 | 84.1 | ff_hot |
| pm_cm | at least 50 deg | 65.3 | 62.9 | ff_hot |
| pm_test | at least 45 deg | 62.7 | 58.1 | ff_hot |
| startup (cm error 20 us after the ramp) | at most 20 mV | 3.0 mV | 9.4 mV | ss_hot |
| hd3 (stretch) | at most -50 dBc | -68.4 dBc | -64.8 dBc | ff_hot |
| model_agreement, eye_model | | | | not built |
| sequencer_bench, _reset, _setup, _hold, _route | | | | not built |

The step response at tt, from `make step`, is in doc/step_tt.png. The noise figure adds Rf's thermal noise by hand, because the kit's poly resistors make no noise in ngspice's .noise; the deck prints both parts.

Known limitations of this cut:

- The smallest vds minus vdsat of the OTA is 65 mV on mismatch sample 1 at ss_cold in the step bench, and 85 mV without mismatch, so headroom at the ss corners is thin.

- Starting at full supply from the dead state (outputs and summing nodes at 0 V), the deadstart bench leaves 29.5 mV of common-mode error at ss_cold and 37.3 mV at ss_hot after 20 us, against the 20 mV of the startup row, because the summing nodes' common mode needs several R_rst (Cin + Cf) time constants of about 2.5 us and the bench's power-up reset lasts 4 us. From a supply ramp (the powerup bench) the error is 9.4 mV at most.
- ngspice drops res_xhigh_po's temperature coefficient, so Rf is the same at -40 and 85 C in simulation. By hand the settled corner reaches about 4.6 kHz at ff_hot.
- Every open item is listed in signoff/pending, which CI prints.

Design failures met on the way are in doc/failures.md and the review findings with their coverage are in doc/design_review.rst.

## Setting up and running

The project needs the `signoff` command, which judges every row of the specification. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that fails is on the pending list. The machine must also have ngspice 45 with its d_cosim and Icarus VPI, Icarus Verilog, the sky130A kit under PDK_ROOT, GNU make and Python 3 with numpy, matplotlib and pytest.

On a fresh machine, from the repository's root:

```
python3 -m pip install numpy matplotlib pytest gdstk
make step
```

`make step` builds the gm/ID tables and the sequencer, runs the whole-channel step bench at the typical corner on its three mismatch samples, prints the residual of each and writes build/step_tt.png.

```
make check
```

`make check` runs what CI runs: the project's own tests, `signoff run` on every configuration in signoff/, and the dead-start bench at every corner. `.ci/run` installs the Python packages and calls it.

`make layout` draws the core (the OTA and both reset switches) with layout/core.py into build/gds/core.gds, placing devices that the kit's Magic procedures draw; `signoff run signoff/core.toml` checks its DRC, LVS and extraction and its gain-bandwidth row at the five corners, and `make plot` redraws doc/core_layout.png with KLayout.

Two targets run outside CI. `make crossed` runs the benches that can fail at corner crossings (step, function, powerup, deadstart, testmode, ac, stability) once at each of fifteen crossings inside the specification's ranges, through one configuration per crossing that scripts/crossed.py writes into build/crossed/, and writes build/crossed/table.md with signoff's judgement of each row; CROSSINGS and BENCHES (names with commas between them) narrow it, JOBS (default 6) sets the runs at once and MINUTES each bench's time-out. `make montecarlo` runs offset and step on 100 mismatch samples at seed 2 (SAMPLES, SEED, CORNER and CORES change that) and writes build/montecarlo/summary.md, with the sample count, mean, sigma, abs(mean) + 3 sigma and worst sample of each row and corner; at 100 samples it takes about 30 minutes of the whole machine.

Other targets: `make gmid` writes the gm/ID tables to build/gmid (one CSV a device, with flicker.csv for the flicker corners), and `python3 gmid/lookup.py DEVICE L GM_ID` reads a point from them. While designing, `signoff sim signoff/rishold.toml BENCH --corner tt` runs one bench at one corner.

## Blocks

| Block | File | Contents |
|---|---|---|
| bias | spice/bias.spice | NMOS reference diode with its cascode on vcm, PMOS reference, cascode gates, and vcm = vdd/2 from two 300 kohm res_high_po |
| ota | spice/ota.spice | Two-stage fully differential OTA: nfet_01v8_lvt pair at 40 uA, pfet_01v8_lvt second stage at 50 uA a side, 1.8 pF Miller capacitors with 2.1 kohm nulling resistors, CMFB steering 4 of 20 uA of each load, cboost (12 pF a side), start-up device |
| reset_switch | spice/reset_switch.spice | 40 kohm of res_high_po in series with an LVT transmission gate, half-size dummies on the summing node |
| switch_driver | spice/switch_driver.spice | Matched phases ph, phb and the dummy phases from reset |
| core | spice/core.spice | ota, two reset_switch and the switch_driver |
| hp_network | spice/hp_network.spice | Cin as ten 5 pF MIM units a side, Cf one unit, Rf as 12 segments of 120 um of res_xhigh_po at 0.35 um |
| test_mux | spice/test_mux.spice | LVT transmission gates for the test input and output |
| seq_buffers | spice/seq_buffers.spice | sky130_fd_sc_hd__buf_2 cells between the sequencer and the analog blocks |
| rishold | spice/rishold.spice | The channel, which the benches include |
| sequencer | rtl/rishold_seq.sv | Reset timing from the strobe, and test_out_en |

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

After rst_n the sequencer holds reset until the first strobe has been counted out, so the channel powers up in unity feedback. Each rising edge of cw_on, after a two-flop synchroniser, starts a count of reset_cycles + 1 clock periods and asserts reset, and a new edge restarts the count. test_out_en is test and not reset, registered, so the test-out gates and cboost are connected only while the channel is released. The tester selects the mode first and then strobes cw_on.

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| step | whole channel, 300 mV step on the second strobe at 6 us, run to 21 us | residual_in_mv, with reset_gate_kohm, headroom_reset_mv, headroom_settled_mv, vocm_v |
| function | step, then 640 kbps FM0 of 5 mVpp from 10.5 us | bit_errors over the half-bits from 21 us |
| ac | released, .ac | lf_corner_khz, hf_corner_mhz, with vocm_v and headroom_mv |
| noise | released, .noise at 100 kHz | vn_in_nv, with the transistors' part and Rf's |
| offset | reset and release with no step | vout_os_mv |
| testmode | test mode through a reset and release | dc_error_mv, with the gate resistances |
| powerup | 2 us supply ramp from every node at 0 V, then idle | idd_ma, cm_error_mv |
| deadstart | full supply from the dead state | cm_error_dead_mv (no row holds it yet) |
| stability | Tian probes at the OTA outputs in five loop states | pm_reset_deg, pm_settled_deg, pm_cm_deg, pm_test_deg |
| hd3 | 100 kHz tone, 400 mVpp at the output | hd3_dbc |
| seq_demo | sequencer and kit buffers alone | release and enable times |

The transient decks run the sequencer in Icarus through d_cosim, from build/rtl/rishold_seq.vvp, and drive the channel through the kit buffers. The .ac, .noise and stability decks hold the sequencer's outputs at each state with sources, because those analyses have no clock. benches/measure.py computes the figures from the vectors that the decks write, and tests/ holds its tests and those of the gm/ID extraction.
