# ----------------------------------------------------------------------------
# small.toml : configuration of the datasheet's test report
# ----------------------------------------------------------------------------
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.08
temp = -40

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.08
temp = 85

[[bench]]
name = "step"
deck = "bench/cdac_step.sp"

[[bench]]
name = "model"
command = "python3 -m model.blocks"
cell = ["cdac"]

[[bench]]
name = "flow"
command = "flow/run.sh"
no_corners = "the flow times its own Liberty corners"

[[spec]]
name = "late"
figure = "step.late_ns"
max = 40
unit = "ns"
about = "decision time, worst corner listed last"
corners = ["tt", "ss_cold"]

[[spec]]
name = "early"
figure = "step.early_ns"
max = 40
unit = "ns"
about = "decision time, worst corner listed first"
corners = ["tt", "ss_cold"]

[[spec]]
name = "window"
figure = "step.window_lsb"
min = 0.1
max = 0.45
unit = "LSB"
about = "step error inside a window"
corners = ["tt", "ss_cold"]

[[spec]]
name = "sndr"
figure = "model.sndr_db"
min = 56
unit = "dB"
about = "model: median SNDR"

[[spec]]
name = "droop"
figure = "step.droop_lsb"
max = 0.1
unit = "LSB"
about = "droop of the held sample"
corners = ["ss_cold"]

[[spec]]
name = "agree"
figure = "model.diff_lsb"
max = 1
unit = "LSB"
about = "model against transistors: code difference"
corners = ["tt"]

[[spec]]
name = "inl"
figure = "model.inl_lsb"
max = 0.7
unit = "LSB"
about = "model: worst |INL|"
stretch = true

[[spec]]
name = "slack"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"
about = "OpenROAD: worst setup slack"
corners = ["tt"]
