include = "limits.toml"

[library]
cells = ["pfd", "cpump", "cpbias", "lpf", "vco", "div2", "divn", "cgmbias", "outbuf"]
schematic = "ip/{cell}.spice"

# The pump is drawn, so every bench simulates its extraction
[[cell]]
name = "cpump"
layout = "build/gds/cpump.gds"

# longest first, since signoff starts benches in this order
[[bench]]
name = "loop"
command = "make -s loop-bench"
cell = ["pfd", "cpump", "cpbias", "lpf", "vco", "div2", "divn", "cgmbias", "outbuf"]
minutes = 45

[[bench]]
name = "model"
command = "make -s model-bench"
cell = ["pfd", "cpump", "cpbias", "lpf", "vco", "div2", "divn", "cgmbias", "outbuf"]
minutes = 20

[[bench]]
name = "power"
command = "make -s power-bench"
cell = ["pfd", "cpump", "cpbias", "lpf", "vco", "div2", "divn", "cgmbias", "outbuf"]
minutes = 20

[[bench]]
name = "jitter"
command = "make -s jitter-bench"
cell = ["pfd", "cpump", "cpbias", "lpf", "vco", "div2", "divn", "cgmbias", "outbuf"]
minutes = 20

[[bench]]
name = "flow"
command = "make -s flow-bench"
no_corners = "the flow script times its own slow and fast corners"
minutes = 30

[[bench]]
name = "div"
deck = "bench/div.sp"
post = "python3 bench/div_post.py"

[[bench]]
name = "pfd"
deck = "bench/pfd.sp"
post = "python3 bench/pfd_post.py"

[[bench]]
name = "spur"
command = "python3 bench/spur.py"
cell = ["pfd", "cpump", "cpbias", "lpf", "vco", "div2", "cgmbias", "outbuf"]
minutes = 10

[[bench]]
name = "pump"
deck = "bench/pump.sp"
post = "python3 bench/pump_post.py"

[[bench]]
name = "osc"
deck = "bench/osc.sp"
post = "python3 bench/osc_post.py"

[[bench]]
name = "glitch"
deck = "bench/glitch.sp"
post = "python3 bench/glitch_post.py"

[[bench]]
name = "limit"
deck = "bench/limit.sp"
post = "python3 bench/limit_post.py"

[[bench]]
name = "logic"
command = "make -s logic-bench"
no_corners = "the controller bench is behavioural and simulates no corner"
minutes = 20

# Project rows beyond the specification's table

[[spec]]
name = "divider_ratios"
figure = "div.ratio_errors"
max = 0
about = "Wrong fb periods, duties and strobe placements over the five divide ratios, transistors"
at = {temp = [-40, 125]}

[[spec]]
name = "pulse_limit"
figure = "pfd.limited_pulse_ns"
max = 1.0
unit = "ns"
about = "Pump pulse with limit high and one reference edge missing, transistors"
at = {temp = [-40, 125]}

[[spec]]
name = "enable_powerup"
figure = "glitch.powerup_edges"
max = 0
about = "Output edges from power-up with en low through the release of en, oe low, transistors"
at = {temp = [-40, 125]}

[[spec]]
name = "limit_margin"
figure = "limit.margin_ps"
min = 100
unit = "ps"
about = "Limited pump pulse minus the longest locked pulse (reset pulse and 150 ps of phase error), every mismatch sample, transistors"
corners = ["tt"]
reason = "mismatch runs at the typical corner, and the bound keeps the loss of every sample below the nominal margin of 110.7 ps at ff_cold and -40 C"
samples = 10

[[spec]]
name = "loop_counts"
figure = "loop.count_errors"
max = 0
about = "Feedback periods that are not N ring cycles after the first whole count, whole transistor top"

[[spec]]
name = "loop_signs"
figure = "loop.sign_errors"
max = 0
about = "Reference cycles whose vctrl change opposes a phase error over 100 ps, whole transistor top"

[[spec]]
name = "flow_search_setup"
figure = "flow.search_setup_slack_ns"
min = 0
unit = "ns"
about = "Worst setup slack of the routed controller with fb at the band search's fastest rate plus 10%, typical and fast views, 5% derate"
corners = ["tt"]
reason = "the flow script times its own library views"

[[spec]]
name = "flow_search_hold"
figure = "flow.search_hold_slack_ns"
min = 0
unit = "ns"
about = "Worst hold slack of the routed controller with fb at the band search's fastest rate plus 10%, typical and fast views, 5% derate"
corners = ["tt"]
reason = "the flow script times its own library views"

[[spec]]
name = "flow_search_setup_slow"
figure = "flow.search_setup_slack_slow_ns"
min = 0
unit = "ns"
about = "Setup slack of the routed controller with fb at the band search's fastest rate plus 10%, slow view, 5% derate"
corners = ["tt"]
reason = "the flow script times its own library views"

# Loss-of-reference gate armed while the loop acquires
[[fault]]
patch = "tests/faults/fault_logic.patch"
fails = "spec:logic_bench"

# Detector's dn limit gated by the up timer, so a missing reference edge pumps until the gate acts
[[fault]]
patch = "tests/faults/fault_circuit_model.patch"
fails = "spec:holdover"
