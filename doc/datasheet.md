# Rishold datasheet

Rishold is the receive-baseband offset canceller for the I channel of a mobile UHF RFID reader, in SKY130 with 1.8 V devices. It is a fully differential capacitive-feedback amplifier with a gain of 10 (Cin 50 pF, Cf 5 pF, Rf 10.6 Mohm a side). At CW-on a reset closes a 40 kohm path across each feedback branch, so the self-jammer's DC step of up to 300 mV and the amplifier's offset are stored on the input capacitors. When the reset opens, the settled high-pass corner (2 to 4.6 kHz over corners) passes the FM0 backscatter at 40 to 640 kbps and blocks the step. A production tester reaches the channel through an analog test mode.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | in | Passive-mixer output, 200 ohm a side, 0.9 V common mode, FM0 on a differential step of up to 300 mV |
| outp, outn | out | Differential output at vdd/2 common mode, for a 2 pF filter load a side |
| iref | in | 10 uA reference current, sunk into an NMOS diode |
| test | in | 1 selects the test input |
| test_inp, test_inn | in | Test-in pads, 1 Mohm and 100 pF each on the tester side |
| test_outp, test_outn | out | Test-out pads, 1 Mohm and 100 pF each on the tester side |
| clk | in | 16 MHz |
| rst_n | in | Sequencer reset, active low, asserted at once and released through two flops |
| cw_on | in | CW-on strobe, asynchronous to clk |
| reset_cycles[6:0] | in | Reset length in clock periods, minus one |

## Operation

- After rst_n is released the channel stays in reset for 256 clock periods and until the first strobe has been counted out, so it powers up in unity feedback.
- Each rising edge of cw_on is synchronised by two flops and closes the reset three clock edges after the strobe. Reset opens reset_cycles + 1 periods later. A new edge during the count restarts it.
- With reset_cycles = 63 (4 us) the residual 15 us after CW-on is tens of microvolts input-referred. The model puts the shortest safe setting at reset_cycles = 9 at tt and 16 at ss_hot (see the curves below), so 63 leaves a margin of four times in length.
- A strobe one clock period wide is captured, because it always spans one rising edge. The sequencer's bench checks this case and every phase of the strobe against the clock.
- test_out_en follows test and not reset, registered. It falls on the edge that closes the reset and rises one period after the reset opens, so the test pads and the extra Miller capacitance (cboost) are never connected during a reset. The tester selects the mode first and then strobes cw_on.
- The output common mode is vdd/2 (0.81 to 0.99 V), which keeps the input pair in saturation at 1.62 V.

## Characteristics

Every figure below is from `.ci/run` on a clean clone of commit c7d917f with an empty HOME, which ran `signoff run` on signoff/rishold.toml and signoff/core.toml in 1385 s on 8 cores. The runs of 766e770 and 73f9adb before it gave the same figures. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, res and cap high), ss_hot (1.62 V, 85 C, res and cap high), ff_hot (1.98 V, 85 C, res and cap low) and sf_cold (sf, 1.62 V, -40 C, res and cap high). Rows on mismatch samples use the locked fixed seeds. The Source column says what was simulated:

- **extracted**: the whole channel in ngspice with the drawn core extracted (C only) and the other blocks as schematics with estimated wire loads.
- **model**: the Python model, with parameters fitted to block runs of the same corner and sample.
- **RTL** and **flow**: the sequencer in Icarus, and through the kit's OpenROAD flow.

