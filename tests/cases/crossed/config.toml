# Test case: the configuration that scripts/crossed.py wrote for sf_162_m40

kind = "models"
kit = "sky130"

[models]
no_liberty = "Rishold is an analog channel, so its [[spec]] rows judge the transistors and no Liberty view is made"

[library]
cells = ["bias", "core", "switch_driver", "hp_network", "test_mux", "seq_buffers"]
schematic = "spice/{cell}.spice"

[spice]
options = "reltol=1e-4"

[[bench]]
name = "step"
deck = "benches/step.sp"
post = "python3 benches/measure.py step"

[[bench]]
name = "function"
deck = "benches/function.sp"
post = "python3 benches/measure.py function"

[[bench]]
name = "ac"
deck = "benches/ac.sp"
post = "python3 benches/measure.py ac"

[[bench]]
name = "noise"
deck = "benches/noise.sp"

[[bench]]
name = "offset"
deck = "benches/offset.sp"
post = "python3 benches/measure.py offset"

[[bench]]
name = "testmode"
deck = "benches/testmode.sp"
post = "python3 benches/measure.py testmode"

[[bench]]
name = "powerup"
deck = "benches/powerup.sp"
post = "python3 benches/measure.py powerup"

[[bench]]
name = "stability"
deck = "benches/stability.sp"
post = "python3 benches/measure.py stability"

[[bench]]
name = "hd3"
deck = "benches/hd3.sp"
post = "python3 benches/measure.py hd3"

[[bench]]
name = "deadstart"
deck = "benches/deadstart.sp"
post = "python3 benches/measure.py deadstart"

[[bench]]
name = "headroom"
deck = "benches/headroom.sp"

[[bench]]
name = "seq_demo"
deck = "benches/seq_demo.sp"

[[corner]]
name = "sf_162_m40"
process = "sf"
vdd = 1.62
temp = -40
res = "high"
cap = "high"

[[spec]]
name = "residual"
figure = "step.residual_in_mv"
max = 1.0
unit = "mV"
samples = 3
about = "Input-referred residual of a 300 mV step, 15 us after CW-on, on fixed mismatch samples"

[[spec]]
name = "lf_corner"
figure = "ac.lf_corner_khz"
max = 5.0
unit = "kHz"
about = "Settled low-frequency -3 dB corner"

[[spec]]
name = "hf_corner"
figure = "ac.hf_corner_mhz"
min = 1.5
unit = "MHz"
about = "Upper -3 dB corner"

[[spec]]
name = "test_dc_error"
figure = "testmode.dc_error_mv"
max = 0.5
unit = "mV"
about = "Test mode, DC error from output to test-out pad at 0.9 V into the tester load"

[[spec]]
name = "function"
figure = "function.bit_errors"
max = 0
about = "FM0 half-bits read wrong from 15 us after CW-on, 300 mV step, every corner"

[[spec]]
name = "pm_reset"
figure = "stability.pm_reset_deg"
min = 50
unit = "deg"
about = "Differential loop phase margin in reset, at unity feedback through the reset switches"

[[spec]]
name = "pm_settled"
figure = "stability.pm_settled_deg"
min = 50
unit = "deg"
about = "Differential loop phase margin, settled"

[[spec]]
name = "pm_cm"
figure = "stability.pm_cm_deg"
min = 50
unit = "deg"
about = "Common-mode feedback loop phase margin, worst of reset and settled, normal and test mode"

[[spec]]
name = "pm_test"
figure = "stability.pm_test_deg"
min = 45
unit = "deg"
about = "Differential loop phase margin in test mode with the tester load, worst of reset and settled"

[[spec]]
name = "startup"
figure = "powerup.cm_error_mv"
max = 20
unit = "mV"
about = "Output common mode from its reference, 20 us after the supply ramp"
