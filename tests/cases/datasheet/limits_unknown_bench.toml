# Test limits for scripts/datasheet_table.py (tests/test_datasheet.tcl): one row of each kind of bound.
kind = "models"
kit = "asap7"

[[spec]]
name = "push"
figure = "vco.pushing"
max = 0.25
unit = "%/%"

[[spec]]
name = "fmax"
figure = "nobench.fmax_ghz"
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
name = "spur"
figure = "loop.spur_dbc"
max = -35
unit = "dBc"

[[spec]]
name = "mc"
figure = "loop_mc.static_phase_ps"
max = 40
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
