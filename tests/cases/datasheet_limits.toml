# Test configuration: three rows of the datasheet's results table
[[spec]]
name = "decision_time"
figure = "decide.decision_ns"
max = 20
unit = "ns"

[[spec]]
name = "calibration_code_low"
figure = "calibrate.code_min"
min = 1

[[spec]]
name = "power"
figure = "power.total_mw"
max = 0.4
unit = "mW"

[[spec]]
name = "model_agreement"
figure = "trim.model_error_mv"
max = 1.0
unit = "mV"

[[spec]]
name = "decision_time_stretch"
figure = "decide.decision_ns"
max = 10
unit = "ns"
stretch = true
