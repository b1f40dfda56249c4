# Small specification for the results tables test
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "typical"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.14
temp = 125

[[spec]]
name = "recovery"
figure = "divider.recovery_cycles"
max = 8
about = "cycles to the legal sequence"

[[spec]]
name = "margin"
figure = "model.phase_margin_deg"
min = 55
unit = "deg"
about = "least phase margin"

[[spec]]
name = "offset"
figure = "pump.static_phase_error_ps"
min = -40
max = 40
unit = "ps"
corners = ["slow"]
samples = 3
reason = "mismatch at slow only"
about = "static phase error"

[[spec]]
name = "lock"
figure = "loop.lock_phase_error_ps"
max = 50
unit = "ps"
about = "lock error after settling"

[[spec]]
name = "jitter"
figure = "model.jitter_rms_ps"
max = 1.2
unit = "ps"
stretch = true
about = "stretch jitter"