| Row | Limit | Typical (tt) | Worst | Where | Source |
|---|---|---|---|---|---|
| Residual, input-referred, 15 us after CW-on | at most 1 mV | 0.031, 0.020, 0.045 mV | 0.051 mV | ff_hot sample 3 | extracted |
| Residual at sf_cold (project row) | at most 1 mV | | 0.035 mV | sf_cold sample 3 | extracted |
| Settled low-frequency corner | at most 5 kHz | 3.01 kHz | 4.55 kHz | ff_hot | extracted |
| Upper -3 dB corner | at least 1.5 MHz | 2.50 MHz | 1.84 MHz | ss_hot | extracted |
| Output offset after reset, abs(mean) + 3 sigma | within 10 mV | 5.42 mV | | tt, 30 samples | extracted |
| Input-referred noise at 100 kHz (.noise estimate that ignores the switching) | at most 30 nV/rtHz | 17.1 | 20.3 | ss_hot | extracted |
| Test mode, DC error to the test-out pad (outputs at vdd/2) | at most 0.5 mV | 0.027 mV | 0.065 mV | ss_cold | extracted |
| Test mode, DC error with each output at 0.9 V (project row) | at most 0.5 mV | 0.027 mV | 0.300 mV | ss_cold | extracted |
| Supply current | at most 0.5 mA | 0.209 mA | | tt only | extracted |
| FM0 half-bits wrong, 640 kbps, from 15 us after CW-on | 0 | 0 | 0 | every corner | extracted |
| Phase margin in reset | at least 50 deg | 71.6 | 63.9 | ff_hot | extracted |
| Phase margin settled | at least 50 deg | 86.9 | 82.8 | ff_hot | extracted |
| Common-mode loop phase margin | at least 50 deg | 59.4 | 57.9 | ff_hot | extracted |
| Phase margin in test mode | at least 45 deg | 61.3 | 56.3 | ff_hot | extracted |
| Start-up, output common-mode error 20 us after the ramp | at most 20 mV | 0.62 mV | 2.53 mV | ff_hot | extracted |
| Start-up on three samples (project row) | at most 20 mV | | 11.2 mV | ss_cold sample 3 | extracted |
| Start-up device's gate when idle (project row) | at most 0.3 V | | 0.129 V | ff_hot sample 2 | extracted |
| Dead start from 0 V at full supply (project row) | at most 20 mV | 0.52 mV | 2.51 mV | ff_hot | extracted |
| Core gain-bandwidth product, 7 pF a side (signoff/core.toml) | at least 17 MHz | 26.7 MHz | 21.3 MHz | ss_hot | extracted |
| HD3, 100 kHz at 400 mVpp out (stretch) | at most -50 dBc | -68.4 dBc | -63.1 dBc | ff_hot | extracted |
| Model agreement on the 15 us residual | at most 1 | 0.39, 0.14, 0.19 | 0.63 | ff_hot sample 2 | model against extracted |
| FM0 eye at 40 kbps, 20 us after CW-on, share of settled (stretch) | at least 80% | 100.2% | 99.8% | sf_cold | model |
| Sequencer bench failures | 0 | 0 | | 2460 checks in 15 scenarios | RTL |
| Sequencer outputs unknown after reset | 0 | 0 | | | RTL |
| Sequencer setup slack, slow and fast, 5% derate | at least 0 ns | | 9.38 ns | slow | flow |
| Sequencer hold slack, slow and fast, 5% derate | at least 0 ns | | 0.131 ns | fast | flow |
| Sequencer routing violations after detailed route | 0 | | 0 | | flow |

Both configurations ended with SIGNOFF PASS. The core's DRC is clean and its LVS matches.

## Model

The model (model/rishold_model.py) describes the channel as a differential half-circuit. The OTA is a Miller integrator with a slew limit, an output swing and one output pole. The summing node sees the input through Cin, the output through Cf and, in reset, the reset path. The residual is the sum of three terms: the step's settling, the offset held through reset, and the injection at release decaying with Rf Cf. The settled pass band and the noise (the OTA's input noise, the source, and Rf's 4kT/R through Cin) follow from the same parameters.

