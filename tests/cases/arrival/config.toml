# Test case: the residual row as signoff/rishold.limits.toml sets it, and a row of another bench
[[spec]]
name = "residual"
figure = "step.residual_in_mv"
max = 1.0
unit = "mV"
samples = 3

[[spec]]
name = "offset"
figure = "offset.vout_os_mv"
min = -10.0
max = 10.0
unit = "mV"
