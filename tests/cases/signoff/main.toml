# Test configuration: a project file that includes its limits
include = "tests/cases/signoff/limits.toml"

[library]
cells = ["core"]
schematic = "spice/{cell}.spice"

[[bench]]
name = "step"
deck = "benches/step.sp"

[[bench]]
name = "ac"
deck = "benches/ac.sp"

[[spec]]
name = "dead_cm"
figure = "deadstart.cm_error_dead_mv"
max = 20
unit = "mV"
about = "Common mode from the dead state | 20 us after power-up"
