# Test case: the start-up rows as signoff/rishold.limits.toml and signoff/rishold.toml set them
[[spec]]
name = "startup"
figure = "powerup.cm_error_mv"
max = 20
unit = "mV"

[[spec]]
name = "kick_off"
figure = "powerup.kick_idle_v"
max = 0.3
unit = "V"
samples = 3