The model bench (model/bench.py) takes its parameters from four block runs at the run's corner and sample: the input and feedback network (Cin, Cf, Rf), the OTA with the core's switches (gain-bandwidth, input noise, reset path), the sequencer with the kit buffers (reset's edges against the clock), and the channel itself with a bench source in place of the sequencer (this sample's offset and injection, and a 625 ns reset in which the loop's parameters are fitted). On a mismatch sample it also runs the step bench on the same netlist at reset_cycles 63 and 7 for the transistors' figure, beside the block runs.

| Corner | Residual at 7, model / extracted (mV) | Residual at 63, model / extracted (mV) | Agreement, worst sample |
|---|---|---|---|
| tt | 4.28 / 4.64, 4.38 / 4.51, 4.56 / 4.74 | 0.031 / 0.031, 0.018 / 0.020, 0.043 / 0.045 | 0.39 |
| ss_cold | 24.4 / 25.2, 23.4 / 23.9, 23.6 / 24.2 | 0.031 / 0.029, 0.012 / 0.017, 0.034 / 0.039 | 0.16 |
| ss_hot | 25.7 / 26.4, 25.5 / 26.0, 26.1 / 26.3 | 0.034 / 0.029, 0.015 / 0.023, 0.033 / 0.040 | 0.14 |
| ff_hot | 4.55 / 4.75, 1.48 / 1.70, 1.64 / 1.87 | 0.032 / 0.033, 0.024 / 0.025, 0.050 / 0.051 | 0.63 |

The model's other figures from the same run (nominal, no mismatch):

| Corner | Settled corner (kHz) | Upper corner (MHz) | Noise at 100 kHz (nV/rtHz) | Fitted summing-node capacitance (pF) |
|---|---|---|---|---|
| tt | 3.02 | 2.58 | 19.1 | 7.1 |
| ss_cold | 1.97 | 2.43 | 15.9 | 9.6 |
| ss_hot | 2.74 | 1.85 | 22.9 | 9.1 |
| ff_hot | 4.58 | 2.56 | 21.2 | 4.0 |

The model's settled corner lies within 1% of the ac bench's at every corner. Its upper corner and noise are estimates from a one-pole OTA and are not held to a limit. The fitted summing-node capacitance is an effective value that makes the release follow the block run, not a drawn capacitance. At ss_hot on sample 1 the slew rate ran to the fit's bound (199 V/us), because that sample's trajectory did not limit it.

Long records on the model, which `make model-records` makes. The target itself was not run here: its second step, `python3 scripts/model_records.py`, was run on the nominal model folders at tt and ss_hot of the clean-clone run of 766e770, the same kind of folder that its first step writes:

- **Residual against reset length (300 mV step):** at tt, 76.5 mV at reset_cycles 3, 4.61 mV at 7, 0.68 mV at 11, and under 1 uV from 23 on. At ss_hot, 119 mV at 3, 26.0 mV at 7, 0.72 mV at 11, 1.26 mV at 15 (the loop undershoots), and 0.036 mV at 23. Every setting from 9 (tt) or 16 (ss_hot) meets 1 mV. A setting under 16 misses the residual row at ss_hot in the model.
- **Steps of each sign and size at reset_cycles 63:** every step from -300 to +300 mV leaves the same residual as no step (0.5 uV at tt, 5.5 uV at ss_hot, nominal). At reset_cycles 7 the residual grows with the size and is symmetric within 2%: at ss_hot 0.67 mV for 50 mV, 1.35 mV for 100 mV, 3.84 mV for 200 mV and 26 mV for 300 mV.
- **FM0 eye:** the 40 kbps eye 20 us after CW-on is 99.8 to 100.4% of the settled eye at every corner. The 300 mV step is gone by then at reset_cycles 63, and the high-pass droop is the same early as late.

## Curves

| Curve | File | Command |
|---|---|---|
| Step response at the corners, extracted | doc/step_corners.png | `python3 scripts/plot_step.py build/signoff/rishold/spec/step doc/step_corners.png` after `make check` |
| Step response at tt, extracted | doc/step_tt.png | `make step` |
| Pass band at the corners, extracted, with the model dashed | doc/passband.png | `python3 scripts/plot_passband.py build/signoff/rishold/spec/ac doc/passband.png --models build/signoff/rishold/spec/model` after `make check` |
| Residual against reset length, model | doc/residual_vs_reset.png | `make model-records` (writes build/residual_vs_reset.png) |
| FM0 eye at 40 kbps, model | doc/fm0_eye.png | `make model-records` (writes build/fm0_eye.png) |
| Core layout | doc/core_layout.png | `make plot` |

The step, pass band, reset-length and eye plots in doc/ were drawn from the run folders of the clean-clone run of 766e770, whose figures equal those above.

![Step response](step_corners.png)
![Pass band](passband.png)
![Residual against reset length](residual_vs_reset.png)
![FM0 eye](fm0_eye.png)
![Core layout](core_layout.png)

## Planted faults

Each is a patch under tests/faults/ that `signoff run` applies to a copy of the project. In both clean-clone runs every one turned its row from pass to fail.

| Fault | Row that catches it |
|---|---|
| cboost gate driven from the inverted enable (OTA schematic and core drawing) | hf_corner |
| Dummy drain joined to the output (core drawing, signoff/core.toml) | LVS |
| Rf drawn from res_high_po | lf_corner, 17.1 to 26.9 kHz. The model bench on the patched copy at tt prints a settled corner of 22.1 kHz against 3.02 kHz |
| Reset count loaded with reset_cycles + 1 | sequencer_bench |
| Settling term dropped from the model | model_agreement |

## Notes

- The noise figure is a .noise estimate at the settled operating point. It ignores the switching, because ngspice has no periodic noise analysis. The kit's poly resistors make no noise in ngspice, so Rf's 4kT/R is added by hand, as the noise deck prints.
- ngspice drops res_xhigh_po's temperature coefficients, and every deck sets them again on Rf's body sources.
- The residual rows run on three fixed mismatch samples a corner. A 100-sample run at tt and ff_hot (`make montecarlo`, README) gave abs(mean) + 3 sigma of 0.34 mV.
