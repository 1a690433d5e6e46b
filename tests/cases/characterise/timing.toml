# Characterisation settings of the characteriser's tests: the project's, on 2 by 2 tables at tt only.

corners = "tt.limits.toml"

[thresholds]
delay = 50
slew_lower = 20
slew_upper = 80

[tables]
slews_ns = [0.1, 0.9]
loads_pf = [0.005, 0.05]
verilog_point = [1, 1]
capacitance_point = [0, 1]

[simulation]
max_step_ps = 10
settle_ns = 3.0
settle_ns_per_pf = 50.0
settled_fraction = 0.01
seed = 1
