# a small configuration for tests/test_tables.py (rows only; not a signoff configuration)
[[spec]]
name = "settle"
figure = "settle.t_us"
max = 1.2
unit = "us"
about = "settling"

[[spec]]
name = "pm"
figure = "loop.pm_deg"
min = 55
unit = "deg"
about = "phase margin"

[[spec]]
name = "vos"
figure = "offset.vos_mv"
min = -10
max = 10
unit = "mV"
samples = 50
statistic = "3sigma"

[[spec]]
name = "agree"
figure = "model.settle_err_pct"
max = 10

[[spec]]
name = "flow"
figure = "seq_flow.route_violations"
max = 0
