# Small specification for the results table tests

[[spec]]
name = "band_low"
figure = "osc.band_low_ghz"
max = 0.8
unit = "GHz"
about = "Lowest band edge, control at 0.4 V"
at = {temp = [-40, 125]}

[[spec]]
name = "spur"
figure = "spur.ref_spur_dbc"
max = -32
unit = "dBc"
about = "Reference spur"

[[spec]]
name = "margin"
figure = "model.phase_margin_min_deg"
min = 55
unit = "deg"
stretch = true
about = "Least phase margin, model"
at = {temp = [-40, 125]}

[[spec]]
name = "gain"
figure = "model.detector_gain_ratio"
min = 0.8
max = 1.25
about = "Detector slope over Icp | searched bands"
at = {temp = [-40, 125]}

[[spec]]
name = "overlap"
figure = "osc.overlap_min_pct"
min = 5
unit = "%"
about = "Least band overlap"

[[spec]]
name = "startup"
figure = "startup.bias_settle_us"
max = 2
unit = "us"
about = "Bias settling after the ramp"
