# Test limits for scripts/results_table.py (tests/test_results.tcl): rows at three corners and at one,
# a max, a min, a range and a negative (dBc) bound, a figure of each source, and a stretch row.
kind = "models"
kit = "asap7"

[[spec]]
name = "push"
figure = "vco.pushing"
max = 0.25
unit = "%/%"

[[spec]]
name = "fmax"
figure = "vco.fmax_ghz"
min = 4.5
unit = "GHz"

[[spec]]
name = "bw"
figure = "model.bw_mhz"
min = 7.2
max = 8.8
unit = "MHz"
corners = ["tt"]
reason = "test"

[[spec]]
name = "bw_least"
figure = "model.bw_min_mhz"
min = 4
unit = "MHz"

[[spec]]
name = "agree"
figure = "loop.model_error_pct"
max = 20
unit = "%"

[[spec]]
name = "spur"
figure = "loop.spur_dbc"
max = -35
unit = "dBc"

[[spec]]
name = "icp"
figure = "mismatch.icp_dev_pct"
max = 25
unit = "%"
corners = ["tt"]
reason = "test"

[[spec]]
name = "rj"
figure = "model.rj_ps"
max = 4
unit = "ps"
corners = ["tt"]
reason = "test"

[[spec]]
name = "rj_stretch"
figure = "model.rj_ps"
max = 3
unit = "ps"
corners = ["tt"]
reason = "test"
stretch = true
