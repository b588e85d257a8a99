[[spec]]
name = "calibration_yield"
figure = "model.yield_pct"
min = 95

[[spec]]
name = "code_agreement"
figure = "model.code_error"
min = -1
max = 1

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0

[[spec]]
name = "gain"
figure = "ac.gain_error16_pct"
min = -1.5
max = 1.5

[[cell]]
name = "pelreadout_preamp"
layout = "build/layout/pelreadout_preamp.gds"
