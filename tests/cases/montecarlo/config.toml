# Test case: the sampled rows of signoff/rishold.limits.toml, and a step row without samples
kind = "models"
kit = "sky130"

[[spec]]
name = "residual"
figure = "step.residual_in_mv"
max = 1.0
unit = "mV"
samples = 3
corners = ["tt", "ss_cold", "ss_hot", "ff_hot"]
about = "Input-referred residual of a 300 mV step, 15 us after CW-on, on fixed mismatch samples"

[[spec]]
name = "offset"
figure = "offset.vout_os_mv"
min = -10.0
max = 10.0
samples = 30
statistic = "3sigma"
unit = "mV"
about = "Output offset after reset, before any trim, |mean| + 3 sigma"

[[spec]]
name = "headroom"
figure = "step.headroom_settled_mv"
min = 50
unit = "mV"

[[spec]]
name = "noise"
figure = "noise.vn_in_nv"
max = 30.0
unit = "nV/rtHz"
