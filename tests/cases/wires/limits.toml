# Rows of each kind for the wire-load table's tests: a floor, a ceiling, dB, a flag, a count,
# a typical-corner row, a stretch row and a row that no bench measures.
kind = "models"
kit = "asap7"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 0.665
temp = 110

[[spec]]
name = "range_high"
figure = "osc.fmax_ghz"
min = 7.0
unit = "GHz"

[[spec]]
name = "bandwidth_high"
figure = "model.bw_max_mhz"
max = 16
unit = "MHz"

[[spec]]
name = "reference_spur"
figure = "pump.ref_spur_dbc"
max = -35
unit = "dBc"

[[spec]]
name = "lock_corners"
figure = "loop.locked"
min = 1

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt"]
reason = "one run"

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 20
unit = "mW"
corners = ["tt"]
reason = "typical corner"

[[spec]]
name = "jitter_stretch"
figure = "model.jitter_rms_ps"
max = 4.0
unit = "ps"
stretch = true

[[spec]]
name = "flow_hold"
figure = "flow.hold_slack_ns"
min = 0
unit = "ns"
corners = ["tt"]
reason = "no flow"
