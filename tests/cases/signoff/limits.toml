# Test limits: two corners, rows of each kind that the reports meet
kind = "models"
kit = "sky130"

[models]
no_liberty = "an analog channel"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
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
corners = ["tt", "ss_cold"]
about = "Input-referred residual"

[[spec]]
name = "hf_corner"
figure = "ac.hf_corner_mhz"
min = 1.5
unit = "MHz"

[[spec]]
name = "offset"
figure = "offset.vout_os_mv"
min = -10.0
max = 10.0
samples = 30
statistic = "3sigma"
unit = "mV"
about = "Output offset"

[[spec]]
name = "supply_current"
figure = "powerup.idd_ma"
max = 0.5
unit = "mA"
corners = ["tt"]
reason = "bounded at the typical corner only"

[[spec]]
name = "model_agreement"
figure = "model.agreement"
max = 1.0
