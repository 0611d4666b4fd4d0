# Rows of every kind for the datasheet table

[[corner]]
name = "tt"
vdd = 1.2

[[corner]]
name = "ss_hot"
vdd = 1.08

[[spec]]
name = "span"
figure = "duty.span_pts"
min = 12
unit = "points"

[[spec]]
name = "power"
figure = "ramp.power_mw"
max = 24
unit = "mW"

[[spec]]
name = "nominal"
figure = "duty.nominal_pct"
min = 48
max = 52
unit = "%"

[[spec]]
name = "offset_sigma"
figure = "offset.offset_mv"
max = 3.0
unit = "mV"
samples = 30
statistic = "sigma"

[[spec]]
name = "enob_stretch"
figure = "model.enob_bits"
min = 4.6
unit = "bits"
stretch = true

[[spec]]
name = "decision_time"
figure = "decision.t_resolve_ps"
max = 700
unit = "ps"
corners = ["ss_hot"]
