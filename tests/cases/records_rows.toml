# records test rows: an included corner, benches and rows of every sort
kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[bench]]
name = "step"
deck = "step.sp"

[[bench]]
name = "leak"
deck = "leak.sp"

[[bench]]
name = "hold"
deck = "hold.sp"

[[spec]]
name = "step_gate"
figure = "step.gate_max"
max = 0.3
unit = "V"
about = "Peak clamp gate"

[[spec]]
name = "leakage"
figure = "leak.bank_na"
max = 200
unit = "nA"
corners = ["tt"]
about = "Bank leakage, typical"

[[spec]]
name = "leakage_hot"
figure = "leak.bank_na"
max = 2000
unit = "nA"
stretch = true
about = "Bank leakage, stretch"

[[spec]]
name = "hold_time"
figure = "hold.hold_ns"
min = 600
unit = "ns"
about = "Hold time"

[[spec]]
name = "hold_mismatch"
figure = "hold.hold_ns"
min = 600
unit = "ns"
samples = 20
about = "Hold time, mismatch"

[[spec]]
name = "model_hold"
figure = "model.hold_error_pct"
max = 10
unit = "%"
